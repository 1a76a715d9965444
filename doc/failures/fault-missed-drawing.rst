A planted fault that missed the drawing
=======================================

msb_short took one unit out of b8 in ip/gen_cdac.py and in ip/cdac.spice, and its patch said that the drawing read the same generator. The array is simulated extracted, and the layout script then took only the order of the groups from the generator, not their sizes, so the drawn b8 kept its 128 units and cdac_weight stayed at 0.07 LSB: signoff reported that no item went from pass to fail. The patch now also leaves one b8 cell out of the placement in a copy of the layout script, where it is drawn as a dummy on the shield, and the extracted weight error becomes 0.44 LSB at tt.
