# loop: the settling run ends 29 ps early at tt with the pumps' ports swapped

- Failed: after the merge of the gate-controlled varactors (x1-vco, 8d65be5) and the one
  PFD-to-pumps netlist (x7-wiring, d939a8d), the loop bench at tt (schematic, `signoff sim loop
  --corner tt`, 2026-12-21 22:07) reads settle_err_ps = 28.98 against 25. The error does not drift
  (mean of the last 20 cycles -28.77 ps, drift -0.25 ps), so the loop locks with the divided edge
  29 ps early. The same bench read 13.2 ps before the swap (CI run of 9aac24e). Every other row of
  the run is met.
- Cause: pump_i's own net charge per cycle at zero phase error changed sign with the swap. In
  lock the loop must cancel it with the PFD: 28.8 ps of extra dn at I_I 48.2 µA is 1.39 fC a cycle,
  which pump_i otherwise takes from vi. The ten-cycle runs show the same charge as the drift that
  their +20 and -20 ps runs share: vi moved -3.1 and -4.8 mV over ten cycles on 8.86 pF, a common
  -3.5 fC a cycle from the started state. Before the swap the same runs (a hand run of the loop
  bench's ten-cycle part on bf5d0eb's circuits with the new bench code, tt) moved vi +1.25 and
  +2.76 mV on 9.62 pF, a common +1.9 fC a cycle. The swap turns pump_i's switching and mismatch
  terms against the PFD's fixed timing terms (review X7), and the PFD's skew at the pump switches
  is now -5.2 ps (blocks bench, tt) against -6.3 before.
- The model misses this (its steady error is +6.4 ps): it takes pump_i from DC tables and carries
  no switching charge, and the agreement row (10.32 %) is still met because the step is 1 ns.
- Fix: open, in the pumps or the PFD, not in the bench. It belongs with the spe bench at every
  corner, which review X7 asks for before the pumps are drawn; the static phase error row
  (25 ps) will see the same term.
- Attempts after the swap (`spe-attempts.md`, 7 to 9, hand runs of the loop bench at tt, schematic):
  the PFD's output pair widened gave 17.46 ps, with a reset pulse 35 ps shorter that ran short at ff
  (`pfd-runt-ff.md`); the same with the reset resistor at L = 9, which keeps the pulse's length and
  is landed, gave 26.07 ps (mean -25.69), and at L = 8 26.82 ps. The error does not follow the pulse
  width alone. At ss and ff the landed PFD gives 19.93 and 10.73 ps (read from the settling runs'
  waves with the bench's own edge functions). The row at tt stays in `signoff/pending`
  (lock_settle_tt, lock_settle) with these figures; the spe bench without mismatch at the settling
  run's lock point, and the run's div and ref edges at the PFD's inputs, are the next things to read.
- Result: the hand runs above had the native varactors of the oscillator's first gate-controlled
  version. With the nfet_01v8 varactors that replaced them (`vco-native-varactor.md`) and the PFD of
  attempt 8, the CI run of 1f38cfc read 17.26 ps at tt, 24.06 ps at ss and 9.29 ps at ff (loop bench,
  schematic): the row is met at every corner, with 0.94 ps of margin at ss. Which of the two changes
  took the 9 ps at tt was not run apart.
