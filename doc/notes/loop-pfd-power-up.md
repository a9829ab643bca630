# loop: the settling run slipped a cycle from the PFD's power-up state

- Failed: the first settling runs (tt) pulled the wrong way from a +1 ns start: vp went to the rail and
  the loop locked only after slipping a whole reference cycle (about 1.5 us lost).
- Cause: the operating point starts the DCVSL PFD with its dn state latch set. The first ref edge only
  clears it, and the first div edge (1 ns later) then reads as 9 ns early, every cycle.
- First fix: the bench started the PFD idle by `.ic` on its state latches, which the product cannot do.
- Fix: the PFD has a clr input, driven by the sequencer's pfd_clr. The loop bench holds clr at 1
  through a 100 ohm source and releases it on the same edge as loop_en, with no `.ic` on the PFD. The
  ten-cycle runs release it 2 ns before the first divided edge. The settling run then locks with no
  slipped cycle at tt, ss and ff, from first errors of 997.8, 998.9 and 997.3 ps.
