# loop: 120 cycles left the settling run on its slow tail

- Seen: with 120 cycles the ss run ended at -12 ps and still moving (16.4 ps over the last 20
  cycles), and the tt run with the blocks bench's oscillator table went on rising from -1 ps at
  cycle 80 to 13.7 ps at cycle 200.
- Cause: after the pull-in (about 70 cycles from a 1 ns step and the band's frequency offset at
  vpre) the error creeps to its static value with the integral path's slow mode. An exponential fit
  to the error from cycle 90 on gives a time constant of 49 cycles and a static error of 15.5 ps at
  tt. At ss (with the bench's earlier three-point oscillator fit) it gives 33 to 41 cycles.
- Fix: 200 cycles, so the last 20 start some 50 cycles (a time constant) past the point where the
  error comes within 5 ps of its final value (127 cycles at tt, 130 at ss, 83 at ff). The bench
  prints that point (settle_in_5ps_cycles) and the drift across the last 20 cycles (settle_drift_ps:
  0.39, 0.57 and 0.04 ps at tt, ss and ff).
