# pump_p layout: vr and rp2 shorted to vdd

- Failed: LVS with Magic DRC clean: vr and rp2 merged into vdd, MPRSN (W = 1 um) dropped as a
  shorted device.
- Cause: the gate strap height came from `$w / 2`, which Tcl evaluates as integer division for
  w = 1, so MPRSN's vdd gate strap was drawn 0.5 um low, over its source and drain columns. Touching
  metal of one layer merges, so DRC could not see it.
- Fix: every half width in pump_p.tcl is `/ 2.0`. LVS passes.
