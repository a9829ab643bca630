# retime: lock window too wide and off centre

- Failed: lkw sampled div_out (two prescaler cycles wide, about 4 ns in the product) 1.15 ns after
  ref, so it read 1 for phase errors from about -2.9 to +1.15 ns. A 2 ns phase step or an oscillator
  0.1 % off kept lock claimed (review V11).
- Changed: lkw samples its own window pulse, win = s and not s delayed (NOR of o2 and o2 through five
  inverters, two of them long-channel), which opens just ahead of the divided edge.
  div_out is unchanged for the logic's Gray counter. The window's width and the ref delay come from
  the same long-channel inverters, so the window scales with the corner about its centre.
- First cut: with the ref delay cut to one L = 1.4 um inverter and three short ones (0.32 ns) the
  window sat at -0.87 to +0.39 ns at tt (retime_tb timing). With the second delay inverter at
  L = 0.5 um and a 1.26 ns pulse the divider bench found -0.67 to +0.68 ns at tt but -1.02 to +0.96 ns
  at ss (125 C), over the limit: the long-channel delays grow about 1.5 times from tt to ss.
- Now: MDL1 at L = 0.35 um and MW3 at L = 1.0 um. Divider bench (real prescaler, counters, bias and
  pfd, 2.4 GHz): -0.478 to +0.590 ns (tt), -0.755 to +0.811 ns (ss), -0.353 to +0.417 ns (ff). The
  TSPC flop moves each edge 30 to 70 ps outwards from the edges that the win and lck timing gives.
