# loop: the ten-cycle run started off 2.4 GHz and drifted

- Seen: at tt the ten-cycle pre-run ran at 2.341 GHz over its first 25 ns with vi where the
  oscillator fit gave 2.4 GHz. A second pre-run at a vi corrected by the fitted K_I ran at 2.392 GHz
  (vi 1.295 V, near the window's top), and the runs drifted on through their ten cycles.
- Cause: the tank was started by `.ic` at lp = ln = vdd/2, while its common mode runs near 1.19 V at
  tt. The jump of the common mode after t = 0 lifted the AC-coupled varactor gates (1.58 to 1.71 V
  in the fit run, against 1.54 to 1.56 V for vgb), and their bias resistors drain that over tens of
  nanoseconds, so the frequency moved all run.
- Fix: the bench settles the oscillator alone at the start vi in two short passes (6 ns from a
  kicked tank, then 18 ns from the first pass's state) and starts the PLL from the second pass's
  state at a coil current peak, with each varactor gate moved so that its mean equals vgb at rest
  (the gates carry no DC current but their resistors'). The pre-runs are gone. At tt the start then
  holds 2.3940 GHz from 2 ns to the first divided edge (2.39394 over 2-8 ns, 2.39388 over 14-21 ns).
- Left: with a three-point oscillator fit that start was 0.25 % low. The vco bench's count at the
  same vi gave 2.3970 GHz, so half of it was the fit's linear interpolation over 0.42 V. With the
  blocks bench's five-point table the start is 0.10 to 0.15 % low at every corner (2.39681 GHz at
  tt, 2.39644 GHz at ss, 2.39763 GHz at ff). That rest lies between the vco bench's fixture and the
  PLL. It was not isolated, but the fixture leaves out cusp_pll's wire loads on the tank (10 fF on
  lp and ln, 5 fF on outp and outn), which alone would lower f by about 0.1 %.

## With pump_i at 50 uA and C_I 8 pF

- Failed: the ten-cycle runs' start frequency read 2.39462 GHz at tt and 2.39505 GHz at ff against
  2.3952 (ss 2.39522), loop bench in the pump_i worktree, `build/h_pump_i/loop_*_a3`, schematic.
  The CI run of b45d205 read 2.39637 / 2.39656 / 2.39764 with the same band (4 at tt), the same
  oscillator fit and the same start vi.
- Seen: the deck of the tt run, rerun by hand with vi, vp and pump_i's dummy node written out,
  shows vi rising from its `.ic` of 0.7573 V to 0.761 to 0.768 V over the span that the start
  frequency is counted on, while the tank's settling pass at the same vi, with vi held by a source,
  runs at 2.389 GHz (6 to 18 ns), 11 MHz under the fit's 2.400 GHz. The tank's start lifts vi
  through the varactors, and with C_I doubled that lift halved, so it no longer covers the gap
  between the settling pass and the fit.
- Cause, as far as found: the fitted f(vi) reads about 0.45 % above the settling pass's oscillator at
  the start vi, which is larger than the fit's interpolation error (about 1.5 MHz there) and was
  not isolated.
- Tried: a secant step on the tank's settling pass (vi held by a source) put the pass on 2.400 GHz,
  but the whole deck then started 5.5 MHz high at tt (2.40546 GHz, 2.40534 at ss, 2.40364 at ff),
  because the lift of vi comes only with C_I on vi.
- Fix: the bench runs the ten-cycle deck's first-edge run at the fit's vi, takes one secant step on
  the fitted K_I from the frequency it measures there, and starts the ten-cycle runs from the
  first-edge run at the new vi (`loop.start_vi`). The fit's vi and the frequency there are printed
  beside the start (`tr_vi_fit_v`, `tr_f_fit_vi_ghz`). Loop bench by hand (`signoff sim ... loop
  --corner tt,ss,ff`, schematic, 2026-12-21, with dns and pump_i at 50 uA): 2.39462 / 2.39522 /
  2.39501 GHz at the fit's vi and 2.39999 / 2.40003 / 2.39954 GHz at the start vi, 30, 26 and
  32 mV higher (tt / ss / ff).

## The fit run counts over 2 to 12 ns

The secant step needs only the frequency at the fit's vi, not a divided edge, so the fit run
(`ten_first_fit`) now ends at 12.5 ns and counts over 2 to 12 ns instead of running to 23 ns and
counting up to its first divided edge. On the fit runs of the CI run of be9b21e the two counts
differ by 0.12, 0.04 and 0.05 MHz at tt, ss and ff (2394.74 against 2394.62 MHz at tt), which moves
the start vi by under 1 mV. The first-edge run at the start vi keeps its count up to the first
divided edge, which is what `tr_f_start_ghz` reports.
