Track settling read in the middle of the TG edge
================================================

The first track bench read the bottom plates where TGON fell through half the supply and reported 0.158 LSB at tt on the extracted block, over the 0.1 LSB budget. The plates had settled to within a microvolt of VIN long before (b8 reached 1.1988 V 97 ns after rise 0 at tt), and at the sampling edge every plate stood at 1.200000 V. The error came from the TG edge itself: by the time TGON is halfway down, its coupling through the TG gates has moved the 1-unit plates by about 3 mV, and that charge is the turn-off pedestal, which top-plate sampling leaves out because M1 has frozen the charge on TOP before the TGs open. The bench now reads the plates where TGON has fallen to 95% of the supply, at the start of the edge.
