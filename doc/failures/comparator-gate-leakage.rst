Thin-oxide integration capacitors
=================================

The first comparator used sg13_lv_nmos capacitors on the integration nodes. They tunnel about 1.75 nA each at 1.2 V, and the nodes sit at VDD through sleep, so the block leaked 3.7 nA at tt. Thick-oxide sg13_hv_nmos capacitors of 4/2.5 um keep about 48 fF a node and bring the leakage to 0.17 nA at tt.
