Reset released with VDDL
========================

With an 8 ns reset-hold RC, rst_n rose with VDDL itself, so the flip-flops left reset while their supply was still at half its value. The hold is now about 160 kOhm of rhigh into a 10/10 um thick-oxide capacitor, and the header was widened to 60 um, so VDDL is within 5% 13 to 29 ns after PD falls and rst_n is released 37 to 58 ns after it (block runs at ff_hot, tt and ss_cold, without the logic load).
