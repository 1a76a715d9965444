One-cycle launch flip-flop
==========================

With a launch flip-flop high for one cycle, TRACK had to be an OR of it and a second flip-flop rising at rise 1, which can glitch low at that edge. The launch flip-flop now holds itself through cycles 0 to 2 and drives TRACK alone, and START still reaches no other flip-flop.
