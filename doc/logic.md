# The logic around the loop: its description (not built yet)

The SystemVerilog logic (sequencer, band search, lock detect, registers, bandwidth trim) follows the
plan's "Logic" section. It is not built in this repository yet; these rules, from the second review of
the plan (docs/review.md, S1 and S2), are part of its description and bind the logic when it is built:

- Calibration failure (S1). After the four search windows, raise cal_fail only when the kept band's
  count misses W by more than that band's measured half-range, with nothing subtracted; a window with a
  count under W/2 ("no edges") also raises it. The lock time-out (four windows after the loop closes)
  stays the second check, so a band that truly cannot reach the target is still caught.
- Lock needs vi in the window (S2). Two comparators on vi (at the low and high ends of the pumps'
  compliance window) give a flag `vi_ok`. Lock is claimed only with the count test, lkw = 1 for 64
  cycles and vi_ok; losing vi_ok is a loss of lock. The comparators are an analog part to add to the
  filter or bias block; their outputs go to the logic with div_out and lkw.
