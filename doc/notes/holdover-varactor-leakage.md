# holdover: vi falls 15 mV in 10 us at ss through the integral varactors' junctions

- Failed: the holdover bench reads 1160 ppm in 10 us at ss (1.71 V, 125 °C) against 100 ppm. vi falls
  12.9, 15.0 and 17.0 mV from the window's low end, middle and high end, and K_I there is 92, 186 and
  60 MHz/V, so the middle is the worst point. tt and ff read 0.35 and 0.31 ppm.
- Cause: the integral varactors (vco XM10, XM11, nfet_01v8 W = 5, L = 0.5, m = 40) carry vi on their
  drains and sources, so their n+ to substrate junctions sit on vi. At ss each side leaks 2.2 nA a
  device, 8.9 nA in all. The current is flat from 0.45 to 1.26 V and does not change with the gate
  voltage from 0.4 to 1.71 V, because the kit's nfet has no gate tunnelling and no GIDL (igcmod =
  igbmod = 0, agidl = 0). pump_i, vimon and the filter's preset switches add about 0.1 nA together.
  About 5.8 pF sits on vi (C_I 4.5 pF, the varactors 1.4 pF), so vi falls 1.5 mV a microsecond.
- Budget: 100 ppm at K_I = 186 MHz/V is 1.29 mV in 10 us. With C_I at 8 pF (W2) that allows about
  1.2 nA on vi at ss, one seventh of the present leakage. A larger C_I alone does not close the gap.
- Fix (open, in the vco cell): take the junctions off vi. For example, vi can drive the varactors'
  gates, which draw no DC current in the kit's models, with drains and sources on the AC-coupled side
  and biased to vgb through the existing resistors. K_I then changes sign, so pump_i's up and down
  would have to be swapped. After the change, the band plan and K_I must be measured again.
- Bench: the default gmin of 1e-12 S is placed across every junction and multiplied by m, which adds
  200 pA on vi at tt. The deck sets gmin to 1e-15.
