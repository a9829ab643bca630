# Static phase error: the recorded attempts

The row is at most 25 ps at every corner over 10 fixed-seed mismatch samples, with no trim.

| attempt | what changed | result |
|---|---|---|
| 1 | first loop: spe bench with vi preset and held, three offsets stepped | 12 of 30 samples refused (vi drifted, doc/notes/spe-vi-drift.md); measured samples 3.5 to 18.3 ps |
| 2 | PFD cleared by clr, pumps enabled with the bias 2 us before the close, 44 cycles a window point, vp and vi loaded by the oscillator's ports measured by .ac | all 30 samples measured; 6 over 25 ps: 28.9 and 36.9 ps at tt, 25.1, 32.7 and 32.1 ps at ss, 33.8 ps at ff (spe bench, `signoff sim`, 10 samples a corner) |
| 3 | PFD output stage rebuilt so that each complement crosses its true output within 4 ps at every pulse width (pfd-output-pair.md); pump_p's matching loop compensated, settling within 71 ns, and its dummy node held by 3.6 pF (pump_p-matching-ring.md); pump_i's dummy node held by 3.6 pF (pump_i-dummy-follower.md) | ss: 1 of 10 samples over 25 ps (26.1 ps; the others 1.8 to 23.5 ps; spe bench, `signoff sim`, 13-cycle segments). Before pump_p's dummy capacitor: tt 5.6 to 18.2 ps, ff 4.2 to 17.3 ps, ss 4.9 to 33.4 ps |
| 4 | pump_i at 50 uA (10 units, switches unchanged), C_I 8 pF (W2) | ss: 1 of 10 samples over 25 ps (26.3 ps, sample 2; the others 6.2 to 19.6 ps; spe bench, `signoff sim`, build/h_pump_i/spe_ss) |
| 5 | pump_i's followers at 40 uA tails with W=20 pairs, pump_p's replica at pump_i's 10 units, vx parked while disabled (pump_i-50u.md, pump_i-park-vx.md) | ss: 7.9 to 21.2 ps, 2 of 10 samples over 20 ps (sample 2, 21.2 ps; sample 6, 20.9 ps); tt 10.7 to 19.3 ps; ff 7.8 to 12.5 ps (spe bench, `signoff sim`, build/h_pump_i/spe_{ss,tt,ff}_a3) |

Analysis after attempt 2: with div 10 ps late, the PFD's dnb turns on 18 ps after upb and stays on
26 ps less than up, so pump_p's net charge moves about 18 fC a cycle, six times the 3 fC that
300 uA over 10 ps gives. vp moves about 16 mV, and through the matching amplifier that pump_p and
pump_i share, pump_i's up/down balance moves with it. The spread of the measured slope (9 to 34 uV a
ps) comes from this coupling, and the worst samples are those whose pump_i mismatch adds to it.
The next attempt is in the PFD's complement stages (the true and complement outputs must cross
together at small offsets) and is made with the drawn PFD, whose skew row is judged extracted.

Analysis after attempt 3: at the window's middle the samples now scatter on both sides of zero
(-6.4 to 17.3 ps at tt, where the CI run of attempt 2 gave 6.6 to 36.9 ps, all positive), so most
of the systematic part is gone and what is left is mostly mismatch. At ss the
measured slope is 4.6 to 5.8 uV a ps against 7.5 to 12 at tt, so a given mismatch charge reads as
about twice the phase error. Before pump_p's dummy capacitor the two samples over the row lay on
one side of zero across the whole window (sample 2: -33.4, -20.0, -26.0 ps at the low end, middle
and high end), and with it the one sample over the row reads 6.5, 11.7 and 26.1 ps, so the
remaining error moves with vi and points to pump_i's mismatch more than to the PFD's delays.
Which devices carry it was not found. The row is judged again on the drawn PFD and pumps.

Analysis after attempt 5: the worst samples are not carried by pump_i's switching charge. In ss
sample 2 (hand-run, mismatch zeroed by device group, pump_i-50u.md) the PFD's output pair alone moves
the error by about -15 ps at the window's low end, and pump_p's replica sink MNR by about -10 ps
through pump_i's up/dn balance. pump_i turned a 1 % up/dn mismatch into 7.0, 3.3 and 5.8 ps at the
low end, middle and high end, mostly through its dummy followers' output conductance; attempt 5
brought that to 3.3, 1.8 and 2.9 ps. The PFD's part is a timing difference and does not depend on
the pumps.
