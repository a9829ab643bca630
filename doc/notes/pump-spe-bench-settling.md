# spe bench: offset steps must be small and settled

- Failed: the first spe bench stepped the divided edge by +-20 ps for two cycles each. pump_p then moved
  vp by about 4 mV a cycle, the matching amplifier (unity gain near 8 MHz) followed it with a lag, and
  pump_i's up/dn balance moved with it. The slope of charge against offset came out 0.038 fC/ps against
  the 0.025 fC/ps of a 25 uA pump, and the zero charge offset depended on the step history.
- Changed then: steps of -6, 0, +6 ps, three cycles each, after five settling cycles.
- Failed again, with the bias cell and the real PFD (tt, no mismatch, pumps settled): after the close
  vp moves about 15 mV to where R_P carries pump_p's net charge, and the replica node follows it over
  about 100 ns. With five settling cycles the steps read 27 uV/ps at the middle, five times I_I over
  the capacitance on vi, and a 10 ps step moved vp by 16 mV, still settling after six cycles.
- Changed: 13 cycles at zero offset and 11 at a 10 ps step, the last three of each measured (about
  70 CPU seconds a sample). All ten tt samples ran, 9.2-43.5 ps, but at ss three of ten fitted a
  slope that was not positive: after the step, vi's steps rang with a period near 200 ns and had not
  died in eleven cycles (ss, sample 1: the steps went +97, -38, then back to -3 uV a cycle).
- Fix: 22 cycles at zero offset and 22 at the 10 ps step, the last three of each measured. Against a
  run of 40 and 40 cycles (ss, sample 1: 10.5, 13.2, -1.2 ps at the low end, middle and high end) it
  reads 9.8, 12.2 and -1.2 ps; it costs about 110 CPU seconds a sample.
