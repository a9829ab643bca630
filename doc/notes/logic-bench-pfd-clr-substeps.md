# Logic bench: pfd_clr between ref edges after a return (review X3)

- Failed: with one missing edge and the next edge half a period late, the bench read vi's step as
  1.50 periods of I_I on C_I (−77.4 mV), while the RTL clears the PFD one div_out pulse after the
  divided edge without ref (logic bench, tt parameter set with f rising with vi, model, RTL of
  bf5d0eb).
- Cause: the model was stepped in 100 ps pieces only in the first slots of a gap. The divided edge
  that found no ref came just after the missing edge's slot, in the slot that ends at the returning
  edge, which ran whole with the reference running again. The model kept dn on to the returning edge.
- Fix: with loop_en = 1 the model stops at ref's falling edge and at every falling edge of div_out,
  the only edges at which pfd_clr changes between ref rising edges, and takes the RTL's pfd_clr
  there. Each case checks that every change of pfd_clr with the loop closed reached the model at its
  own time. The same case reads 0.43 periods (22.0 mV), one div_out pulse.
- A stop that fell on the slot's own time, in the read-only phase, stopped w1_gap_in_lock_20us with
  a cocotb error on the parameter set with f falling with vi. Such a stop is now taken 1 ps later.
