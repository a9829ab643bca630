# Reference watch: the first edge after loop close dropped

- Failed: with edges dropped from the first ref edge after loop close, x2_dropped_edges_in_acquire
  saw no hold. cal_fail came 5.2 µs after loop close, a retry was spent, and lock returned 14.8 µs
  after the last dropped edge, with the ref-lost sticky bit clear: 2 failed checks (logic bench, tt
  parameter set with f rising with vi, model, RTL of commit 727c8f4 less the first-edge flag).
- Cause: the divider is held until loop close, so lkw had sampled no divided edge and read 0 at the
  divider's first edge. dn stayed on for a period, the next divided edge (0.6 ns after ref, later
  than the PFD's reset) set it again, and the PFD went on pairing edges a period apart. That looks
  like a slip to the dn_before term, so the later drops, during the transient, went unseen too.
- Fix: a flag on div_out, set by div_rst and cleared by the falling edge of the divider's first
  edge, stands in for lkw on that edge. The first edge comes about one divider delay after ref, so a
  dn still set a pulse later means the ref edge is missing. The case then held at every drop and
  locked 2.64 µs after the last one.
