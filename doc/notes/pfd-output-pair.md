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
