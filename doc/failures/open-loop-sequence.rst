Drivers ahead of the boost at slow transistors and fast passives
================================================================

The sampling sequence was timed open loop. bpswitch turned its drivers on after an rhigh and MOS-capacitor delay, and refsw lifted its well after a chain of weak sg13_hv stages, with nothing tying the two. At ss_bcs (ss transistors, bcs passives, 1.1 V, -20 C) the RC delay ran ahead of the MOS chain: b8 crossed VDD/2 150 ns after SAMPLE and the well reached 1.5 VDD only at 259 ns, so TOP passed the well by up to 0.46 V and charge left TOP through M1's drain junction. A 3% input read 22 instead of 7 (14.3 LSB), and every input under about 27 LSB read near 22.

The sequence is now self-timed. refsw senses M1's gate with a high-threshold sg13_hv inverter (output released), turns its precharge device M2 off only then, senses M2's gate the same way, lifts Cb's lower plate only once both are off, and senses that plate past about 0.75 VDD (output boosted). bpswitch opens its TGs on released and turns its drivers and trim plates on with boosted. On SAMPLE's fall the well is let down once M1's gate is sensed low. In `signoff sim` runs of a one-decision probe deck on revision 3ce5a36 (a scratch deck, not kept; offset_parts now prints the lift and boost times at every corner), the well now passes 1.5 VDD 28 to 77 ns after SAMPLE and the drivers move 1 to 2 ns after the sensed boost, at every corner, and convert at ss_bcs reads level 0 as 7.
