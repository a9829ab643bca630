# pfd: pulse gain at the lock point

- Failed: near lock each pump's net charge a cycle changed 2.2 to 2.7 times (pump_p) and 1.6 to 2.1
  times (pump_i) as fast with the ref-to-div offset as its static current predicts, so the loop ran at
  3.3 to 4.1 MHz with 50 to 59 degrees of margin. The blocks bench's rows passed because the model took
  each pump's gain from its DC tables, and the 1 ns phase step of the model's check spends nearly all
  its time at offsets where the gain is the static one.
- Shown now: the pump and blocks benches measure each pump's slope at the lock point
  (benches/cusp/gain.py), the model takes it, and the bandwidth and phase-margin rows fail with the
  drawn PFD as it stands. The loop bench compares the model with a 40 ps step from lock as well.
- Cause: the PFD's pulses at the switch gates. The state latch is linear (ui and di differ by the
  offset within 0.6 ps up to +30 ps), but the output pair widens the difference of two short pulses
  and gives them slow edges. Driven by ideal pulses with fast edges the pumps give their static
  current at the lock point.
- Fix, not landed: three attempts (sections 4 to 8). The first, a tapered output stage with an 8 um
  reset mirror (d71824f), brought the gains to 1.08 and 1.12 at ss but its 261 to 271 ps on-time
  doubled the static phase error, so the PFD was put back as it was. The second and third, on
  patched copies of that block's extraction (section 8; at tt, two variants also at ss and ff),
  found no chain that gives a gain near 1, an on-time near 140 ps and complements that cross
  together, all three at once. The rows stay pending with the drawn PFD's figures.

## 1. Where the width gain arises

The deck is the pfd_skew bench's own deck (`signoff sim signoff/pfd.toml pfd_skew`), with div's
source delayed by the offset and the pumps' charge read from the sources that hold vp and vi. It
starts from the operating point with the pumps enabled. Every cycle after the first gives the same
charge to 0.15 fC. The next table gives each node's pulse width at 0.9 V in the fourth cycle at tt,
for offsets of 0 and +30 ps. The last column is the up width minus the dn width at +30 ps.

| node (up, dn) | 0 ps: up, dn (ps) | +30 ps: up, dn (ps) | difference at +30 ps (ps) |
|---|---|---|---|
| ui, di | 193.2, 193.4 | 215.0, 184.4 | 30.6 |
| bu_i, bd_i | 170.8, 171.0 | 195.2, 161.0 | 34.2 |
| bu_na, bd_na (trimmer NAND) | 121.2, 121.4 | 149.6, 107.7 | 41.9 |
| bu_m, bd_m | 118.9, 119.1 | 147.9, 104.7 | 43.2 |
| up, dn (drivers) | 96.1, 100.9 | 136.3, 77.0 | 59.3 |

The trimmer removes about 50 ps from each pulse and the drivers (4/8 um into 33 to 35 um of switch
and dummy gate) about 20 ps more. Both remove more from a shorter pulse. The later pulse's internal
width also falls by 5 ps in the first 12 ps of offset, because rs and the NOR stacks' inner nodes
charge after the first edge, so the reset follows the later edge sooner.

## 2. Ideal pulses into the pumps

The extracted PFD in the same deck was replaced by pulse sources on up, upb, dn and dnb. They rise
together, each starts at its own edge, and both end R after the later edge, so the width gain is
exactly 1. The slopes below are at tt between 0 and +12 ps, then +12 and +24 ps
(build/runs/ideal).

| R (ps) | edge, 0 to 100 % (ps) | end moves with offset | pump_p (uA) | pump_i (uA) |
|---|---|---|---|---|
| 150 | 40 | no | 292, 289 | 48.6, 48.1 |
| 150 | 100 | no | 381, 356 | 63.4, 60.2 |
| 150 | 40 | 0.5 ps per ps | 301, 302 | 50.2, 50.3 |
| 250 | 40 | no | 279 | 45.5 |

With fast edges and gain-1 widths the pumps give their static current within 5 %. Slow edges alone
raise it by a third, because both switch pairs are partly on at once. The PFD's own edges take 70 ps
to cross from -0.6 to +0.6 of vdd differential, where a 40 ps source takes 24 ps.

## 3. Attempts

The variants below are patched copies of the extracted PFD (device widths scaled in place, wiring
capacitance unchanged), hand-run at tt (build/runs/gain in the pfdfix worktree, the as-built row from two cycles, the rest
from one). The width gain and the slopes are taken
between 0 and +12 ps of offset. The edge column gives the differential edge, -0.6 to +0.6 of vdd.
The power is the PFD supply's mean over one cycle.

| variant | up, dn at 0 ps (ps) | width gain | edge (ps) | pump_p (uA) | pump_i (uA) | PFD power (mW) |
|---|---|---|---|---|---|---|
| as built (MRS 36 um) | 114.6, 116.7 | 2.42 | – | 576 | 75 | 0.698 |
| MRS 24 um | 144.9, 146.4 | 1.55 | – | 841 | 119 | 0.718 |
| MRS 16 um | 177.0, 177.8 | 1.24 | – | 612 | 99 | 0.729 |
| MRS 10 um | 219.8, 220.1 | 1.09 | 70.1 | 411 | 75 | 0.735 |
| no trimmer (NAND and NOR on bu_i, bu_ib alone) | 155.2, 156.7 | 1.57 | – | 859 | 124 | 0.717 |
| drivers and cross pair x2, bu_m stage x1.5 | 122.9, 123.4 | 2.04 | 42.5 | 974 | 160 | 0.802 |
| drivers x3, bu_m stage x2 | 109.8, 110.4 | 3.46 | – | 1662 | 270 | 0.884 |
| no trimmer, drivers x2 | 157.1, 157.5 | 1.42 | 43.0 | 515 | 92 | 0.813 |
| MRS 16 um, drivers x2 | 178.1, 178.3 | 1.17 | 42.6 | 388 | 69 | 0.818 |
| MRS 10 um, drivers x2 | 219.2, 219.4 | 1.07 | – | 327 | 57 | 0.822 |

- A longer reset alone brings the width gain towards 1 but keeps the slow edges. Between 115 and
  180 ps the slope rises before it falls, because the pulses then start to steer fully.
- Wider drivers give 43 ps edges and full swing (1.75 to 1.87 V differential), but each wider bu_m
  stage loads the trimmer's NAND and NOR, so the pulses shorten and the width gain rises. With x3
  and no extra stage the dn pulse collapses to a 50 ps runt at +24 ps.
- Only a long pulse together with fast edges came near: MRS 10 um and doubled drivers give 1.19 and
  1.21 times the static currents at tt. ss and ff were not run.

## 4. Tapered output stage

An inverter pair was added between bu_m, bu_mb and the drivers, with up's driver on bu_d (the inverse of
bu_m) and upb's on bu_db, so up and upb keep their sense. The new stage loads bu_m about as the old 4/8
um drivers did, so the NAND and NOR keep their timing, and the wider drivers sit behind it. The first
five rows below are patched copies of the extracted PFD (build/runs/taper.py, the new nets with 5 fF of
wire to each rail), the last two the drawn and extracted block. All are at tt, with the width gain
between 0 and +12 ps of offset and the slopes there (the f4 and L rows: at pump_i's zero, from -12, 0
and +12 ps). The edge is the differential one, -0.6 to +0.6 of vdd.

| variant (build/runs/gain/) | stage, drivers (um) | MRS (um) | up, dn at 0 ps (ps) | width gain | edge (ps) | pump_p (uA) | pump_i (uA) | PFD power (mW) |
|---|---|---|---|---|---|---|---|---|
| t25m36 | 4/8, 10/20 | 36 | 128.0, 128.4 | 1.68 | 35.8 | 686 | 126 | 0.818 |
| t25m16 | 4/8, 10/20 | 16 | 180.1, 180.3 | 1.15 | 35.8 | 360 | 64.6 | 0.833 |
| t25m10 | 4/8, 10/20 | 10 | 220.9, 221.0 | 1.07 | 35.8 | 314 | 55.4 | 0.836 |
| f4m10 | 5/10, 16/32 | 10 | 220.7, 220.8 | 1.06 | 28.4 | 309 | 53.1 | 0.890 |
| f4m8 | 5/10, 16/32 | 8 | 244.4, 244.5 | 1.05 | 28.4 | 300 | 51.3 | 0.891 |
| L1, drawn | 5/10, 16/32 | 10 | 231.6, 231.7 | 1.06 | 31.4 | 308 | 52.9 | 0.924 |
| L2, drawn (landed) | 5/10, 16/32 | 8 | 260.9, 260.9 | 1.04 | 31.4 | 298 | 50.9 | 0.925 |

- The taper gives full swing and 28 to 31 ps edges, but with today's reset the pulses are still
  short and the width gain is 1.68. It is the reset's length that brings the width gain down, and the
  taper that keeps the edges fast at that length.
- The remaining width gain was traced through the buffer at +-12 ps on f4m10 (build/runs/probe).
  ui and uib follow the offset within 1 %. bu_i and bu_ib add 0.8 ps in 24 ps, and the drivers another
  0.5 ps. The stages between them (trimmer, NAND and NOR, bu_m and the new stage) add nothing.
- The first stage's cross pair cut to 0.42/0.84 um on L2's netlist (build/runs/gain/L2x4, patched)
  leaves the width gain at 1.05 and the slopes at 299 and 51.3 uA between -12 and +12 ps, so the
  pair is not what widens the difference there.
- The drawing adds wire, so the drawn pulses are 10 to 16 ps longer than the patched ones and the
  edges 3 ps slower.
- The 0.3 to 1 ns slopes of L1 and L2 at tt are 262 and 261 uA (pump_p) and 44.9 and 44.8 uA
  (pump_i), below the 273 to 285 and 47 to 48 uA of section 3's runs and below the DC currents. In
  the +1 ns runs each cycle's charge still falls by 3 % from the third cycle to the sixth. The ideal
  pulses of section 2 at R = 250 ps give 279 and 45.5 uA, so against this static slope pump_p's
  ideal-pulse gain is already 1.07.

## 5. Corners

The landed block (L2) was run at the three corners in the same deck. The slope at lock is taken at
pump_i's zero from -12, 0 and +12 ps, the static slope between +0.3 and +1 ns. The reset, skew and
power are the pfd_skew bench's, from `signoff run signoff/pfd.toml` (build/signoff/pfd/spec/pfd_skew),
which ends SIGNOFF PASS.

| corner | lock (ps) | pump_p at lock, static (uA) | ratio | pump_i at lock, static (uA) | ratio | width gain | edge (ps) | reset (ps) | skew (ps) | PFD power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -3.1 | 298, 261 | 1.14 | 50.9, 44.8 | 1.14 | 1.04 | 31.4 | 261.1 | 0.49 | 0.925 |
| ss | -0.8 | 254, 210 | 1.21 | 43.5, 36.2 | 1.20 | 1.06 | 39.4 | 271.0 | 0.62 | 0.862 |
| ff | +1.6 | 358, 319 | 1.12 | 62.0, 54.4 | 1.14 | 1.04 | 24.8 | 253.5 | 0.39 | 1.008 |

Before the fix the same bench read a reset of 115.7, 139.3 and 123.2 ps, a skew of 1.06, 1.21 and
0.80 ps and a power of 0.698, 0.650 and 0.786 mW at tt, ss and ff (build/runs/skew_*_base.log).

## 6. Left open after the tapered stage

- The goal of 10 % is not reached at any corner. Of L2's 14 % at tt, about 5 % is the width gain of
  bu_i, bu_ib and the drivers, and about 7 % is what the pumps give with ideal pulses (section 2,
  R = 250 ps, against this static slope). A still longer reset or a
  first buffer with less memory of the pulse width were not tried.
- At ss, ideal pulses (R = 250 ps, 40 ps edges, build/runs/ideal/ss_R250_*) give 227 and 37.0 uA
  at the zero against 214 and 35.4 uA between 0.3 and 1 ns (1.06 and 1.04). L2 gives 254 and
  43.5 uA there, so at ss the PFD still adds 12 % to pump_p's slope and 18 % to pump_i's, more than
  its width gain of 1.06 explains. This was not traced further.
- The on-time is 2.3 times the former at tt and 1.9 times at ss (271 against 139 ps). The pumps'
  jitter share grows with its square root (0.364 to about 0.51 ps at ss, estimated), and the spur's
  paired-pulse term and the static phase error's mismatch term grow as well. None of these was run.
- The PFD's power rises from 0.698 to 0.925 mW at tt, mostly in the drivers, and its area is
  82.4 by 53.4 um (4396 um2).
- The reset at the crossings (ff, 125 C, 1.71 V and ss, -40 C) was not measured.

## 7. Static phase error with the tapered stage (reverted)

The spe bench was run on the landed block (main after the merge of d71824f, extracted PFD and pumps,
10 mismatch samples a corner, `signoff sim signoff/cusp_fabric.toml spe --corner tt,ss,ff`,
build/runs/spe_all). The worst sample grew from 19.1 / 15.3 / 9.5 ps (CI run of 1074a5d) to 39.1 /
60.1 / 33.2 ps at tt / ss / ff, against 25 ps, with every sample at ss above 20 ps. Sample 3 at ss read
+17.5, -42.4 and -60.1 ps at the window's low end, middle and high end. The error grows with the
on-time (2.3 times at tt, 2.05 times the worst error), as the pumps' up and down mismatch acts for the
whole reset pulse. The blocks bench at ss on the same block gave 2.122 MHz, 62.43 degrees and 0.844 ps
of jitter (build/runs/blocks_ss), and the reset at the crossings was 221 ps (ff, 125 C, 1.71 V) and
421 ps (ss, -40 C). The PFD's schematic, layout and plot were restored to 58afedc.

Left for the next attempt: a short pulse (115 to 140 ps) that reaches its pumps whole, with the width
gain of the trimmer and the buffers removed rather than outgrown; for instance the tapered stage
without the trimmer at today's reset, which was not tried.

## 8. Attempts 2 and 3: patched copies of the tapered block at tt

Every variant is a patched copy of the tapered block's extraction (d71824f, drawn; widths scaled in
place, devices removed or added with no wire of their own), run at tt through the blocks bench's own
gain deck and PFD deck (build/runs/gain, one folder a variant). The on-time is the pfd deck's reset
at the switch gates. The width gain is that of up - upb's differential crossings between -15 and
+15 ps. The static phase error is the spe bench with the patched block in place of the drawn one
(`signoff sim signoff/cusp_fabric.toml spe --corner tt --samples 10`, worktrees under /work/wt), with
the patched netlist less its capacitors standing as the PFD's schematic, so that the run's check of
the extraction against the schematic holds.
The as-built PFD gives 2.125 and 1.616 in the same deck (build/runs/gain/base_tt), as in the CI run.

Attempt 2 removed the trimmer (its NAND and NOR on bu_i and bu_ib alone, the delay inverters
removed), with the reset mirror MRS at 8 to 72 um, and with the cross pairs of the buffer stages and
of the outputs removed (nox).

| variant | on-time (ps) | gain_p | gain_i | width gain | static phase error, tt (ps) |
|---|---|---|---|---|---|
| taper, MRS 8 (d71824f as drawn) | 261.1 | 1.035 | 1.045 | 1.01 | 39.1 (section 7) |
| taper, MRS 36 | 126.7 | 2.580 | 2.775 | 1.85 | – |
| taper, MRS 36, nox | 137.6 | 1.745 | 1.902 | 1.48 | 3.5 to 7.8 |
| no trimmer, MRS 8 | 326.6 | 0.986 | 1.008 | – | – |
| no trimmer, MRS 16 | 255.0 | 1.026 | 1.037 | – | – |
| no trimmer, MRS 36 | 207.8 | 1.158 | 1.158 | 1.08 | – |
| no trimmer, MRS 72 | 188.0 | 1.234 | 1.261 | – | – |
| no trimmer, MRS 36, nox | 216.3 | 1.135 | 1.135 | 1.08 | 42.4 to 66.1 |
| no trimmer, MRS 72, nox | 196.7 | 1.182 | 1.186 | 1.13 | – |

- Without the trimmer the gain falls near 1, but the on-time is 190 to 330 ps. At 216 ps the static
  phase error is 42 to 66 ps, with every sample at -42 to -66 ps at the window's low end; at 138 ps
  (trimmer kept, nox) it is 3.5 to 7.8 ps. The error grows much faster than the on-time, so the
  on-time must stay near 140 ps.
- Traced along the chain (taper, MRS 36, nox, 0 ps): ui rises from 10 to 90 % in 233 ps through the
  state latch's 2.52 um pull-up, while its fall takes 54 ps; bu_i rises in 124 ps and peaks at
  1.70 V, so the first buffer pair does not settle within the pulse and adds 0.04 to 0.10 to the
  width gain even at 185 to 200 ps. The latch itself follows the offset within 2 %.
- The pumps add 0.1 to 0.4 beyond the width gain at the switch gates, with up's edges at 55 ps (10 to
  90 %) at 138 ps, and more where up and upb cross apart (b3 below).

Attempt 3 kept a pulse former and made the stages around it stronger, or took the pulse's end from
the reset loop. Sizes are factors on the tapered block's widths.

| variant | what changed | on-time (ps) | gain_p | gain_i | width gain | static phase error, tt (ps) |
|---|---|---|---|---|---|---|
| a2 | nox; latch pull-ups x2.5; bu_ib's inverter x0.5, bu_i's x1.5 | 169.4 | 1.267 | 1.273 | 1.12 | – |
| a4 | a2 with the latch pull-ups x4 | 180.0 | 1.233 | 1.261 | 1.09 | – |
| b3 | a2; NAND and NOR x2, bu_m x2, bu_d x2.5, drivers x1.5, each pfet a further x1.25 | 172.0 | 1.267 | 1.240 | 1.08 | 79.4 to 99.6 |
| c2 | nox; bu_ib x0.5, bu_i x1.5; NAND, NOR, bu_m x1.5, bu_d x2, drivers x1.5, nfets and pfets alike | 157.6 | 1.350 | 1.261 | 1.25 | – |
| c3 | nox; NAND, NOR, bu_m x2, bu_d x3, drivers x2 | 107.9 | 8.10 | 9.00 | 3.4 | – |
| r2 | a2; the trimmer's delayed inputs replaced by rstb through two inverters (NAND) and rst (NOR) | 168.6 | 1.433 | 1.194 | 1.08 | – |
| s1 | r2 with bu_mb taken from the NAND through an always-on transmission gate, the NOR removed | 170.6 | 1.741 | 1.622 | 1.47 | – |
| s6 | s1 with rstb's two inverters twice as wide | 174.9 | 1.742 | 1.633 | 1.45 | – |

- b3's up and upb crossed vdd/2 38 ps apart at the pulse's start and 73 ps apart at its end, and
  its static phase error was 79 to 100 ps (-80 to -100 ps at the low end, -67 to -86 ps at the high
  end). The wider pfets of the NOR path moved the complements apart. Where true and complement
  cross together, which the cross pairs gave, matters more to the static phase error than the
  width gain does.
- Widening the stages after the trimmer loads bu_i, whose slower edges let the trimmer remove more:
  c3's pulses are 108 ps and its gain is 8.
- Ending the pulse on rstb itself gave an 80 ps runt at the NAND, whose 4.5 um stack did not pull
  below 0.64 V into the splitter and bu_m. With rstb through two inverters (s1, r2 with the
  splitter), the NAND's end followed bu_i's own fall by 27 to 32 ps at every offset, so the pulse
  still ended on bu_i, and the two halves' ends lay 4.6 ps apart at +-30 ps.

The third attempt also replaced the whole buffer (bu_i to the drivers) by a new chain on the same
latch (build/runs/gain/newchain.py, variants n1 to n28): su = INV(uib), whose rise is the latch's
fast edge; a NAND of su and a reset-loop node common to both halves (rstb, or re = INV(r1), an
inverter of its own that drives only the two NANDs), so that both halves' pulses end on one edge;
up through three inverters from the NAND and upb through two, with a cross pair on the outputs; 3 fF
of wire on each new net.

| variant | NAND n, p (um); its reset input | drivers n, p (um) | on-time (ps) | gain_p | gain_i | width gain at the NAND | at up - upb |
|---|---|---|---|---|---|---|---|
| n1 | 4, 3; lower | 12, 30 | 166.0 | 2.201 | 1.666 | 1.11 | 1.57 |
| n6 | 8, 10; lower | 12, 30 | 133.7 | 1.596 | 1.702 | 1.09 | 1.37 |
| n8 | 8, 10; lower | 10, 25 | 136.4 | 1.500 | 1.586 | 1.11 | 1.29 |
| n12 | 5, 6; lower | 12, 30 | 142.7 | 1.716 | 1.943 | 1.15 | 1.52 |
| n9 | 5, 6; upper | 12, 30 | 83.9 | 7.724 | 8.402 | 1.51 | – |
| n13 | 8, 10; re (4 / 10 um) lower | 10, 25 | 177.3 | 1.189 | 1.226 | 1.05 | 1.07 |
| n16 | n13, su 3 / 7.5, m1 4 / 10, m2 8 / 20 | 10, 25 | 194.1 | 1.143 | 1.190 | 1.06 | 1.06 |
| n18 | n13, MRS 72 um, k1 2.5 / 6.25 | 10, 25 | 138.4 | 1.590 | 1.441 | 1.06 | 1.24 |
| n21 | n13, MRS 72 um, cross pair 3 / 7.5 | 10, 25 | 144.7 | 1.376 | 1.370 | 1.09 | 1.17 |
| n26 | n21, a transmission gate (2 / 5 um) ahead of upb's two inverters | 10, 25 | 138.8 | 1.973 | 1.961 | 1.18 | 1.54 |

- With the wider NANDs on rstb the on-time came to 120 to 143 ps, but the NAND's own output already
  follows the offset 9 to 15 % too fast: rstb, now loaded by both NANDs besides the latch, falls from 90 to 10 % in 95 to 105 ps, and the
  NAND's output, pulled up over that ramp against the half's own su, rises in 84 to 91 ps. Each stage after
  it adds more, and the pumps more again.
- With rstb on the NAND's upper nfet the pulse shrank to 84 to 96 ps and the gain rose to 7 to 8.
- With re in place of rstb the NAND's output follows the offset within 5 to 6 % and the whole chain
  within 6 to 8 %, and the pumps' gains are 1.14 to 1.23, but the loaded r1 lengthens the on-time to
  177 to 194 ps (n13 to n16). Brought back to 138 to 145 ps (MRS 72 um, or re's threshold lowered),
  the chain adds 17 to 24 % and the pumps' gains are 1.37 to 1.59: upb, two inverters from the NAND,
  crosses 22 to 28 ps before up, three from it, and up's edges take 50 ps (10 to 90 %).
- A transmission gate ahead of upb's inverters brings the two within 1 to 6 ps, but loads the NAND,
  whose output then follows the offset 18 to 28 % too fast (n25 to n28).
- The static phase error at tt (spe bench, 10 samples, as above) was 79.4 to 92.6 ps on n13 and 61.5
  to 74.5 ps on n21, carried by the window's low end (+79 to +93 and +62 to +74 ps; the middle -18 to
  -3 ps, the high end +4 to +23 ps). b3, whose upb crossed late, read -80 to -100 ps there. With the
  drawn PFD's cross pairs, up and upb cross within about 1 ps; tens of ps between them move the low
  end's error by 1 to 3 ps for each ps.
- At the other corners, in the same deck: n13 at ff 1.043 / 1.122 (194.7 ps), and at ss its pump_i
  zero lies near -15 ps, at the edge of the deck's fit, with slopes from -30 to 0 ps of 318 and 54 uA
  against 237.5 and 39.6 (1.34 and 1.36); n21 at ff 1.121 / 1.241 (151.5 ps), and at ss ngspice
  stopped on a value out of range. The as-built block gives 2.306 / 1.992 and 2.624 / 2.038 there, as
  in CI (build/runs/gain/{n13,n21,base}_{ss,ff}).
- Dual pulse formers, a NAND on su and re for up and a NOR on uib and r1 for upb, each straight into
  its driver (build/runs/gain/mchain.py, m1 to m4): the NOR trips early on r1's slow ramp and its pulse
  is 20 to 70 ps shorter than the NAND's, and r1's extra load lengthens the on-time to 200 to 265 ps.

None of these was drawn, and only n13 and n21 were run at ss and ff. What the runs point to, not tried: the chain of n21
with its NAND sized for m1, the transmission gate and k1 together, every stage after it at an
electrical fan-out near 2 so that each edge stays at 25 ps or less against a 140 ps pulse, up and upb
crossing within a few ps at every corner, and the static phase error run on it at every corner. The other way out is in pump_i: at 216 ps the static
phase error is carried by the window's low end (-42 to -66 ps in every sample), so a pump whose up
and down charges stay matched through a longer pulse would let the no-trimmer stage (gain 1.03 at
255 ps) stand.
