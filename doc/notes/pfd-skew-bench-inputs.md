# pfd: the skew bench read its own input loads

- Failed: the pfd_skew row (blocks.measure_pfd's deck, PFD into the pumps) read 7.86, 8.83 and
  7.06 ps at tt, ss and ff on the schematic, dn ahead of up, while the pump bench's lock deck read
  0.2 to 1.7 ps for the same PFD and load.
- Cause: the bench, not the PFD. The deck put cusp_pll's wire loads on the inputs, 10 fF on ref
  (reference input, 100 um) and 5 fF on div and divb (retime to PFD), each behind the same bench
  inverter. At tt div reached its pin 14.0 ps before ref, with a 38.7 ps edge against ref's 59.3 ps
  (20 to 80 %). measure_pfd times each output from its own input's mid-supply crossing, which takes
  out the arrival but not the slope, so the slower ref edge read as 7.9 ps of skew. The PFD is
  symmetric (the ref and div gates are alike, and divb only drives a dummy of the div gate), and
  the pump bench drives ref and div through identical inverters with no wire, so its edges meet.
  With ref's 10 fF on every input the same deck gives 0.33 ps at tt (old sizes, hand run in
  /tmp/run-pfd-size/hand/w0).
- Fix: every input of the PFD deck carries ref's wire. measure_pfd refuses edges that reach the
  pins more than 1 ps apart at 20, 50 or 80 % of the supply (`pin_mismatch`), and a test compares
  the deck's lines on ref and div. The pump bench is unchanged.
  Given the same load (the extracted pumps, new sizes, tt, hand run) the mended deck and the pump
  bench's lock deck read the same skew to 0.1 ps (-0.7 ps rising and 1.1 ps falling at the
  crossings).
- Also: the 1 ns window failed the drawn PFD at ss (1082 ps to up's crossing). A pulse is now looked
  for until the next edge (9.92 ns), the run lasts that long after the last edge, and the pulse must
  end inside the window. The bench also prints latency_ps and the PFD's own supply power (power_mw).
