# vco: start-up loop gain at ss is about 2, not 3

What failed: benches/unit/vco_startup.sp, (gm_n + gm_p)/(2 G_p) at the balanced point in band 0 at the
window's low end, gave 1.87 at ss (1.71 V, 125 C, res/cap high) with the first core, against a
target of 3. Why: the coil's R_s carries the kit's met5 tc1 (3.5e-3/K), so Q falls from 11 to about 8
at 125 C and the coil alone gives R_p of 180-230 ohm, not 330; core gds and the bank add about 1.5 mS.
What changed: the core grew from 80/240 to 160/480 um (at ss from 1.49). With the bias cell's ib, vgb
and vcm and the real prescaler and outbuf on outp/outn, the deck now gives 2.60 at tt, 1.97 at ss and
3.36 at ff. Reaching 3 at ss needs about 4.5 mA of tail or a coil Q held over temperature. The supply
ramp start-up (vco bench, startup_ns) stays inside 200 ns at every corner.
