# pump with the pfd cell: the complementary outputs lag the true ones

What was seen (manual runs, tt, no mismatch, pfd.spice of 08:45 with the pumps as its load, since
signoff sim did not put the pfd cell into $SIGNOFF_NETLIST): at 0.9 V, upb falls 25 ps after up rises
and rises 27 ps before up falls (upb low for 79 ps inside up's 131 ps); dnb likewise. The steered
sources then have no path for about 25 ps at each edge. pump: charge_fc -22.6, spur -54.0 dBc (K from
the architecture); spe: -32.8 / +28.5 / -8.1 ps at the window's low end, middle, high end.
With the bench's complementary pulses the same cells give -0.5 fC, -82 dBc, and at most 16 ps of
static phase error over ten mismatch samples.
Open: the PFD's pairs must cross within a few ps at mid-swing into 45 fF (up, upb) and 45 fF (dn, dnb).

Seen again with the pfd cell that has clr (spe deck, tt, no mismatch, vi 0.9 V, settled pumps): at zero
offset upb falls 4.5 ps after up rises and dnb 5.6 ps after dn. With div 10 ps late, up widens by
8.6 ps and dn narrows by 7 ps, and dnb turns on 18.4 ps after upb and stays on 26 ps less. pump_p's
net charge per cycle then moves from -16 fC to +2 fC, about six times 300 uA x 10 ps, and vp moves
16 mV through R_P.
Open: the complementary outputs must follow the true ones across the lock point.
