# pfd layout: the skew row misses on the schematic too

- Failed: the pfd_skew row (blocks.measure_pfd's PFD-into-the-pumps deck, worst pair, at most 5 ps)
  reads 7.86, 8.83 and 7.06 ps at tt, ss and ff on the schematic (`signoff sim signoff/pfd.toml
  pfd_skew --schematic`, dn ahead of up) and 7.64 and 5.60 ps at tt and ff on the extracted PFD.
- Cause: not the drawing. The halves are mirror images and extract to the same capacitance net for
  net (up 16.1 against dn 16.1 fF). The deck sets ref and div together and times each output from
  its own input, so the skew is the one left by the swapped pump loads, which pfd-pumps-swap.md
  records for this deck (-7.3, -8.9 and -7.1 ps) while the pump bench's lock deck reads 0.2 to
  1.7 ps.
- Fix: none here; the row stays as the brief defines it and the miss is reported.
- Later: the cause was the deck, not the PFD. Its inputs carried unequal wire (10 fF on ref, 5 fF on
  div), so ref's edge at the pin was slower and read as skew (pfd-skew-bench-inputs.md). With every
  input loaded alike the PFD's own skew is under 1 ps, and the row passes on the redrawn PFD.
