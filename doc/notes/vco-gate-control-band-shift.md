# vco: bands 4 % low and K_I 29 % high after the move to gate control

- Failed: with the varactors' connections swapped and every size kept (core units, 40 and 22 a side,
  coupling 5 and 3 × 26 µm, fixed capacitor 20.5 µm), the vco bench at tt read 2.069 to 2.552 GHz
  (2.160 to 2.680 before) and K_I −161 MHz/V over the window in band 6 at 2.415 GHz, against
  −125 asked. K_P was −103.5 MHz/V.
- Cause: the drains and sources now sit on the tank side, so their n+ junction capacitance is fixed
  tank load, where the old arrangement kept it on the DC node vi. K_I rose as well: the new bias
  centres the C–V step in the window, and the body no longer moves with the control (V_SB is vsb,
  not vi). The two causes of the higher K_I were not measured apart.
- Fix: fewer integral units and a smaller fixed capacitor, then the native units of
  `vco-coupled-node-junctions.md` with their own counts. Final sizes and figures are in
  `vco-gate-control.md`.
