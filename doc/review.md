# Review table

Each finding of the design review of the first plan (R1–R13; the findings, failing cases and fixes
are in the project's shared plan, `design-review.md`) and each case of the second review of the plan
(S1–S3, issue 4), with the test or run that covers it in this repository, or the later part of the
work that will bring it. "Covered" below means the named run exists and is run by CI; its result is
in the sign-off report, not restated here.

| ID | finding (short) | test or run here | state |
|---|---|---|---|
| R1 | binary search can end one band short | cocotb bench around the model: band table shifted through one band step in 10 steps | later: the logic and its bench are not built (pending `logic`) |
| R2 | varactor C–V step outside the window | `vco` bench: K_I at five vi across the window in every band, `ki_spread_pct` (±25 % of the band's mean), at tt, ss, ff | run; K > 0 over the whole window in every band, but the spread is 41–49 % (CI run of 2026-12-20: 47.8 / 40.7 / 49.2 % at tt / ss / ff), over the ±25 % asked: still open (docs/notes/vco-ki-spread.md) |
| R3 | bandwidth row read as the closed-loop −3 dB | `model/cusp_model/loop.py`: unity-gain frequency, phase margin and closed-loop −3 dB; `tests/test_loop_model.py` checks it first on an analytic type-II loop | the relation and its test are here; the fitted-model rows (`blocks` bench) are later |
| R4 | integral pump mismatch at the window's ends | `spe` bench: worst of vi at the window's low end, middle and high end, over 10 mismatch samples, each corner | run by CI; open: the bench refused 12 of 30 runs (vi drifted off its held point), measured runs 3.5–18.3 ps (signoff/pending, docs/notes/spe-vi-drift.md) |
| R5 | lock claimed while slipping | retime's `lkw` (div_out sampled about 1 ns after ref's edge) is built; the cocotb cases (0.1 % off, 2 ns step) are later | later: logic |
| R6 | MIM spread ±11.5 % | `vco` bench per band at tt, ss, ff (rows osc_low, osc_high, band_overlap); the crossings once, outside CI | covered by the vco bench |
| R7 | cold lock too slow with 256-cycle windows | cocotb cold lock at tt, ss, ff | later: logic and model |
| R8 | net-charge spur term | `pump` bench: spur from the ripple on vp and vi with K from the oscillator simulated in the same run; pump_i is a scaled replica of pump_p on the same matching amplifier; the model's spectrum check is later | circuit and bench here; model check later |
| R9 | modulus-control loop too slow at ss | `divider` bench: 2.1 to 2.8 GHz (and 3.0, 3.2), 24 cycles in every divided period, the mc loop delay, at tt, ss, ff (project rows divider_count, divider_mc_loop); the crossings ss −40 °C and ff 125 °C at 1.71 V were run once outside CI | covered by the divider bench |
| R10 | calibration that misses by under a step | cocotb: target 0.85 step beyond band 7 | later: logic |
| R11 | count path too narrow | cocotb: stuck low, stuck high, 2.60 GHz | later: logic |
| R12 | ref and div_out timed as related clocks | the flow's report between the two clocks | later: logic flow |
| R13 | ten-cycle run starts anywhere | `loop` bench: tank by `.ic`, the PFD idle, prescaler reset released at a known time, ref's first edge from the measured reset-to-edge delay ± 20 ps; prints `tr_first_err_ps` (20 ± 2 ps) and counts 24 cycles from the first divided edge (`tr_count_err`) | covered by the loop bench |
| S1 | cal_fail threshold (half-range less 2 counts) rejects good parts | rule written into the logic's description (docs/logic.md): cal_fail only when the kept band's miss exceeds its measured half-range; the lock time-out stays the second check; cocotb case later | later: logic (pending `logic-calfail-threshold`) |
| S2 | lock stays flagged with vi at its rail | rule written into docs/logic.md: a window flag from two comparators on vi, required for lock, its loss a loss of lock | later: comparators and logic (pending `vi-window-flag`) |
| S3 | ten-cycle correction passes with a dead or inverted loop | `loop` bench runs +20 ps and −20 ps from identical initial conditions and takes the correction from half their difference; `tests/test_loop_bench.py` shows a dead loop with drift reading 0 % and an inverted one reading negative | fixed here |

## Second review of the plan (issue 4): the cases, in short

- S1. Over a 128-cycle window one band step is about 3 counts, so the nearest band's centre can sit
  1.5 counts from the target. At ss (window 0.81 V, K_I 125 MHz/V) the measured half-range is about
  2.7 counts; taking 2 counts off leaves 0.7, so every band that misses by one count fails calibration
  although it needs only a fraction of its range. The case holds for the plan (arithmetic read from the
  plan's numbers; nothing simulated).
- S2. A band short by about 12 MHz with vi at its rail is made up by the proportional path with a
  standing phase error of about 0.4 ns: the count is exact and lkw still reads 1, so lock stays flagged
  while the phase error is 16 times the limit and the spur rises. The case holds for the plan.
- S3. One +20 ps run cannot tell a correcting loop from a drift of 0.2 ps a cycle (0.4 mV on vi), nor an
  inverted loop from a drift of 2.6 ps a cycle. The case holds for the plan's single run; the bench now
  runs both signs.
