# spe bench: a capacitor following v(vi) stalled the first time step

- Failed: the oscillator's vi port was a capacitor whose value followed v(vi) through the three
  window points' AC values (`c='pwl(v(vi), ...)'`). At ff, mismatch sample 7, ngspice stopped at
  t = 22 fs with "timestep too small" on that capacitor's branch; the other 29 runs were unaffected.
- Fix: three linear capacitors, each switched onto vi (100 ohm on) when its window point's preset
  starts. The same sample then gave 21.2 ps in 61 CPU seconds.
