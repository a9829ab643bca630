# Extracted pumps: five times the CPU in every bench

- Failed: with pump_p and pump_i simulated from signoff's extraction, one spe sample at ss took 214
  to 290 CPU s against 43 to 48 on the schematics (lead's run /tmp/run-lead/spe_ss, 10 samples,
  43 CPU minutes for the corner). Over three corners the spe bench alone would take about 125 of
  CI's 240 core-minutes.
- Cause: Magic extracts every finger of a drawn array as a transistor of its own. pump_p's 87
  schematic devices (arrays written with mult = m up to 48) became 717 transistors, pump_i's 32
  became 112. The capacitors (908 in pump_p) cost little beside them.
- Fix: `make pex` takes Magic's extraction through each block's analog configuration (`signoff
  extract`, which matches the layout to the schematic first) and writes build/pex/CELL.spice with
  the fingers of each array merged into one transistor with mult = m = N (layout/merge.py: same
  model, gate, bulk, width and length between the same two nets; areas and perimeters averaged, so
  the totals stay; capacitors and passives untouched). cusp_fabric.toml names it with `extracted`,
  which signoff matches to the schematic again. pump_p is 86 transistors, pump_i 33, the PFD 157.
- Check: the lpf bench at tt gives the same figures on either netlist (8.667 MHz pole, 1.047 pF on
  vp); an spe sample at ss takes 59 to 68 CPU s. The kit's mismatch divides by the square root of
  mult, as for the schematic's arrays, so a merged array draws one sample where the fingers drew one
  each: sample by sample the figures differ, not in spread.
