# bias: vgb sat 0.17 V above vcm + V_th of the varactor's unit

- Failed: vgb = vcm + Vgs of a diode-connected 2/0.5 nfet (source on vcm, body on vss) at 1.25 uA
  from pg gave 1.705 V at tt, 0.17 V above vcm + V_th(5/0.5, V_SB = 0) on which the varactors were
  centred; K_I at the window's low end fell to ~56 MHz/V in the band nearest 2.4 GHz.
- Why: the replica's body effect at V_SB = vcm; and a constant-gm current rises with temperature while
  the current at which the 5/0.5 unit's Vgs equals its V_th falls: 5.1 uA at -40 C to 2.0 uA at 125 C.
- Changed: replica MG2 = the varactor's unit 5/0.5 with body on its source (isolated p-well, deep
  n-well), fed by a V/R current (MG1 from pgr) less a constant-gm current (MG3 from ng). vgb - vcm - V_th
  is -10.6 to +13.5 mV at tt, ss, ff at -40/25/125 C (benches/unit/bias_tb.sp), -11.4 mV at ff 125 C 1.71 V.
- Then: one unit on vgb left it 54 mV high 100 ns after the tank's start (the gates' rectified charge,
  vco bench at tt); eight units in parallel (1.6 kohm on vgb at tt) leave 7-9 mV at tt, 3 mV at ff and
  ~22 mV at ss 125 C, where it decays with ~100 ns (a 400 ns run of band 0: +15 mV in all at 390 ns).
