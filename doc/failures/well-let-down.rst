Well let down under VDD
=======================

The stress runs on the extracted refsw at 1.3 V showed M1's drain and source junctions forward-biased by 0.22 V (tt) to 0.24 V (ff_hot) each time the well was let down, after SAMPLE fell at the end of a search and at sleep entry. The saved nodes at ff_hot showed the boosted well at 2.53 V during the search, 2.33 V once the gate had fallen, and 1.08 V at the bottom of the let-down before M2 brought it back to VDD. The 0.2 V lost at the gate's fall is the charge that the gate shifter's pMOS (p1a) draws from the well while it fights n1a, and the well's capacitance, almost all of it Cb, turns that fixed charge into the undershoot. Cb is now 3 pF instead of 1.5 pF, which halves the undershoot. In the next stress runs (signoff sim, extracted cells) no refsw device held the least margin at any corner. The boosted gate rose from 2.53 to 2.56 V at tt and 1.3 V, 0.39 V under the sg13_hv gate rating, and the drawn refsw grew to 6119 um2.

In the same runs, bottom_high and precharge_b were kicked 0.23 V under ground at ss_cold by the precharge edges, even with their 1 um pull-downs. Each now has a 10 fF MIM capacitor to VSS, as gate_b and pgate_b already have.
