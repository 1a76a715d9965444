Held plates kicked past the rails by long trial steps
=====================================================

The first search modes moved straight from one trial to the next, as the binary search does. In the stress bench's modes deck at tt and 1.3 V, a threshold at 255 with VIN at 128.5 LSB went from the MSB trial 1000_0000 to 1111_1111 in one edge. Seven groups (127 units) rose together while b8's driver held its plate high, and TOP's rise kicked b8 to 1.688 V, 0.39 V over VDD (device_stress -0.088 V on b8's pull-down nMOS and the forward bias of its pull-up's drain). The binary search never moves the code more than 64 from one trial to the next, and its worst case on b8 in the same run was 1.470 V. Once the steps were limited, the end of a threshold search did the same in the other direction: the plates went from the rejected trial 127 to the bracket's low end 0, and b8, held low, fell to -0.35 V.

Every edge now moves the code at most 64 from the trial before. A mode whose next trial lies farther away tries the level 64 codes toward it first and keeps that decision, so a threshold in the outer quarter of the range, or a first bin edge or last code there, costs one more decision. At the end of a search the plates go to the bracket's low end only if it is within 64 codes of the last trial, and otherwise stay on the last trial, so TOP can then be up to 1.5 VDD when SAMPLE falls. refsw already turns M1 on at once and lets the well down at least 100 ns later for that case (power-down in cycle 3 at VIN = 0).

The runs are ``signoff sim signoff/leaps.toml stress --corner tt`` with the modes deck, on the macro with every analog block extracted, before and after each change.
