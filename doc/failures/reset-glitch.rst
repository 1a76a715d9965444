Reset lifted while VDDL rises
=============================

The powerdown bench at ss_cold stopped with 'timestep too small' some 16 ns after PD fell. A deck of pwrsw and the kit-cell logic alone, with nothing else, stopped at the same instant, and its saved nodes showed why: as the header brought VDDL up, the first inverter of the reset hold (xh1, on VDDL) lagged it, so its output holdb was still low while VDDL passed 0.6 V, and the second inverter's pMOS (xh2p) lifted rst_n to 0.27 V. The clamp on rst_n is gated by PD, which was already low. At ss_cold, -20 C, 0.27 V is under every flip-flop's threshold, but it is a reset that depends on two inverters racing their own supply.

A second clamp now holds rst_n low until the hold node is up: an inverter on VDD (which is already up) takes hold and drives an sg13_hv nMOS on rst_n. In the deck of pwrsw and logic rst_n then stays under 3 mV until the hold releases it. The stall itself moved to the reset release and, in the whole macro, to the first clock edge of the wake conversion (doc/failures/wake-stalls.rst).
