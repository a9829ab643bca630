# bias: start-up sense device too weak

- Failed: in the first sizing the start-up node x sat at 0.64 V with the core running (tt), so the
  kick transistor MS2 stayed on and pulled extra current out of pg. A trickle device of L = 40 um was
  refused by the models ("incomplete or empty netlist": outside the nfet/pfet length bins).
- Why: the sense device MS3 (W=1 L=0.5) at Vgs = ng ~ 0.63 V could not sink the trickle current.
- Changed: MS3 to W=4 L=0.5, trickle MS1 kept at W=0.42 L=20 (~0.5 uA). x is now 1-2 mV when running;
  start-up from 0 V with a 1 us ramp passes at tt, ss, ff and at tt -40/125, ss -40, ff 125
  (benches/unit/bias_tb.sp and corner copies).
