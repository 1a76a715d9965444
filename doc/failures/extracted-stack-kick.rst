Stack nodes kicked under ground in the drawn bpswitch
=====================================================

The first drawing of bpswitch passed its own track bench, but with it extracted in the whole macro device_stress fell from 0.086 V to -0.18 V at ss_cold. The stack node between the two nMOS of each driver's pull-up predriver (xdrN.mid) went 0.48 V under ground when the drivers were disabled. The column drew each device on its own level with a via to a Metal3 track, and the stack node spanned two levels on a track beside the pull-down predriver's output, which took 1.1 fF from it. With both transistors off, that coupling alone set the node. The same happened in the trim gates' nandb stacks (0.35 V under ground) and, once those were fixed, to the pull-down predriver's output (xdrN.pd), which ran the column's height on the track next to its own code bit and took 8.8 fF from it.

The rail-side device of every stack now sits on the level just below its partner, so a stack node is a short track between adjacent levels (the nandb's devices are listed in that order in ip/bpswitch.spice). The predriver outputs take tracks from the far side of the column, short of the last one, which lies beside the next column's code bit. That left 0.033 V at ss_cold and 0.017 V at ss_bcs (signoff sim stress, at 1.3 V), set by TRACKB, which took 6.3 fF from TRACK beside it in the first shared-gate column and fell 0.28 V under ground as TRACK fell. Each column now fills every other track first, so long lines keep a free track between them where there is room, and TRACKB takes 0.7 fF from TRACK. The least margin is then 0.050 V at ss_cold and ss_bcs (clean-clone `.ci/run` of revision b904ceb), on the b2 driver's pull-up stack.
