Leakage figure at the simulator's tolerance
===========================================

The leak bench's droop of TOP over nine cycles, 0.14 to 0.24 mV, was the size of reltol times TOP (1e-4 times 1.9 V), and ss_cold showed more of it than ff_hot, where the leakage is far larger. The figure was numerical. The leak run now sets reltol to 1e-6 and vntol to 1 nV for itself, which resolves the droop to 1 to 3 uV (under 0.001 LSB). Moving one source breakpoint by 0.1 fs moved the droop by up to 1.3 uV, which is the spread that the plain deck benches/leak.sp shows against the earlier generated deck (0.0305 against 0.0302 LSB at ff_hot and 1.1 V).
