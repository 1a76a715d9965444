Decoupling capacitance probe at ff_hot
======================================

The first pwrsw_decoupling deck probed VDDL at 1 MHz and refused any probe whose in-phase current exceeded a tenth of its capacitive current. It passed at tt, ss_cold and ss_bcs and printed nothing at ff_hot, where the ratio was 0.19 on the lone xdec and on the extracted block alike. The in-phase part is the gate tunnelling of xdec's 800 um2 of thin oxide, which the same deck's operating point puts at 0.32 uA at tt (1.2 V) and 2.8 uA at ff_hot (1.3 V). The deck now probes at 10 MHz, where the ratio falls tenfold, and prints the gate current beside the capacitance.

The tunnelling flows only while VDDL is up, so it does not reach the sleep current. While the logic runs it is a steady load on VDDL, about 3.8 pJ over a 10 us conversion at tt (0.32 uA at 1.2 V, worked from the deck's figure, not simulated in the energy bench here). A thick-oxide sg13_hv_nmos decoupling would tunnel far less but holds about a fifth of the capacitance per area.
