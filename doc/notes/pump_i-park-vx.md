# pump_i: a floating dummy node stopped one spe sample at its first step

- Failed: with the 40 uA followers and the 10-unit replica, the spe bench at tt
  (`signoff sim ... spe --corner tt -j 4 --out build/h_pump_i/spe_tt_a2`) lost sample 1. Its
  transient stopped at 46 fs with "Timestep too small ... trouble with node vs_vpre#branch", after
  the operating point had needed dynamic gmin stepping. The other nine samples ran.
- Cause: while en = 0 the followers' tails are off, the source and sink cascodes are parked, and the
  PFD is cleared, so up = 0 and dnb = 1 connect sp and sn to vx through the dummy switches. That
  island (vx, sp, sn and 3.6 pF of CX) has no DC path, so its operating point is set by leakage and
  gmin. The same deck started when either the follower change or the replica change was undone,
  which points to a numerical accident on a badly defined node, not to a fault of either change.
- Fix: MPK (W=0.42, L=0.15, gate enb) parks vx at vss while en = 0. The same deck then ran past its
  start. When enabled it is off, and the followers charge CX to vi within about 0.13 us at 40 uA,
  well inside the 2 us between cp_en and the close. MPK is the last device of the cell, so the
  other pump_i devices keep their mismatch draws (lpf and bias, later in the decks, each move by
  one draw). The spe bench then ran every sample at tt, ss and ff (build/h_pump_i/spe_*_a3).
