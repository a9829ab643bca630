# loop: the settling run slipped a cycle from the PFD's power-up state

- Failed: the first settling runs (tt) pulled the wrong way from a +1 ns start: vp went to the rail and
  the loop locked only after slipping a whole reference cycle (about 1.5 us lost).
- Cause: the operating point starts the DCVSL PFD with its dn state latch set; the first ref edge only
  clears it, and the first div edge (1 ns later) then reads as 9 ns early, every cycle.
- Fix: the bench starts the PFD idle (`.ic` on the state latches ui, di, as after a reset), in the
  settling run and the ten-cycle runs alike. The PFD itself is unchanged; a power-up reset of the PFD
  from the logic is the product's answer, to come with the sequencer.
