A shunt that leaked TOP
=======================

With `rshunt=1e12` set for every run, the leak bench at ff_hot gave 0.39 LSB (1.56 mV of droop over nine cycles, 1.1 V) against 0.03 LSB before, on the schematic and on the extracted array alike. The droop was linear, about 0.44 nA out of TOP, while refsw alone held TOP with 2.9 pA. Running the leak bench of the previous revision with each new file in turn moved nothing; only the option did. ngspice puts the shunt on every node, and every cap_cmim of the kit is a subcircuit with a 55 mOhm resistor in front of its capacitor, so each of the 342 units of the array adds an internal node at TOP's voltage: some 340 shunts of 1 TOhm in parallel, 0.4 nA at 1.6 V.

rshunt is gone from signoff/leaps.toml; pivtol alone carries the operating points that it was set for (doc/failures/operating-point-pivots.rst), and leak is back at 0.03 LSB. The cb_tenth fault moves the same bench past its limit.
