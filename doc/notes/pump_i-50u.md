# pump_i at 50 uA: the static phase error did not halve

## Failure

pump_i went from 5 to 10 source and sink units (I_I 50 uA) with the same switches, and C_I from 4 to
8 pF, so that a fC of switching charge would cost 20 ps instead of 40 (W2). The spe bench at ss
(10 samples, schematic, `signoff sim ... spe --corner ss -j 4 --out build/h_pump_i/spe_ss`) gave
6.2 to 26.3 ps, against 1.8 to 26.1 ps in the CI run of b45d205. Sample 2 read -26.3, -18.5 and
-19.3 ps at the window's low end, middle and high end. The same deck with the 25 uA cell and 4 pF
gave -23.5, -18.3 and -6.7 ps.

## Cause

Switching charge does not carry the worst samples. The carriers were found in the spe bench's own
deck of ss sample 2, cut to the low-end segment, by zeroing the mismatch of chosen devices. Each
transistor was moved to a copy of the kit's subcircuit whose mismatch term is multiplied by zero, so
the random draw is still taken and every other device keeps its own (the renamed copy with the term
kept gave -26.29 ps, as the bench). The table gives the low-end error with the mismatch zeroed on
each group.

| mismatch zeroed on | low end (ps) |
|---|---|
| none | -26.29 |
| every device | +3.01 |
| pump_i | -27.76 |
| pump_p | -13.98 |
| pump_p replica branch | -15.25 |
| pump_p replica sink MNR alone | -15.86 |
| pump_p replica source MPR alone | -24.60 |
| pump_p matching amplifier | -26.94 |
| PFD | -6.13 |
| bias | -25.97 |
| bench drivers | -26.52 |

With only the PFD's mismatch left the error was -16.18 ps, and split by stage the PFD's part was
about -1.0 ps from the input gates, -2.6 ps from the state latches and -14.6 ps from the output pair
(MBU*, MBD*). That part is a difference of timing between the up and dn outputs and does not scale
with I_I.

The replica's sink MNR (5 units, 12 um2 of gate) sets vbn and so the ratio of pump_i's sink to its
source. A 1 % change of pump_i's sink current (every mismatch zeroed) moved the error by 7.0, 3.3
and 5.8 ps at the low end, middle and high end. Only about 2 ps of each follows from the current
while both switches are on. The rest comes from the dummy node: between pulses the source and the
sink both run into vx, their difference goes into the followers, and their output conductance
(about 74 uS at 10 uA tails) moved vx - vi by 5.4 mV per %. Each pulse then carries the switch
nodes' capacitance (about 57 fF) times vx - vi into vi. Doubling the units doubled both the current
difference and the switch-node capacitance, so this term should have doubled in ps (it was not
measured on the 25 uA cell).

## Fix

- Followers: tails from 10 to 40 uA (MBT and MCT 8 units), input pairs W=20/L=2 (were 10), loads
  4 in parallel. CX keeps bt and ct still, so the larger gates return little charge to vi.
- pump_p's replica branch at pump_i's 10 units (MPR, MPRC, MNRC, MNR), so MNR has 24 um2 of gate.
  CR went from 0.2 to 0.4 pF and RZ from 30 to 15 kohm, because the replica's output resistance
  halved; the matching loop's gain and phase were not measured again.
- MPK parks vx while the pump is disabled (pump_i-park-vx.md).

The same 1 % step then moved the error by 3.3, 1.8 and 2.9 ps.

## Results

The following table gives the spe bench over 10 samples (schematic, `-j 4`, folders under
build/h_pump_i), with MPK of pump_i-park-vx.md in the fixed cell, against the CI run of b45d205
(25 uA cell).

| corner | CI run of b45d205 | 50 uA cell (attempt 4) | with the fix (attempt 5) | folder |
|---|---|---|---|---|
| tt | 7.5 to 19.7 ps | not run | 10.7 to 19.3 ps | spe_tt_a3 |
| ss | 1.8 to 26.1 ps | 6.2 to 26.3 ps | 7.9 to 21.2 ps | spe_ss_a3 |
| ff | 6.9 to 14.1 ps | not run | 7.8 to 12.5 ps | spe_ff_a3 |

Two ss samples stay over the plan's 20 ps (sample 2, -21.2 ps at the high end, and sample 6,
20.9 ps at the middle), inside the row's 25 ps. The PFD's output pair carries most of sample 2.
Without MPK the ss run gave 8.0 to 21.4 ps (spe_ss_a2).

The following table gives the blocks bench with the fixed cell (`signoff sim ... blocks`, one run
a corner, build/h_pump_i/blocks_{tt,ss,ff}_a3) against the CI run of b45d205. C_I is the filter's
with its ports.

| figure | CI run of b45d205, tt / ss / ff | attempt 5, tt / ss / ff |
|---|---|---|
| bandwidth (MHz) | 1.933 / 1.934 / 1.881 | 1.940 / 1.940 / 1.891 |
| phase margin (deg) | 65.1 / 64.6 / 63.8 | 63.65 / 63.57 / 61.87 |
| C_I (pF) | 5.31 / 5.92 / 4.76 | 9.34 / 10.51 / 8.32 |
| I_I (uA) | 24.1 / 19.8 / 29.3 | 48.16 / 39.58 / 58.55 |
| cold lock (us) | 9.31 / 9.03 / 9.03 | 9.29 / 9.03 / 9.03 |

I_I/C_I rose by 13.6 % at tt, so f_z moved up as planned.
The pump bench at tt gave a spur of -64.06 dBc, skew 1.74 ps, pump_p's net charge -6.08 fC a
cycle, pump_i's -0.54 fC, pump_i 0.22 mW and its up/dn match within 0.58 % over the flagged window
(build/h_pump_i/pump_tt_a3).

The loop bench (one run a corner, `-j 1`, three corners side by side, build/h_pump_i/loop_{tt,ss,ff}_a3)
gave a settle error of 12.95 / 4.49 / 2.93 ps, model agreement 7.50 / 4.59 / 5.86 % and power
19.16 mW at tt, against 13.1 / 7.0 / 2.4 ps, 8.0 / 4.5 / 5.7 % and 18.97 mW in the CI run of
b45d205. The project's start-frequency row (V4) missed at tt and ff: the ten-cycle runs started at
2.39462 / 2.39522 / 2.39505 GHz against 2.39637 / 2.39656 / 2.39764 GHz before and a limit of
2.3952 GHz.

## Open

The PFD's output pair is the next place to look. Its devices are near minimum size, and in sample 2
it alone moved the error by about 15 ps at the low end.
The ten-cycle runs now start 1.3 to 2.6 MHz lower than before, which misses the start-frequency
row at tt and ff by up to 0.6 MHz. The cause was not looked for.
