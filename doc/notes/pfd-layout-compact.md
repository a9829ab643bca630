# pfd layout: the compact drawing still leaves 4 to 14 fF on the reset loop's nets

- Redrawn: two strips (latches and reset facing the divider, output buffers facing the pumps), each
  an nfet row, a channel of m2 tracks and a pfet row, no guard rings, tap strips under the rails,
  one n-well per pfet row, 1.2 um columns. At the first sizes the extracted wire (capacitors summed
  per net in build/extracted/pfd.spice, the sum of pfd-layout-wire-load.md) fell from 936 to 467 fF
  in all, rstb from 29.7 to 9.5 fF and uib from 20.7 to 9.2 fF, and the reset at tt from 550 to
  282 ps (schematic 117 ps).
- At pfd-size's sizes (e22f0ad, devices up to three times wider, RD 1.8 um long) the reset is 158,
  208 and 122 ps at tt, ss and ff (extracted, pfd_skew after 2b1b64a), against 138, 183 and 108 ps
  by hand with 5 fF on every net.
- Failed: the reset loop's nets stay above 5 fF (rstb 13.9, uib 12.9, ui 10.2, rst 9.7, r1 8.1 fF).
- Cause: about half is the kit cell's own source and drain strips, which grow with the width. Each
  cell extracted alone gives rstb 6.8, uib 5.5, ui 4.3, rst 4.1, r1 3.5 fF. A lone 15 um pfet puts
  2.5 fF between its full-metal source and drain strips and 1.1 fF from each strip to the
  substrate, 1.8 fF a drain with li strips. The rest is drawn wire (rstb 7.1, uib 7.3, ui 5.8 fF):
  every terminal's m1 lane at 0.23 um from its neighbours, a shared gate or drain across the whole
  channel, and uib and ui climbing about 16 um from the latch strip to the buffer strip.
- Tried: 1.4 um columns (4 % less on each net, 13 % more area, dropped); li strips with one contact
  up to 2.6 um wide (6 to 15 % less, kept; the extraction carries no resistance, and such a strip
  adds up to about 65 ohm); tracks reordered against coupling and for short lanes (a few %).
- Not done: shared diffusion. At L = 0.15 the kit's generator alternates the gate contacts of an
  nf > 1 device between its two ends, and two nf = 1 cells abutted on one strip put their gate
  contacts 0.44 um apart, under li spacing, so either needs gates reached from the rail side.
  Folding would not lower the strip coupling per um of width anyway.
