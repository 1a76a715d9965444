Stalls hidden behind failed measures
====================================

ngspice prints 'Timestep too small' on stderr, which the bench code read after stdout. When a conversion stalled, the measures that could no longer run filled the first five lines of the error, the stall was never seen, and no retry was made. The whole log is now searched for a stall before a run is judged (leaps/spice.py, with a test that puts the stall after a dozen failed measures).
