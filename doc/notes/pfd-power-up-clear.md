# pfd: power-up state and the clear input

- Failed: left to its operating point the PFD powered up with its dn state latch set, so the loop's
  first ref edge only cleared it and the loop slipped a cycle (loop-pfd-power-up.md). The loop bench
  hid it with `.ic` on ui and di, which the product cannot do.
- Changed: clr (CMOS, from the logic's pfd_clr) joins r2 in a NOR at rstb, so it drives the one reset
  net that clears both state latches and both arm latches through the same devices on each side.
  The NOR's clr nfet is minimum size (W = 0.42) and its pfet (W = 5.04) sits above MI1P, so the
  onset of the reset pulse sees only one more small drain on rstb.
- Result (benches/unit/pfd_tb.sp, supply ramp, clr through 1 kohm, no `.ic`): idle under clr at
  tt, ss and ff, the first edges after the release give the right pulse in both orders, and clr
  clears a set state. The reset delay at tt moved from 135.6 to 136.1 ps
  (the previous deck, 50 uA pump bias, clr low) and the turn-on skew stayed at -0.79 ps. A first cut
  with a 0.84 um clr nfet gave 137.6 ps, so that device went to minimum size.
- Open: while clr is held with ref or div low, each arm latch's reset pfet (MAxPR) contends with its
  arming nfet (MAxN2), about 0.48 mW at tt in all. clr is held only before the loop closes. An
  nfet on rstb in series with MAxN2 would remove it but would put two more gates on rstb.
