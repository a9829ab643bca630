# Loop polarity: one sign for the model and the benches

## 1. The polarity

The varactors are controlled from their gates (review X1), so the oscillator's frequency falls with
both vp and vi, and the band code still raises it. The PFD's up (divided edge late) must then lower
vp and vi: it drives each pump's dn switches, and the PFD's dn drives the pumps' up switches. The
circuit makes this swap once, in `spice/pfd_pumps.spice`. The model makes it once, in
`pump_currents` of `model/cusp_model/edges.py`, and carries no other sign.

| quantity | sign in the parameter file | how it is read |
|---|---|---|
| f(vi) row of a band | falling (checked strictly monotonic, one direction over every band) | `vi_for` inverts either direction |
| K_P | negative, the sign of the rows' slope | magnitude in the small-signal loop |
| K_I (`k_i`) | negative | magnitude in the small-signal loop |
| band ends | by frequency | `band_range_hz` gives (lowest, highest), `vi_lowest` the slow end |

The parser still reads a file whose rows rise with a positive K_P, since the benches must measure a
circuit of the wrong polarity and fail on it rather than refuse to start. Such a loop runs away in
the edge-by-edge model, and `from_params` refuses it with a LoopError. The small-signal loop works
in magnitudes, so bandwidth and phase margin keep their values for the same |K|.

`tests/cases/model_tt.json` is typed, not generated. Each band's row was mirrored about vi = 0.9 V,
the middle of its grid and of the window (the row reversed), and K_P negated, so the ends and the
K_I shape are those of the first loop.

## 2. Readings changed

| bench | reading | now |
|---|---|---|
| blocks | bands that reach 2.4 GHz (`near_bands`) | by frequency, either end of vi |
| blocks | band end figures `f_bK_lo_ghz`, `f_bK_hi_ghz` | lowest and highest frequency |
| blocks | a band's measured row (`fill_row`) | strictly monotonic, either direction |
| loop | `vi_for`, `start_vi` | rising or falling row, the secant on the signed slope |
| loop | tank snapshot | the AC-coupled nets (a MIM capacitor to lp or ln and a resistor to vsb, read from the vco netlist: sip, sin, spp, spn) are moved to vsb, not the varactor gates |
| loop | ten-cycle runs | `tr_qi_fc`, pump_i's charge on vi, positive when it corrects the step (row loop_integral_charge, at least 1 fC) |
| holdover | `drift_ppm` | takes K_I of either sign, gives the drift as a magnitude; the three K_I must share one sign |

`tr_qi_fc` is half the difference of the +20 and -20 ps runs of vi's change between quiet points
(half a period before the first compared reference edge and half a period after the tenth, each the
mean over four oscillator cycles), times the capacitance on vi at the start vi: C_I with both pumps
and the wire, and the oscillator's vi port interpolated between its three measured points. The
+20 ps run has the divided edge early, so the integral path must lower f: the charge that corrects
it has the sign opposite to K_I's. The tt model gives 5.7 fC for the same steps.

## 3. Figures

Schematic, estimated wire loads, `signoff sim signoff/cusp_fabric.toml BENCH --corner C` on the
merge of x1-vco (8d65be5) and x7-wiring (d939a8d) into this branch, 2026-12-21. Model rows are the
model fitted at the corner by the blocks bench.

| bench, corner | figure | value | source |
|---|---|---|---|
| blocks, tt | loop bandwidth, worst of three vi | 1.919 MHz | model |
| blocks, tt | phase margin, least of three vi | 65.45° | model |
| blocks, tt | cold lock | 9.13 µs | model with the RTL |
| blocks, tt | K_P in band 4 (picked), band 5 | -97.45, -102.7 MHz/V | schematic |
| loop, tt | settling run, largest error of the last 20 cycles | 28.98 ps (limit 25, missed) | schematic |
| loop, tt | ten-cycle runs: count error, correction | 0, 94.88 % | schematic |
| loop, tt | pump_i's charge, `tr_qi_fc` | +7.407 fC | schematic |
| loop, tt | model against the settling run | 10.32 % | model against schematic |
| loop, tt | power | 19.26 mW | schematic |
| loop, ss | settle error, count, correction | 18.25 ps, 0, 77.63 % | schematic |
| loop, ss | `tr_qi_fc`, agreement, power | +6.331 fC, 4.70 %, 18.78 mW | schematic, model |
| loop, ff | settle error, count, correction | 9.20 ps, 0, 101.5 % | schematic |
| loop, ff | `tr_qi_fc`, agreement, power | +9.499 fC, 2.19 %, 20.74 mW | schematic, model |
| holdover, tt | drift over 10 µs | 0.18 ppm (K_I -104, -145, -56 MHz/V) | schematic |
| holdover, ss | drift over 10 µs | 1.13 ppm (K_I -112, -144, -64 MHz/V; 656 ppm before X1) | schematic |

The blocks bench on the circuits before the merge (rising oscillator, pumps not swapped) fails as it
must: the cold start ends in cal_fail at 11.56 µs and `from_params` refuses band 3 (K_P +98.4,
K_I +123.4 MHz/V). A hand run of the loop bench's ten-cycle part on those circuits, whose
transistor loop is still consistent, gave `tr_qi_fc` = +7.24 fC. The settling run's miss at tt is
in `loop-settle-static-error.md`.

A copy of the merged tree with pump_i alone taking the PFD's up on its up ports again (one line
of `spice/pfd_pumps.spice`, the slip of review X6) was run at tt. The loop bench stopped in the
settling run, whose divided edge lost its reference partner at 1.4 µs, since the settling deck now
takes its wiring from the same netlist. The bench's ten-cycle part alone (`loop.py --runs ten` on
the copy) still counted 24 and removed 74.78 % of the step, which meets both of its rows, but
printed `tr_qi_fc` = -9.67 fC (vi -1.19 and +1.00 mV on 8.86 pF), which fails loop_integral_charge.

## 4. Model-row fault

`tests/faults/pump_p_fixed_units.patch` types pump_p's fixed source and sink mirrors with 60 units
instead of 30. On a patched copy at tt the blocks bench read I_P 421.8 µA at code 5 (289 unpatched)
and a bandwidth of 2.758 MHz against the row's 2.5, with the phase margin (65.41°) and cold lock
(9.03 µs) still met. The trim codes still raise the current, so the bench measures the fault
instead of stopping on it.
