# pfd: outputs into the real pumps

- Failed: with pump_p and pump_i (24 um steering switches) in place of the 12 fF estimate, the first output stage
  (1.5/3.0 um inverters) gave up and dn pulses 3.3 ps apart in width at zero offset (tt), and upb fell about 27 ps
  after up rose and rose 29 ps before up fell (pump-pfd-complement.md saw the same: no path for the steered
  current for ~25 ps at each edge; at -50 ps offset upb did not even reach mid-swing).
- Why: the switches' gates are several times the estimate; upb's path (NOR with a pfet stack, then an inverter)
  was slower than up's (NAND, then an inverter), and the cross pair (a quarter of the drivers) was too weak to
  pull the pair together.
- Changed: output inverters 4.0/8.0 um, NAND 1.5/1.26, NOR pfet stack 3.2 um, cross pair 1.5/3.0 um. At zero
  offset (tt) upb now falls 3.9 ps after up rises and rises 0.1 ps before up falls (dnb: 4.9 and 1.6 ps).
- Still open: at +-50 to +-200 ps offsets the 50 % turn-off of up and dn differs by 14-21 ps at tt (the later
  pulse ends first); the pump bench's charge figure has to judge whether that matters in lock (offset ~0).
