CKC unknown after a release with CLK stopped
============================================

The Icarus reset test (tb/sar_ctrl_reset_tb.sv) releases rst_n once with CLK running and once with CLK held low and held high. With CLK held low, CKC stayed unknown after the release until CLK first went high. The kit's clock-gate latch (sg13g2_lgcp_1) has no reset and is clocked by the inverted CLK, so with CLK low it holds whatever it powered up with, and the mask by rst_n, added for the case in doc/failures/ckc-in-reset.rst, lets that value through as soon as rst_n rises. In silicon the comparator could then be clocked while the macro is idle. CKC is now masked by READY instead, which the reset clears and which rises only at the second rising CLK edge after the release, by which time the latch has been written at least once. A conversion can only begin with READY high, so no compare window is lost. The reset test counts the check right after the release, before CLK runs. The previous RTL fails it with one unknown output, and the present RTL passes it with none.
