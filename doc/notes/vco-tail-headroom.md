# vco: at ss the tail sat in triode and the output fell below 0.3 V

What failed: with 60/120 um core devices and a 8/0.5 tail unit, at ss (1.71 V, 125 C) the tail node sat
at 0.165 V, the core drew 2.0 mA instead of 3, the tank swung 0.5 V differential in the lowest band and
the CML output reached 0.27 V single-ended. Why: the nfet pair's Vgs at ~0.92 V common mode left no
headroom. What changed: a stronger pfet pair raises the common mode to ~1.0-1.1 V, a wider nfet pair
lowers Vgs, and the mirror unit went to 16/0.5 (Vov ~0.15 V); the tail then holds ~0.3 V in oscillation.
