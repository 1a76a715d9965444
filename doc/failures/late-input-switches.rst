Input switches open after the pump
==================================

bpswitch kept the TGs on until 230 to 320 ns after SAMPLE rose, so that the drivers would only take the first trial code once refsw's well was boosted. M1 was already off in that window and the well was not yet lifted, so an input step arriving after rise 2 went straight onto the floating top plate. With VIN sampled at 0 and stepped to VDD 20 ns after rise 2 at ss_cold, TOP rose to 1.618 V against a well at 1.084 V, M1's drain junction was forward-biased by 0.53 V, and the code came out near 148 for an input of 0.

The TGs now turn off as soon as M1 is off, two long-channel inverters after SAMPLE, and the drivers and the trim plates wait for the delayed SAMPLE as before, so the bottom plates float with the sample for about 250 ns. M1 had to turn off faster for this: its gate pull-up in refsw grew from 0.35 to 2 um (with the pull-downs at 4 and 1.5 um to keep the level shifter's ratio), which takes the gate past VDD less a threshold within about 6 ns at ss_cold. The stress bench steps VIN full scale 20 ns after rise 2, once up and once down.
