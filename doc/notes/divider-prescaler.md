# divider: prescaler and counters as built (port orders, mc polarity, timing)

- prescaler ports: vdd vss inp inn mc rst ib outp outn. counters ports: vdd vss clkp clkn rstb mc pulse.
- mc = 1 divides by 5, mc = 0 by 4 (CMOS levels). States Q1 Q2 Q3: mc=1 100 110 011 001 000, mc=0
  100 110 010 000; D1 = NOR(Q2, Q3), D2 = Q1, D3 = Q2 AND mcl, both gates folded into the master
  latches as one-level NORs against vref = vdd - I R / 2. outp = Q2 (through a CML buffer).
- mc is retimed in a CML latch clocked by Q2 (transparent while Q2 = 0), so FF3 sees a steady mcl
  through the Q2-high window in which it samples. The counters clock on outp rising (Q2 rising): mc
  may arrive any time before the next Q2 rising edge, 4 input periods later (1.43 ns at 2.8 GHz);
  div_mc_slack_ns is what is left of that window, div_mc_loop_ns the path itself (R9 budget 0.65 ns).
- Counters: mod-5 TSPC state q1+ = NOR(q2, q3), q2+ = q1, q3+ = q2 (self-starting: 010 -> 001,
  101 -> 010, 111 -> 011; benches/unit/counters_states.sp); mc registered one cycle early from q1 AND q2;
  pulse = q1. The swallow count S = 4 is that decode, not a separate down-counter (M, S fixed).
- Reset: rst high sets all six latches to 0, rstb low sets the TSPC nodes to 0 (state 000, mc = 1).
  The first outp rising edge follows the second rising input crossing after the release by 74 ps
  (divider bench, tt, 2.4 GHz) to 93 ps (benches/unit/prescaler_release.sp, 13 fF per side, timed
  from the source's crossing); in that deck releases 1/8 to 7/8 of a period after a
  rising crossing, i.e. up to 52 ps either side of it, all give it. A release at the rising crossing
  races FF1's master: the first edge came one period early. The divider bench releases
  a quarter period after one: 0.805 ns rst falling to first outp edge, 1.305 ns to the first pulse.
