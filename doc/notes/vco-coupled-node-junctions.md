# vco: the AC-coupled drains and sources swung below vss

- Failed: with the varactors on their gates and core nfet units (nfet_01v8 5/0.5), the bias cell put
  vsb at 0.225 V at tt, and the drains and sources (sip, sin, spp, spn) swung down to −0.303 V in the
  vco bench at tt: their n+ junctions to the substrate forward-biased at every negative peak. lvt
  units (nfet_01v8_lvt) raised vsb to 0.33 V, and the lowest points were −0.226 V (tt), −0.154 V (ss)
  and −0.271 V (ff). A DC sweep of the 33-unit lvt array's body current at those voltages gave
  0.24 nA at tt, 115 nA at ss (125 °C) and 0.3 pA at ff (−40 °C), drawn at each negative peak.
- Cause: vsb is vcm − V_th at V_SB = vsb, so the C–V step sits in the middle of the control's window.
  A core or lvt unit's V_th (0.68 or 0.58 V at tt) leaves vsb 0.2 to 0.35 V above vss, and the
  coupled nodes carry most of the tank's swing, about 0.55 V at tt (the common mode of lp and ln moves
  at twice the frequency, so the swing exceeds half the differential amplitude).
- Fix: native 3.3 V nfet units (nfet_03v3_nvt 5/0.5), and a native replica in the bias cell. V_th is
  about −0.1 V, vsb sits at 1.03 V (tt), and the coupled nodes stay above +0.451 V (tt), +0.556 V (ss)
  and +0.390 V (ff) in the vco bench. The thick oxide swings about a third of the capacitance a unit,
  so the arrays grew from 33 and 22 units to 111 and 76 (`vco-gate-control.md`).
