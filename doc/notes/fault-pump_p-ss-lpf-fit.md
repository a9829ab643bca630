# Fault pump_p_fixed_units: no catch because ss stops on the filter fit

- Failed: CI run of 9f4ee09. On the fault's copy (pump_p's fixed mirrors at 60 units in its
  schematic and its layout) the blocks bench gives 2.863 MHz of bandwidth at tt and 2.79 MHz at ff,
  over the row's 2.5 MHz, but at ss it stops: "blocks_lpf: Y = G + jwC misses the response by 5.1 %
  rms". signoff counts a run with no value as no catch, so the fault stands as a miss in
  signoff/pending.
- Cause: the blocks bench fits the vp port's impedance from 0.1 to 20 MHz by a conductance and a
  capacitance, and refuses a fit that misses by more than 5 % rms. The drawn pumps' output carries
  the switch nodes' wire (pump_p's sp and sn 200 and 117 fF) through the switches, which adds
  frequency dependence the two-element model does not hold: the misfit on the unfaulted design is
  3.71 / 4.43 / 2.90 % at tt / ss / ff,
  and the fault's larger array takes ss to 5.08 % (R_P and C_P still read 12.27 kohm and 0.878 pF
  against 12.24 and 0.870 unfaulted).
- Not fixed this session: the 5 % check stays. A model of the port with the switch node's branch, or
  a fit band that stops below the switch node's pole, would be the mend; either moves the fitted
  R_P and C_P, so it needs the blocks and loop benches run again at every corner.
