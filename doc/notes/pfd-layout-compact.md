# pfd layout: the compact drawing still leaves 5 to 10 fF on the latch nets

- Redrawn: two strips (latches and reset facing the divider, output buffers facing the pumps), each
  an nfet row, a channel of m2 tracks and a pfet row, no guard rings, tap strips under the rails,
  one n-well per pfet row, 1.2 um columns. Extracted wire (capacitors summed per net in
  build/extracted/pfd.spice, the same sum as pfd-layout-wire-load.md) fell from 936 to 467 fF in
  all, and on the reset loop from rstb 29.7, rst 21.5, uib 20.7, ui 16.1, r1 13.7 fF to 9.5, 6.3,
  9.2, 8.0, 5.0 fF. The reset at tt went from 550 to 282 ps (schematic 117 ps).
- Failed: most latch and buffer nets stay above the 4 to 5 fF aimed at (bu_ib 10.8, up 10.1,
  bu_s2 9.9, rstb 9.5, uib 9.2 fF).
- Cause: the kit cell's own source and drain strips and the channel crossings. A lone 15 um pfet
  extracts 2.5 fF between its full-metal source and drain strips and 1.1 fF from each strip to the
  substrate (3.9 fF a drain), 1.8 fF with li strips. Each terminal adds a lane of 1 to 4 um of m1
  at 0.23 um from its neighbours, and a shared gate or drain crosses the whole channel.
- Tried: 1.4 um columns (4 % less on each net, 13 % more area, dropped); li strips with one contact
  up to 2.6 um wide (6 to 15 % less, kept); tracks reordered so that long and complementary nets do not
  run side by side (uib 10.5 to 9.2 fF, kept).
- Not done: shared diffusion. At L = 0.15 the kit's generator alternates the gate contacts of an
  nf > 1 device between its two ends, and two nf = 1 cells abutted on one strip put their gate
  contacts 0.44 um apart, under li spacing, so either needs gates reached from the rail side.
  Folding would not lower the strip coupling per um of width anyway.
