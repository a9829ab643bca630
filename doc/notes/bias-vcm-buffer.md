# bias: vcm buffer output resistance

- Failed: a symmetric OTA follower (tail 37 uA, output mirrors 1:4) gave vcm an output resistance of
  1.17 kohm (50 uA step, tt). With R_P = 10 kohm returning to vcm, ~12 % of the proportional voltage
  would also appear on vcm and, through vgb, on the integral varactor.
- Why: closed-loop output resistance of that topology is 1/(B gm1) with gm1 ~ 0.2 mS.
- Changed: two-stage buffer (5-transistor stage, PMOS common-source stage of 150 uA against a 150 uA
  sink), Miller MIM ~1.8 pF with Rz ~2.5 kohm, 11 pF MIM on vcm. DC output resistance 9-12 ohm at tt,
  ss, ff; a 100 uA swap peaks at 38-48 mV and settles in ~80 ns without ringing.
