# vco: the varactors' gate oxide sees more than 1.8 V with vi or vp at a rail

- Found: with the varactors on their gates (nfet_01v8, drains and sources at vsb with the tank's
  swing on them), the largest gate to drain/source voltage inside the flagged window is 1.64 V (tt),
  1.49 V (ss) and 1.76 V (ff); with vi or vp at vdd it reaches 2.11, 1.94 and 2.26 V near each
  cycle's low point (vco bench decks, schematic, branch var-01v8).
- Cause: vsb sits near 0.27 V and the coupled nodes swing about 0.6 V below it, while the control can
  reach vdd when the loop is open or failing.
- State: not fixed. vi and vp sit inside the window in lock, and the sequencer holds vi at vpre and vp
  at vcm while the loop is open; a rail is reached only while an attempt fails, for at most the lock
  time-out of four windows before cal_fail opens the loop. Lowering the coupled nodes' swing
  (smaller coupling capacitors with more units) or clamping vi and vp are the candidates.
