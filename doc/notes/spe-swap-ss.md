# spe: after the polarity swap, ss misses the row

- Failed: with the pumps swapped (pfd-pumps-swap.md) and the gate-controlled varactors, the spe
  bench at ss gave 8.0 to 30.5 ps over 10 mismatch samples, and samples 2 (30.5 ps at the window's
  low end) and 3 (26.8 ps) are over 25 ps (schematic, `signoff sim`, build/signoff/spe_ss_2). Before
  the swap the CI run of 9aac24e gave 5.3 to 24.4 ps there. tt gave 9.5 to 23.0 ps.
- Cause: without mismatch the error is -11.0, -7.0 and 1.3 ps at the low end, middle and high end at
  ss, and -11.5, -8.5 and 8.9 ps at tt (build/signoff/spe_ss_nom, spe_tt_nom), where before the swap
  most samples shared about +10 ps in the middle (spe-attempts.md, attempt 6). pump_i's own terms,
  its switching charge and its up/dn mismatch, reverse with the swap; the PFD's timing terms do not.
  Sample 2 read -10.8, -15.2 and -22.9 ps before the swap, mostly from the PFD's output pair
  (spe-attempts.md), and now reads -30.5, -27.8 and -25.3 ps: its mismatch part keeps its sign and
  now adds to the systematic part instead of partly cancelling it.
- Not fixed here (the leaf schematics are outside this change). The dummies could give the PFD a
  fixed skew, which moves every point alike; the best shift for ss, about 6 ps, leaves 24.6 ps there
  and takes tt sample 6 from 20.1 to about 26 ps, so the dummies keep the two sides equal. What is
  left is pump_i's systematic error against vi (about 20 ps from the low end to the high end at tt)
  and the PFD output pair's mismatch, which three times the width ahead of the drivers took from
  -22.9 to -7.2 ps in sample 2 at ss (attempt 6, not landed).
- Later: attempt 8 (the PFD's output pair ahead of the drivers at three times its width, the reset
  resistor at L = 9) meets the row at every corner, ss 6.4 to 20.5 ps (`spe-attempts.md`).
