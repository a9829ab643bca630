# Static phase error against ref's edge: a kit buffer on ref, an input buffer in the PFD

- Failed (issue 34): the spe bench drove ref from its own inverter, written without drain areas,
  whose edge reached the PFD's pin in about 125 ps at ff; the pin table named no edge for ref. The
  PFD took ref straight onto its DCVSL pull-down (MRNZB, 3 µm), which trips well before ref reaches
  mid-supply, so a faster ref looked earlier to the PFD and the zero of pump_i's charge moved with
  ref's 20 to 80 % time.
- Shown (scratch decks, build/runs/i34/proto34.py: the bench's point run on one nominal sample
  folder, extracted PFD and pumps, ff, vi 0.916 V, oscillator levels 1.48 / 0.53 V):

  | ref driver | 20 to 80 % at the pin (ps) | zero (ps) |
  |---|---|---|
  | bench inverter | 130.6 | -6.01 |
  | kit sky130_fd_sc_hd__buf_4 (kit netlist) | 88.1 | -25.33 |
  | the same with 20 fF more on ref | 140.4 | -3.37 |

  About 0.4 ps of zero for each ps of edge at ff. The bench itself with ref from the kit's
  sky130_fd_sc_hd__clkbuf_16, extracted with its junctions and loaded to 60 ps at the pin, read the
  nominal ff corner at 25.43 ps (the window's middle, -25.43 ps; build/runs/i34/b1_ff), so the row
  fails there with no mismatch at all.
- The spe_ends bench on the PFD as drawn before the fix (scratch oldends.py on b1_ff's cells, no
  mismatch, ff, ref at 150 / 250 ps): band 2 13.53 / 27.21, band 1 -0.31 / 15.94, band 3 3.27 /
  18.43 ps, so the row fails at ff at the range's slow end, about 0.15 ps a ps of edge.
- Band: at ff the bench's band search picks band 2 (2.405 GHz at vpre 0.948 V), with band 1 at
  2.364 and band 3 at 2.450 GHz; the issue's whole loop kept band 3. The calibration keeps the band
  whose count lies nearest 128, one count being 18.75 MHz, so a neighbour can win by a count. The
  bench now reads the lock vi of the calibration's band and of each neighbour that reaches 2.4 GHz
  inside the flagged window (ff: bands 1, 2 and 3 at 0.672, 0.988 and 1.332 V).
- Attempts on the PFD's input (scratch deck build/runs/i34/pfdedge.py: the extracted PFD alone,
  ref from buf_4 with 0 to 40 fF, up's rise after ref's mid-supply crossing; sensitivity in ps of
  delay for each ps of ref's 20 to 80 % time):

  | input | ff | ss |
  |---|---|---|
  | as drawn, ref onto MRNZB and xr_ab | 0.24 | 0.36 |
  | a second inverter 1.26 / 2.52 before rn's pull-down only | 0.29 | – |
  | two-inverter buffer, 0.42 / 0.84 then 1.26 / 2.52 | 0.29 | – |
  | two-inverter buffer, 2.52 / 5.04 then 0.84 / 1.68 | 0.06 | 0.17 |
  | the same, drawn (extracted) | – | 0.20 |
  | 5.04 / 5.04 then 0.84 / 0.84 | -0.04 | 0.09 |
  | 5.04 / 5.04 then 0.84 / 1.68, drawn (extracted; tt 0.08) | -0.01 | 0.13 |

  A small first inverter on ref only moves the slope dependence: its own delay grows with a slow
  input. A wide first stage into one light gate follows ref's mid-supply crossing; at ss (125 °C)
  its gain is low and some dependence stays. An nfet as wide as the pfet lowers the trip point,
  which the light load's lag on a rising edge brings back towards mid-supply.
- Fix: ref and div each pass a two-inverter buffer in the PFD, 5.04 / 5.04 µm (MRAN/MRAP,
  MDAN/MDAP) into 0.84 / 1.68 µm (MRBN/MRBP, MDBN/MDBP), before the DCVSL input gates; divb's dummy
  is a copy of the first inverter, and the 3 µm dummy gate went. Drawn as two more columns a half in
  the latch strip (layout/pfd.tcl); DRC clean, matched, the cell's outline unchanged.
- Result, the bench's sample run with no mismatch and ref at one edge (scratch atedge.py, PFD from
  the drawn buffer, ps):

  | corner, ref at the pin | lo | mid | hi | lock | lock_dn | lock_up |
  |---|---|---|---|---|---|---|
  | tt, 60 ps | -13.33 | 0.03 | -12.29 | -1.59 | -13.68 | -8.58 |
  | tt, 200 ps | -3.56 | 7.32 | -2.72 | 6.32 | -3.71 | 1.92 |
  | ss, 60 ps | -18.38 | -14.43 | -18.87 | -24.21 | – | -13.35 |
  | ss, 200 ps | -1.65 | 5.52 | -1.88 | -5.91 | – | 4.71 |
  | ff, 60 ps | -1.92 | -0.43 | -5.88 | 8.72 | -5.82 | -2.11 |
  | ff, 200 ps | -4.28 | -3.73 | -8.31 | 5.95 | -8.03 | -4.82 |

  About 0.07 / 0.13 / -0.02 ps a ps at tt / ss / ff. The zero still depends on how ref's edge
  compares with div's from retime (115 to 150 ps at the pin), so a fast ref leaves every zero
  negative at ss. The pin table gives the rows for 150 to 250 ps from 20 to 80 % at the pin; the
  spe bench's samples take ref at 150 ps, and the spe_ends bench reads the nominal lock points at
  150 and 250 ps.
- Not done: making div's edge at the PFD's pins as fast as a fast ref (retime's output pair), which
  would centre the zeros for a faster ref; a third buffer stage for ss.
- The spe_ends bench on the drawn buffer (hand runs, `signoff sim signoff/cusp_fabric.toml spe_ends
  --corner C`, no mismatch), ref at 150 / 250 ps at the pin, ps:

  | corner | lock | lock_dn | lock_up | worst |
  |---|---|---|---|---|
  | tt (bands 3, 2, 4) | 4.98 / 7.27 | -6.10 / -2.06 | -0.90 / 3.74 | 7.27 |
  | ss (bands 4, 5; band 3 outside the window) | -13.66 / -0.29 | – | -0.96 / 9.50 | 13.66 |
  | ff (bands 2, 1, 3) | 7.79 / 3.31 | -6.42 / -10.66 | -3.12 / -7.55 | 10.66 |
- Failed on the way (CI runs of 235129b and 816bbfa): the chain deck's operating point. From vp = 0
  V ngspice's first Newton step overflowed the body expression of pump_p's res_xhigh_po between vr
  and vrz ("out of range for ^"), which the bench counts as a failed run though gmin stepping then
  found the point: 6 of 10 tt samples at the window's low end, then, with vp started at vdd/2, ff
  samples 5 and 6 at band 1's lock point. Fix: .nodeset of vp, vr and vrz at vdd/2; the failing
  decks reach the same operating point to the last digit, and ff samples 5 and 6, rerun by hand in
  copies of their folders on 7207250, read 15.4 and 6.636 ps.
- CI run of 816bbfa: spe 4.493 to 14.09 / 4.761 to 17.75 / 3.933 to 15.4 ps (ff with the two
  reruns), spe_ends 7.307 / 14.17 / 10.39 ps; bandwidth 3.446 / 3.885 / 4.602 MHz and phase margin
  58.01 / 51.45 / 54.1 degrees, both better than before (lower lock-point gains); the model against
  the 40 ps step from lock 20.2 % at ss (19.12 before), over its 20 % and pending.
