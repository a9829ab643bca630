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

Cause (hand-run deck, pfd into pump_p and pump_i, tt, no mismatch): the state latch's uib leads ui
by 21 ps when the state is set and by 13 ps at reset, because the reset raises uib from rstb one
inverter before rst pulls ui down. The output stage drove up from ui through a NAND and upb from uib
through a NOR, each loaded by a 12 um output inverter, and its sizes cancelled the lead at one pulse
width only. upb's low time moved against up's high time by 3.9 ps per 10 ps of offset (-8.7 ps at
-30 ps, +9.3 ps at +30 ps), and dnb's by 3.7 ps per 10 ps.

Fix (pfd.sch): each of ui and uib drives one buffer inverter, and the buffers are cross-coupled, so
the state latch sees one gate on each node and the pair crosses together. The trimmer, a NAND and a
NOR are driven from the buffers, and the NAND and NOR drive a buffer pair and the output drivers,
each pair cross-coupled at half to 3/8 of its forward inverters. Every stage has equal devices in
both arms except the NAND and NOR, which are sized so that upb's low time equals up's high time.
Figures are in the table below (offset = div - ref, from -30 to +30 ps). The crossing columns give
the mid-swing time of the complement minus that of the true output, at the true output's rise and
fall. The width column gives the change of (upb low time - up high time) from zero offset, the worst
over the offsets, per 10 ps of offset. The reset pulse is the overlap of up and dn at zero offset.

| corner | up rise | up fall | dn rise | dn fall | width, up | width, dn | reset pulse |
|---|---|---|---|---|---|---|---|
| tt | -1.5 to -0.8 ps | 2.5 ps | -0.2 to 0.1 ps | 0.6 to 0.9 ps | 0.16 ps | 0.15 ps | 142 ps |
| ss | 0.2 to 0.8 ps | 2.4 to 2.6 ps | 4.0 to 4.1 ps | -1.8 to -1.4 ps | 0.16 ps | 0.10 ps | 206 ps |
| ff | -2.7 to -0.9 ps | 3.3 to 3.4 ps | -2.4 to -0.9 ps | 2.5 to 3.0 ps | 0.68 ps | 0.71 ps | 100 ps |

With this stage the spe bench (10 mismatch samples a corner) gives at most 18.2 ps at tt (before,
36.9 ps), 17.3 ps at ff and 33.4 ps at ss, where 2 of 10 samples stay over 25 ps. The pump bench at
tt gives -6.1 fC of net charge a cycle and -64.6 dBc of reference spur (-14.6 fC and -56.2 dBc
before, with older pump_p and pump_i schematics, so part of the change is theirs).

Open: dnb at ss falls 4 ps after dn rises and upb at ff rises 3.4 ps after up falls (3 ps wanted).
The reset pulse spreads further than before (206 ps at ss, 100 ps at ff), because the output pulse
must stay above about 90 ps at ff for the stages to settle.
