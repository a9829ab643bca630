# pfd: pulse gain at the lock point (issue 25)

- Failed: near lock each pump's net charge a cycle changes about twice as fast with the ref-to-div
  offset as its static current predicts. At tt (extracted PFD and pumps, 9f02a78) pump_p's slope is
  576 uA and pump_i's 75 uA between 0 and +12 ps, against 273 to 285 uA and 47 to 48 uA between 0.3
  and 1 ns of offset. The fix is not landed. The drawing and the schematic are unchanged.
- Cause: the PFD's pulses at the switch gates. The state latch is linear (ui and di differ by the
  offset within 0.6 ps up to +30 ps), but the output pair widens the difference of the two pulses and gives
  them slow edges. The pumps themselves are not the cause. Driven by ideal pulses they give their
  static current at the lock point.
- Fix, not done: faster edges at the switch gates together with a longer pulse. The best variant
  tried (drivers doubled, MRS 10 um) still reads 1.19 times the static current.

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

## 4. Left open

- The output pair needs a taper that gives edges near 25 ps at the switch gates without loading the
  trimmer's gates, and a reset long enough that the width gain stays within a few percent. The
  ideal-pulse runs give the target.
- A 220 ps on-time is 1.6 times today's at ss. The pumps' jitter share grows with its square root
  (0.364 to about 0.46 ps), and the spur's paired-pulse term and the static phase error's mismatch
  term grow as well. None of these was run.
- The reset at the crossings (ff, 125 C, 1.71 V and ss, -40 C) was not measured for any variant.
