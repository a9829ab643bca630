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

## The pumps on from the operating point (review W7)

- Changed: the pump and spe benches no longer switch pdn and cp_en during the run: both are set in
  the operating point, so the bias, pump_p's vbp and the matching amplifier start at their own DC
  state, and the loop closes 400 ns after the start instead of 2.5 us after the enable (room for the
  tank's release 100 ns before the close and the 200 ns watch before it). settle_mv, vr's movement
  over those 200 ns, read 5.2e-07 mV (spe, tt sample 1), 3.2e-07 mV (ss sample 9), 7.8e-07 mV (ff
  sample 3) and 0 (pump bench, ff) against 3.4e-05 mV and more after the 2.5 us start.
- Figures with it (schematic, each run beside three to six others): spe tt sample 1 15.85 / 13.29 /
  -3.277 ps (worst, low end, high end), as in the CI run of 21c570c; the pump bench at ff spur
  -62.03 dBc against -62.13 and skew 0.991 ps.
