Silent d_cosim without its model
================================

When the compiled RTL was missing, ngspice printed 'Unable to open input file' and exited 0 with every logic output low. The Makefile writes the d_cosim model card only after the .vvp is built, so a missing build stops ngspice on the missing include with exit status 1.
