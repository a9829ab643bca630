# vco: vsb rises 0.2 to 0.25 V as the tank starts, and settles in 0.5 to 0.65 us

- Found: in a 2 us run of the vco bench's start-up deck (supply ramp of 20 ns, band 0, vi at the
  window's high end), vsb rises to 1.214 V at tt and 1.312 V at ss, against 1.025 and 1.062 V at
  rest, and is last more than 3 mV from its final value at 521 ns (tt) and 647 ns (ss), counted from
  the ramp's start. The coupled nodes' lowest point at the run's end is +0.587 V (tt) and +0.717 V
  (ss), so the junctions stay reverse-biased through the start.
- Why: the tank's common mode rises to about 1.1 V with the supply and pushes charge through the four
  coupling capacitors (27 pF together) and their 4.1 kohm onto vsb. The replica follower can only
  source current, so vsb comes down through the follower's sink (MG5, 35 uA at tt) alone.
- Effect: the old vgb took 1.0 us (tt) to 1.4 us (ss) to settle within 1 mV (`vco-vgb-power-up.md`);
  vsb now comes within 3 mV inside the sequencer's 1 us bias settle at tt and ss (within 1 mV was not read). ff was not run.
