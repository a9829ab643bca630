# pump: the pumps settle 1.75 us after pdn and cp_en, not 0.76 us

- Failed: the first spe run with the PFD cleared (tt, no mismatch) closed the loop 1 us after pdn fell
  and cp_en rose. pump_p's vbp was still falling and the replica node vr sat 0.5 V above vp, so vp rose
  75 mV in the first cycle after the close and the fit's slope came out negative.
- Cause: after cp_en, pump_p's vbp falls from vdd to its end value (0.59 V) over about 1.2 us, and the
  matching amplifier settles only after it. With the filter preset and the PFD cleared, v(xpp.vr) comes
  within 1 mV of its end value 1.3 us after cp_en with the bias already running, and 1.75 us after pdn
  and cp_en together (transients of 2.5 us and 4 us, tt). At ss (125 C, 1.71 V) it takes 1.82 us
  after pdn and cp_en (5 us transient).
- Fix: both benches switch pdn and cp_en together and close the loop 2.5 us later. Each prints
  settle_mv, the movement of vr over 200 ns before the close (before the tank starts, in the pump
  bench).
- Open: the sequencer's 1 us bias settle and the 0.76 us in spice/cusp_pll.spice are short of this.
