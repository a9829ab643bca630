# pfd: sizes for about 5 fF of wire on each internal net

- Failed: with 5 fF on each of the PFD's 59 internal nets (hand-run copies of the blocks PFD deck,
  schematic, equal input loads) the old sizes gave a reset of 274, 374 and 212 ps at tt, ss and ff,
  against 119, 185 and 83 ps with no wire.
- Cause: the reset is the loop's delay (uib falls, NOR, resistor, rstb, rst, uib rises) less the
  output pair's head start on the falling edge (the trimmer delays only the rising one). The loop's
  gates were 0.42 to 2 um and the resistor (L = 9) charged the inverter's gate and the wire, so the
  wire lengthened every stage of the loop and little of the rest.
- Tried: every weak device doubled, 264 ps. The resistor then cut to L = 2, 169 ps. The rstb
  inverter at 4/4 um as well, 121 ps, but with no wire the output pulses were lost at tt and ff.
  The reset is the difference of two similar delays (there, 176 ps of loop against the output
  pair's 137 ps head start at tt with no wire), so it moves a lot with either. With intermediate
  sizes, wire on the loop's nets alone added 70 ps and wire on the output pair's nets alone
  swallowed the pulse.
- Fix (committed): the state latch, the reset NOR and the rst inverter at three times their widths,
  the rstb inverter at 6/6 um (MCLP at 18 um, three times MI1P), the input gates and DCVSL pairs
  doubled, the state-pair buffers and the trimmer at 1.5 times, and the resistor at L = 1.8. The arm
  latch and the output drivers keep their widths. The reset now moves 35 ps between 0 and 5 fF at
  tt (155 ps before). The arm latch stays as it was because doubling it doubled the contention while
  clr is held (0.87 mW against 1.79 mW for both sides at tt) for 5 ps of reset.
- Figures: the committed pfd_skew bench, with the netlist swapped by hand (runs in
  /tmp/run-pfd-size/final, schematic).

| sizes, wire | corner | reset (ps) | skew (ps) | latency (ps) | PFD power (mW) |
|---|---|---|---|---|---|
| old, none | tt / ss / ff | 118.8 / 184.9 / 82.9 | 0.33 / 0.57 / 0.26 | 506 / 641 / 399 | 0.369 / 0.351 / 0.395 |
| old, 5 fF | tt / ss / ff | 273.6 / 374.3 / 211.5 | 0.28 / 0.45 / 0.23 | 667 / 842 / 529 | 0.475 / 0.442 / 0.518 |
| new, none | tt / ss / ff | 103.6 / 140.7 / 79.4 | 0.32 / 0.52 / 0.26 | 445 / 561 / 339 | 0.483 / 0.458 / 0.520 |
| new, 5 fF | tt / ss / ff | 138.4 / 182.8 / 107.6 | 0.28 / 0.44 / 0.24 | 524 / 658 / 402 | 0.579 / 0.543 / 0.628 |

- With 10 fF on every net the new sizes give 170, 221 and 133 ps (hand run). The reset at ss stays
  over 150 ps with any wire, as pfd-reset-spread.md records for the old sizes. The power at 5 fF is
  over the 0.5 mW planned for the PFD. About 0.1 mW of it is the wire itself, which the old sizes
  draw too.

- The pfd_skew bench loads the PFD with the pumps' schematics, while the loop has their drawn
  cells. With the extracted pump_p and pump_i in the same deck (hand run, netlists of
  /tmp/run-pfd-size/final/pump_after_tt) the reset falls by about 18 ps with the new sizes (old
  sizes 11 ps): 85, 125 and 63 ps at tt, ss and ff with no wire, and 133, 178 and 102 ps with 5 fF.
  The crossing skew is then -0.7 ps rising and 1.1 ps falling, and up and dn alone cross mid-supply
  3.6 ps apart on the rising edge, with the old sizes as with the new. That deck and the pump bench's
  lock deck agree to 0.1 ps.
- The pump bench at tt (`signoff sim signoff/cusp_fabric.toml pump --corner tt`, drawn pumps, the
  PFD's netlist swapped by hand, runs in /tmp/run-pfd-size/final/pump_*_tt) shows pump_p's net
  charge a cycle growing with the pulse width, so the spur with the drawn PFD will sit near the
  5 fF figure.

| sizes, wire | pulse (ps) | skew, true / crossing (ps) | pump_p, pump_i charge (fC) | spur (dBc) |
|---|---|---|---|---|
| old, none | 107 to 109 | -3.71 / 0.93 | 7.96, 1.01 | -62.6 |
| new, none | 84 to 86 | -3.62 / 1.10 | 1.66, 0.26 | -75.0 |
| new, 5 fF | 131 to 133 | -3.80 / -0.71 | 11.55, 1.30 | -59.3 |
