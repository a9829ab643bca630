# pfd: reset delay spreads 1.7x between ss and ff

- Failed: the minimum up/dn pulse (reset delay) must be 100-150 ps at tt, ss (1.71 V, 125 C) and ff (1.89 V, -40 C).
  With the real pumps as load, benches/unit/pfd_tb.sp gives 135-136 ps at tt, 180-184 ps at ss, 107 ps at ff.
- Why: the pulse is the loop state -> NOR -> RC -> inverters -> state, almost all MOS delay; an inverter chain
  here moves 1.28x (ss) and 0.80x (ff) from tt, the loop's contended gates a little more, and the res_high_po part
  (L = 3 um) is too small to hold it (6 um added only ~14 ps at tt).
- Tried (scratch decks, 12 fF loads): without a trimmer 202-208 / 266-270 / 160 ps (tt/ss/ff); the pulse trimmer
  (up rises only when ui and ui two inverters later are both set) brought tt and ff into the window
  (137 / 189 / 104 ps) but did not narrow the spread; four trimmer inverters and a 9-12 um resistor gave
  110 / 143 / 85 and 132 / 173 / 103 ps: no setting puts all three corners in 100-150 ps.
- Next: a reset delay set by a bias current (an ib pin from the bias cell charging a MIM capacitor), or an RC
  that dominates the loop with a trimmer that replicates the loop's own gates.
