# vco: the varactor gates drift after start, and the frequency with them

What failed: with 10 kohm gate bias resistors and vgb through 1 kohm, f drifted 0.5 % (14 MHz) over
200 ns after the start: the large tank swing rectifies on the varactor's C-V step and lifts the gates'
mean 35-80 mV above vgb, which only the bias resistors bring back (tau = R (C_c + C_v) = 50-90 ns).
What changed: 3.2 um res_high_po_0p35 (~3.9 kohm, ~1 % of R_p), vgb through 200 ohm in the bench, and
the bench counts cycles over 100-120 ns (about four time constants). A two-pass .ic of the gates was
tried; the amplitude settles over the same 20 ns and the gate moves with it, so it gained little.
