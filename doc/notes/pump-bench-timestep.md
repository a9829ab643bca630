# pump bench: timestep too small with the real PFD and oscillator

- Failed: the pump and spe lock deck stopped at 30 ns ("timestep too small", node the source of an lvt
  device in pump_i's dummy-node buffer) once the real pfd and vco cells were in it (tt).
- Cause: ngspice's default tolerances (reltol 1e-3) at the simultaneous ref and div edges, with the
  pump_i buffer's small internal nodes; gear integration and rshunt did not help.
- Fix: `.option reltol=1e-4 abstol=1e-14` in the lock deck (the loop bench already ran at reltol 1e-4).
