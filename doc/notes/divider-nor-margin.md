# divider: divide by 3 at ff, 125 C, 1.71 V

- Failed: with 1 kOhm loads (0.5 V swing) and W = 6 hold pairs the prescaler divided by 3 for mc = 1
  and mc = 0 at ff, 125 C, 1.71 V (CI corners tt, ss, ff passed); the bench counted 15.
- Why: hot, the latches settled to ~0.4 V swings and regenerated weakly; the folded NORs compare
  single-ended q2/q3 (or mln) with vref = vdd - I R / 2 and were left ~0.1 V of margin, so FF1's master
  took 0 a cycle early.
- Changed: every 1p41 load (latches, buffer, vref string) to L = 3.9 (1.2 kOhm, 0.6 V swing, vref =
  vdd - 0.3 V) and the six hold pairs to W = 10. Margin seen in a deck: 1.2 kOhm with W = 6 hold pairs
  still failed at 1.1 kOhm; with W = 10 hold pairs 1.0 kOhm passes at ff 125 C, and ss 125 C divides at 3.8 GHz.
