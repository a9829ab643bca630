# vco: start-up loop gain at ss is about 2, not 3

What failed: benches/unit/vco_startup.sp, (gm_n + gm_p)/(2 G_p) at the balanced point, gives at ss
(1.71 V, 125 C, res/cap high) 1.87 in the lowest band (2.03 GHz, vi = 0.45 V) and 2.35 in band 4
(2.31 GHz); at tt 2.60 and 3.09. Why: the coil's R_s carries the kit's met5 tc1 (3.5e-3/K), so Q falls
from 11 to ~8 at 125 C and the coil alone gives R_p ~180-230 ohm, not 330; core gds and the bank add
~1.5 mS. Without the coil's TC the same core gives 2.25 / 2.8 at ss. What changed: the core grew from
80/240 to 160/480 um (at ss from 1.49 / 1.88). Reaching 3 needs ~4.5 mA of tail or a coil Q held over
temperature. It still starts and holds 0.64 V differential at ss in every band (vco bench).
