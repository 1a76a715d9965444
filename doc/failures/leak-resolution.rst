Leakage figure at the simulator's tolerance
===========================================

The leak bench's droop of TOP over nine cycles, 0.14 to 0.24 mV, was the size of reltol times TOP (1e-4 times 1.9 V), and ss_cold showed more of it than ff_hot, where the leakage is far larger. The figure was numerical. The leak run now sets reltol to 1e-6 and vntol to 1 nV for itself, which resolves TOP to about 2 uV (0.0005 LSB).
