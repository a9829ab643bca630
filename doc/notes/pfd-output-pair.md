# pfd: the output pair, tried stages that failed

The output pair now passes the state pair (ui, uib) through buffers, the pulse trimmer, a NAND and
a NOR, and two cross-coupled inverter stages onto up and upb (pump-pfd-complement.md gives the
figures). The runs below are hand-run decks with pump_p and pump_i as the load (no mismatch, tt
unless a corner is named).

- Failed: a DCVSL AND as the first stage (pull-downs ui and bu_t1 in series, uib or bu_c1 in
  parallel, cross-coupled pfets only), with or without wider trees, swallowed every output pulse.
  Why: the rising node waits for the other to fall and then rises through a 1.0 to 1.26 um pfet in
  about 70 ps, and the reset arrives before it is done.
  Changed: static NAND and NOR with their own pull-ups, aligned afterwards by the cross-coupled
  stages.
- Failed: wider trimmer inverters (0.84/1.68) and a 4 um NOR pfet stack, all driven straight from
  ui and uib, lengthened the pulse from 158 to 195 ps.
  Why: ui and uib are driven weakly by the state latch, and uib starts the reset NOR, so any gate
  hung on them slows the reset loop.
  Changed: one buffer inverter on each of ui and uib, and the trimmer and gates hang on the buffers.
- Failed: buffers without a cross pair left upb 12 to 31 ps ahead of up at both edges.
  Why: uib leads ui by 21 ps when the state is set and by 13 ps at reset (uib rises from rstb,
  ui falls from rst one inverter later).
  Changed: a cross pair on the buffers, and bu_i (from uib) made the light one of the pair.
- Failed: cross pairs at 2/3 of their forward inverters, or a NOR with 0.42 to 0.5 um pull-downs,
  brought back the pulse-width dependence (2.3 to 6.3 ps at 30 ps of offset).
  Why: a slow or latching node has not settled when the next edge comes, so its delay follows the
  pulse width.
- Failed: output pulses shorter than about 125 ps at tt or 90 ps at ff made upb's low time follow
  the offset by 3 to 5 ps at 30 ps of offset.
  Changed: trimmer first stages 0.63/1.26 instead of 0.42/0.84, which gives 142 ps at tt and 100 ps
  at ff.
- Failed: near-minimum devices ahead of the drivers (0.42 to 1.5 um nfets at L = 0.15) left the
  worst ss mismatch samples of the spe bench at 22.9 and 24.4 ps (samples 2 and 9 in the CI run of
  be9b21e), over the 20 ps that the review asks.
  Why: threshold mismatch scales with 1/sqrt(WL), and the state-pair buffers (bu_i, bu_ib and their
  cross pair) have 0.06 to 0.4 um2 of gate. Their offsets move up against dn by a few ps, and
  pump_p's net charge moves vp and, through the matching amplifier, pump_i's balance.
  Tried: every stage ahead of the drivers at three times its width, the drivers and their cross
  pair unchanged, so each stage keeps its fan-out and its delay, and ui and uib carry three times
  the buffers' gate. Not landed: the committed pfd keeps the widths of be9b21e, because these were
  run at ss only.
  Result: at ss the worst sample fell from 24.4 to 21.3 ps, still over 20 ps, because samples 3,
  7 and 8 rose by 4 to 7 ps in the middle of the window (spe-attempts.md, attempt 6). A hand run of the pump
  bench's lock deck at ss gave 3.06 ps of skew against 2.88 ps. The tt and ff corners and the pump
  bench itself were not run with these widths.
