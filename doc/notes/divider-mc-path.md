# divider: R9 path too slow in the first counters

- Failed: first complete counters gave 0.52 ns at tt from the prescaler edge to mc at the latch pair
  (converter 100 uA, 1/0.5 inverters, W = 1 TSPC stage 3, two restoring inverters in the prescaler),
  about 0.7 ns expected at ss against the 0.65 ns budget.
- Changed: converter tail to 9 units (0.13 mA) with W = 6 loads, ck chain 2/1 then 8/4, mc flop (F4) stages 2
  and 3 wider, mc driver 3/1.5, and the prescaler takes mc directly with one 2/1 inverter for mcrb
  (a restoring inverter removed). Now 0.43 ns tt, 0.56 ns ss (divider bench); unit deck
  benches/unit/counters_loop.sp prints the stages (tt: 102, 126, 124, 48, 30 ps).
