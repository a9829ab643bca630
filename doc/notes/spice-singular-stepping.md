# benches: a singular matrix inside gmin stepping failed the loop bench at tt

- Failed: with the new pump_p the loop bench stopped at tt in its PFD deck ("singular matrix: check
  node xpp.xrz.x0.t1"). ngspice's gmin stepping failed, source stepping met a singular matrix at one
  source level inside the zero resistor's model, and the transient's own operating point was then
  found ("Transient op finished successfully"); the data were complete.
- Cause: `spice.run` failed a run on any line naming a singular matrix, also one inside an
  operating-point method that a later method completes.
- Fix: `spice.failures` keeps a singular matrix as a failure unless a later line reports the
  operating point found; errors, a too-small time step and aborted runs fail as before
  (tests/test_spice.py). The loop bench then ran at tt, ss and ff.
