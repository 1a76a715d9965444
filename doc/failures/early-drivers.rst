Drivers before the well was boosted
===================================

The first bpswitch opened the TGs and turned the drivers on a few ns after SAMPLE rose, with the previous conversion's code still in the register. The pump had not yet lifted M1's well, and with VIN at 0 after a code of 252 the stress bench saw TOP at 2.2 V against a well at 1.29 V, so M1's drain junction was forward-biased by 0.82 V and charge left TOP. The logic now loads 1000_0000 at rise 2, and bpswitch delays the TG opening by an rhigh and MOS-capacitor delay of 150 ns (ff_hot) to 290 ns (ss_cold), longer than the well boost of 64 to 182 ns.
