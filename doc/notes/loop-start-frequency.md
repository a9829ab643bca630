# loop: the whole transistor PLL started 2.5 % below the fit's frequency

- Seen: at tt, with vi at the value where the oscillator fit gives 2.4 GHz (0.90 V), the ten-cycle
  pre-run ran at 2.341 GHz over its first 25 ns; the second pre-run, at vi moved by the fitted K_I,
  ran at 2.392 GHz (vi 1.295 V, near the window's top).
- Cause: not isolated yet. Both runs start the tank by `.ic`; the fit counts cycles 24-40 ns into each
  level, the pre-run from 3 ns, while the varactor gates still carry the start's charge (about 100 ns
  to drain, doc/notes/bias-vgb-replica.md); the running prescaler and the PLL's wire loads differ too.
- Handling: the ten-cycle runs use the corrected vi, and their correction figure is taken from the
  half-difference of the +20 ps and -20 ps runs, so a drift common to both cancels; tr_f_start_ghz is
  printed. To do: start the ten-cycle run after the gates have settled (a longer pre-run or a vgb .ic).
