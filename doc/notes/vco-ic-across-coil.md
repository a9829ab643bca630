# vco: a full-amplitude .ic across the coil stalled the transient

What failed: `.ic v(lp)=cm+0.6 v(ln)=cm-0.6` (the tank "at its amplitude") made ngspice stall at
t = 23 ps with femtosecond steps once the core was widened (80/240 um); lp went to -1.6 V, ln to +3 V.
Why: the coil is a DC short, so the .ic operating point drives 1.2 V / 2.7 ohm = 0.44 A through it,
and that current dumps into the tank at t = 0. What changed: the bench's first pass puts 0.08 V across
lp-ln, about 30 mA through the coil, near the tank's peak current. The later passes take lp and ln at
a peak of the coil current, where v(lp) - v(ln) = R_s I exactly, so the `.ic` gives the coil its
running current.
