Well left below VDD after release
=================================

In refsw, the precharge device M2 first turned on while Cb's lower plate was still falling, and the well landed about 0.23 V below VDD, a forward bias on M1's source junction. M2 now waits until the lower plate is nearly at ground. The VDD-domain logic of refsw was also moved to sg13_hv devices, which cut its sleep current at ff_hot from 13.2 nA to 0.24 nA.
