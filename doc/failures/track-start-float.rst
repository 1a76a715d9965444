Bottom plates left floating at the start of track
=================================================

At the start of track bpswitch turned its drivers off and only then turned the input switches on, over some 10 ns, so every bottom plate floated for a few ns. A full search ending at code 127 followed by VIN at VDD (and likewise the threshold and last-code conversions of the stress bench's modes deck) failed device_stress at tt and 1.3 V: b1, left at VDD, rose 0.15 V as its own driver turned off, and another 0.2 V as the b8 switch, whose plate started at VSS and so conducted first, pulled b8 up through the array (b1 at 1.66 V, 0.36 V of forward bias, margin -0.060 V). The existing stress decks never ended a search on a code of mixed bits before a large input change, and the full-scale steps that they use move every plate the same way.

The drivers now hold the plates until the switches conduct. They stay requested until refsw senses M1 off (RELEASED), not only while TRACK and SAMPLE are low, and turn off once the delayed switch enable (tglate) has risen. The switches no longer wait for the drivers to be sensed off at the start of track, and still open before the drivers take the plates at the sampling edge. The soft gate of the switch enable keeps its slow edge, so the plates still move slowly enough for M1 to hold TOP. The drivers' delay chain and the idle gate fell away, and bpswitch is 150 um2 smaller.

The runs are ``signoff sim signoff/leaps.toml stress_modes stress`` at each corner on the macro with every analog block extracted, and a copy of the stress bench whose modes deck ran only full searches at 127.5, 128.5, 127.5 LSB and VDD.
