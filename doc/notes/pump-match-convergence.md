# pump bench: the DC match sweep converges slowly through the bias cell

- Seen: the match sweep with the bias cell and both pumps took about 40 CPU seconds for each of its four
  sweeps at 10 mV steps (tt). Every point needed about 750 Newton iterations and fell back to dynamic
  gmin stepping. The bias cell alone needs about 450 a point, whatever reltol, abstol, vntol or gmin.
- Workaround: 20 mV steps. The match window's ends moved by under 1 mV against the 10 mV sweep
  (0.3159 V and 1.5123 V for pump_i at tt).
- Cause found later: the same deck without `set ngbehavior=hsa` in its .spiceinit (the line that
  benches/cusp/spice.py copies from signoff's own decks) ran its four 20 mV sweeps in 4 CPU seconds
  instead of about 90, and its currents moved by at most 26 nA (0.1 % of pump_i's 24 uA).
- Open: whether the benches may drop that line is the bench library's and signoff's question.
