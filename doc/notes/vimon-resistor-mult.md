# vimon: the ladder's half units came out whole

What failed: the first ladder built each hysteresis segment and the middle's half unit as one unit
with mult=2, and the taps sat at 0.256, 0.279, 0.721 and 0.744 of vdd instead of 0.265, 0.277, 0.723
and 0.735 (tt, operating point).
Why: the kit's res_high_po_0p35 passes mult only to its mismatch term, and ngspice drops m on that
subcircuit, so a mult=2 instance is one unit (5.94 kohm for both at L = 5, with and without
`ngbehavior=hsa`).
Change: every half unit is two unit instances in parallel (RHL1/RHL2, RMH1/RMH2, RHH1/RHH2). The taps
are now 0.26506, 0.27711, 0.72289 and 0.73494 of vdd at tt, ss and ff.
