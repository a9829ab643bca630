# pump_i: dummy follower gain set the static phase error's systematic part

What failed: pump_i's dummy follower (two 5T halves, lvt pairs W=10/L=0.5) had a loop gain near 27: with
the switches idle, vx - vi went from +22 mV at vi = 0.5 V to -11 mV at 1.4 V (DC sweep, tt). Each
steering edge moves the switch nodes by that difference, and the spe bench (tt, no mismatch) gave
-6.6 ps at 0.45 V and +11 ps at 1.35 V; with an ideal follower (scratch run) the three points were
+4 to +8 ps (the bench drivers' 4 ps of up/dn skew).
Change: pairs W=40/L=4, loads L=4, and lvt nmos loads for the pmos half (their gate-source voltage
puts c1 near vx at the window's low end): vx - vi within +5/-3 mV over 0.45-1.35 V, spe 0.0/1.6/2.0 ps (same bench schedule, tt).
