# Static phase error: the recorded attempts

The row is at most 25 ps at every corner over 10 fixed-seed mismatch samples, with no trim.

| attempt | what changed | result |
|---|---|---|
| 1 | first loop: spe bench with vi preset and held, three offsets stepped | 12 of 30 samples refused (vi drifted, doc/notes/spe-vi-drift.md); measured samples 3.5 to 18.3 ps |
| 2 | PFD cleared by clr, pumps enabled with the bias 2 us before the close, 44 cycles a window point, vp and vi loaded by the oscillator's ports measured by .ac | all 30 samples measured; 6 over 25 ps: 28.9 and 36.9 ps at tt, 25.1, 32.7 and 32.1 ps at ss, 33.8 ps at ff (spe bench, `signoff sim`, 10 samples a corner) |
| 3 | PFD output stage rebuilt so that each complement crosses its true output within 4 ps at every pulse width (pfd-output-pair.md); pump_p's matching loop compensated, settling within 71 ns, and its dummy node held by 3.6 pF (pump_p-matching-ring.md); pump_i's dummy node held by 3.6 pF (pump_i-dummy-follower.md) | ss: 1 of 10 samples over 25 ps (26.1 ps; the others 1.8 to 23.5 ps; spe bench, `signoff sim`, 13-cycle segments). Before pump_p's dummy capacitor: tt 5.6 to 18.2 ps, ff 4.2 to 17.3 ps, ss 4.9 to 33.4 ps |
| 4 | pump_i at 50 uA (10 units, switches unchanged), C_I 8 pF (W2) | ss: 1 of 10 samples over 25 ps (26.3 ps, sample 2; the others 6.2 to 19.6 ps; spe bench, `signoff sim`, build/h_pump_i/spe_ss) |
| 5 | pump_i's followers at 40 uA tails with W=20 pairs, pump_p's replica at pump_i's 10 units, vx parked while disabled (pump_i-50u.md, pump_i-park-vx.md) | ss: 7.9 to 21.2 ps, 2 of 10 samples over 20 ps (sample 2, 21.2 ps; sample 6, 20.9 ps); tt 10.7 to 19.3 ps; ff 7.8 to 12.5 ps (spe bench, `signoff sim`, build/h_pump_i/spe_{ss,tt,ff}_a3) |
| 6 | PFD output pair: every stage ahead of the drivers at three times its width, the drivers and their cross pair unchanged (pfd-output-pair.md); not landed, the pfd keeps the widths of be9b21e | ss: 6.7 to 21.3 ps, 1 of 10 samples over 20 ps (sample 7, 21.3 ps at the middle; CI run of be9b21e 5.4 to 24.4 ps). Samples 1, 2 and 4 to 9 from the spe bench (`signoff sim`, build/h_spe6/spe_ss_a6); sample 3 was ended by a SIGTERM from outside the bench (exit -15, no output) and was run by hand from its deck (build/h_spe6/s3_hand, 14.9 ps); tt, ff and the pump bench not run, so the widths were not landed |
| 7 | after the polarity swap (spe-swap-ss.md): attempt 6 landed, every stage of the PFD's output pair ahead of the drivers (state-pair buffers and their cross pair, trimmer, NAND and NOR, the stage before the drivers and its cross pair) at three times its width, the drivers and their cross pair unchanged; dummies in pfd_pumps.spice unchanged | ss 6.7 to 17.9 ps (sample 2), tt 6.5 to 17.5 ps (sample 2), ff 1.1 to 9.8 ps (sample 2), every sample at most 20 ps (spe bench, `signoff sim`, build/a7/spe_{ss,tt,ff}); loop at tt settle_err_ps 17.46 (build/a7/loop_tt); pump bench skew 0.47 and 1.88 ps, spur -72.1 and -68.2 dBc at tt and ss (build/a7/pump_{tt,ss}). Not landed: the reset pulse fell to 103.4 ps at tt and 173.8 at ss, and at ff (-40 C, 1.89 V) up peaked at 1.43 V, a runt (pfd-runt-ff.md) |
| 8 | attempt 7 with the reset delay's resistor RD at L = 9 instead of 3, so the output pulse keeps its length (143.8, 211.9 and 105.2 ps at tt, ss and ff; pfd-runt-ff.md) | ss 6.4 to 20.5 ps (sample 3, 20.5 ps in the middle; sample 10 19.4 ps), tt 9.6 to 17.1 ps (sample 3), ff 7.5 to 14.7 ps (sample 3): the row met at every corner, W2's 20 ps missed by one ss sample (spe bench, `signoff sim`, build/a8/spe_{ss,tt,ff}). Loop at tt: settle_err_ps 26.07, mean -25.69 ps, over the row's 25 (build/a8/loop_tt; its ten-cycle runs were stopped, not failed, to free the machine). At ss and ff the settling run gave 19.93 ps (mean -18.56 ps) and 10.73 ps (mean -10.70 ps) (build/a8/loop_{ss,ff}, each read from its settle.dat by hand with the loop bench's own edge functions, which give 26.07 ps on the tt run; the bench's ten-cycle runs were stopped for time). Pump bench: skew 0.51, 1.89 and 0.10 ps, spur -64.3, -66.9 and -63.0 dBc, pump_p -6.74, -4.07 and -4.57 fC a cycle at tt, ss and ff (build/a8/pump_{tt,ss,ff}) |
| 9 | attempt 8 with RD at L = 8 (pulse 138.2 ps at tt from the loop bench's own PFD run, 205.6 at ss, 100.2 at ff), to bring the loop's settling error under 25 ps with a shorter pulse; not landed, RD stays at L = 9 | loop at tt: settle_err_ps 26.82, mean -25.18 ps (build/a9/loop_tt, its ten-cycle runs stopped to free the machine), no better than L = 9; spe at ss 6.4 to 20.3 ps (sample 3, build/a9/spe_ss), against 20.5 with L = 9. The loop's error did not follow the pulse, and L = 8 leaves ff at the plan's 100 ps |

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

Analysis after attempt 6: the CI run's own ss decks of samples 2 and 9 were run by hand
(`ngspice -b`, folders build/h_spe6/s2_*, s9_*, nom_v1) with the PFD's output pair widened. The
table gives the error at the window's low end, middle and high end.

| output pair | sample 2 (ps) | sample 9 (ps) |
|---|---|---|
| as in be9b21e (CI run) | -10.8, -15.2, -22.9 | 24.4, 18.9, 5.1 |
| twice the width ahead of the drivers | -1.7, -2.2, -9.3 | 20.1, 18.8, 0.8 |
| the same, state-pair buffers left as they were | -10.7, -20.1, -17.1 | 19.6, 7.7, 6.6 |
| three times the width ahead of the drivers | -1.3, -0.2, -7.2 (bench) | 18.1, 16.9, -0.6 |

Sample 2's error is carried mostly by the state-pair buffers (bu_i, bu_ib and their cross
pair), which had 0.06 to 0.4 um2 of gate. Sample 9's shrinks as 1/sqrt(WL) would predict, but only
by about 6 ps, because part of it is not mismatch: the same deck with the mismatch switched off and
the pair at twice its width gave 6.4, 7.2 and -1.0 ps. The positive error at the low end and middle
that most samples share at every corner (CI run means of about 10, 10 and 7 ps at ss, tt and ff in
the middle) is this systematic part. The wider pair lowered samples 1, 2, 5, 6 and 9 but raised
samples 3, 7 and 8 by 7.0, 4.0 and 7.4 ps in the middle (to 14.9, 21.3 and 12.8 ps), so the wider
stages, and the three times heavier load on ui and uib, most likely moved the systematic part up.
The systematic error of the widened pair was measured at twice the width only. The next attempt
starts from it: the PFD's up/dn timing without mismatch at each window point, then the widths.
The pump bench's lock deck of the CI run at ss, run by hand with the widened pair (build/h_spe6/pl_x3),
gave a skew of 3.06 ps (CI run 2.88), pump_p's net charge -3.59 fC a cycle (-2.99) and a spur of
-69.45 dBc (-71.04) with the CI run's K_P and K_I. up's pulse fell from 207 to 175 ps and its
10 to 90 % rise from 88 to 79 ps.

The review's aim (W2) of every sample at most 20 ps is still missed at ss after attempts 4, 5 and 6,
the three made since the review, and stands in signoff/pending (spe-samples-20ps). The row itself,
25 ps, is met at every corner.

Analysis after attempts 7 and 8 (after the polarity swap): the widened output pair takes out most
of the mismatch that the swap had turned against the systematic part. The worst sample at ss fell
from 30.5 to 17.9 ps and at ff from 23.5 to 9.8 ps (attempt 7). The state-pair buffers load ui and
uib three times as much, and the output pulse lost about 35 ps at every corner, down to a runt at
ff, so attempt 8 lengthens the reset delay's RC part to give the pulse back. The mismatch charge
grows with the pulse, and the longer pulse lowers the measured slope at ss (5.0 to 5.7 uV a ps
against 6.3 to 8.1), so the worst ss sample rose again to 20.5 ps and the worst ff sample from
9.8 to 14.7 ps. The table gives the mean and spread of the ten samples at each window point for
attempt 8.

| corner | low end (ps) | middle (ps) | high end (ps) |
|---|---|---|---|
| ss | -6.7, sigma 5.9 | -12.2, sigma 5.4 | 1.7, sigma 9.2 |
| tt | -8.8, sigma 3.7 | -9.9, sigma 3.8 | 9.3, sigma 5.3 |

The means move about 19 ps from the middle to the high end at tt, the systematic error across vi
that spe-swap-ss.md puts in pump_i. It rises with vi, which is the opposite of what the pumps' output conductance gives
(at a higher vi the source has less headroom and the sink more, so the net DC current would fall),
so it points to the switches' channel charge: the pfet switches' charge grows with vi and the nfet
switches' falls, and both move the net charge the way the error moves. This was
not run with mismatch switched off by device group, so which devices carry it is not measured.
The settling run at tt reads 26.07 ps (L = 9) and 26.82 ps (L = 8) against 17.46 ps with the runt-prone
pulse of attempt 7 and 28.98 ps before these attempts, a steady error with the divided edge early,
larger than the spe bench's mean in the middle of the window (-9.9 ps). The next attempt is pump_i's
switches, measured with mismatch off, and the reset timed from a bias current (review V6).
