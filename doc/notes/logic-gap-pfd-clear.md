# Logic bench: the PFD's clear in a gap seen a slot late

- Failed: with ref stopped in lock, the logic bench read vi's step at the gap as −43.8 mV, a whole
  reference period of I_I on C_I (24.1 µA × 10 ns / 5.5 pF in the tt parameter set), and one of the
  20 return phases failed the step limit, while the reference watch clears the PFD about 2 ns after
  the divided edge that finds no ref.
- Cause: the bench handed the RTL's outputs to the model once a ref slot. pfd_clr rises with no ref
  edge, 2.08 ns into the slot, so the model kept dn on until the next slot boundary.
- Fix: for the first 10 slots of a gap, while pfd_clr is still low, the bench runs the model in
  100 ps steps and hands it pfd_clr as soon as the RTL raises it (`FINE_PS` in
  `benches/logic_tb.py`). vi's step then reads −9.2 mV at every phase, one div_out pulse of I_I on
  C_I. A copy of the bench without the sub-steps gave −43.8 mV again (logic bench, tt parameter set,
  model).
