# vco: the bench waited 98 ns a run for the varactor gates

What failed: the first loop's bench started each of its 51 runs by `.ic` across the coil and counted
cycles from 100 ns, about 80 s of CPU a run, and passed its 30-minute time-out at every corner in CI.
In a 200 ns run of band 4 at tt, f still rose 0.8 % after the start and 0.1 % over the last 50 ns.

Why: the tank's running common mode sits 0.17-0.19 V above the operating point at rest (tt), so the
first cycles lift every varactor gate about 0.1 V through its coupling capacitor. The gates relax
through their 3.9 kohm with about 30 ns, and the bias cell's vgb, which carries all four gates'
coupling capacitors behind its 1.6 kohm, with 50-100 ns. The tail bias ib (about 8 ns, its mean 6 mV
below rest when running) and vcm (about 10 ns, pulled 5-17 mV by the proportional varactors' ripple
through vp's 100 ohm) settle on their own.

Tried: `.ic` on the gates alone at a snapshot of a settled run. Forcing vcm with them put the vcm
buffer's inner nodes at a rail in the `.ic` operating point, and vcm jumped 50 mV at release;
forcing the gates alone pulled vgb 20 mV through their resistors in that operating point; forcing the
coil's inner node let the `.ic` carry the coil's current, which then started at zero.

What changed: a point runs in three passes (6, 32 and 10 ns). Each hands the next the state of every
net of the vco and bias cells, of vi, vp and the coil's substrate nodes, taken at a positive peak of
the coil current (where the `.ic` operating point gives the coil its running current). The four gates
and vgb are moved to their steady mean: vgb = vcm + (vgb - vcm at rest), the gates at vgb, since
only their resistors carry DC. The count pass checks the gates within 3 mV of vgb, vgb within 3 mV of
the replica and f within 100 ppm between its halves, and refuses the point otherwise. Against a
6 + 60 + 24 ns run at ss, 6 + 36 + 12 ns left f 0.03 MHz low at band 0's low end and 0.48 MHz low
at band 7's high end, 6 + 24 + 12 ns 0.07 and 0.98 MHz. About 13 s of CPU a point at tt.
