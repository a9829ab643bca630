# blocks bench: the pump DC deck's error at ff with the drawn pumps

- Failed: CI run of ee1f770, blocks and loop benches at ff: "Error: 6.68089e+174, 2 out of range
  for ^ in line b.xpp.x156.x0.brbody" in the pump DC deck's first op, so both benches stopped.
- Cause: with the drawn pump_p the first op needs gmin stepping at ff, and a step drives the body
  source of pump_p's xhigh_po resistor (RZ) out of range. ngspice recovers by true gmin stepping, but
  the error voids the run. `.option gminsteps=0` avoided it and then converged to a wrong point at
  trim code 3 of the down sweep (-2.6 uA), which the bench refused.
- Fix: the deck runs at reltol = 1e-4. The op then converges without stepping, and every current of
  the six sweeps lies within 0.04 % of the recovered run's (hand runs of the CI deck at ff; gmin =
  1e-13 gave the same). Blocks bench at ff: bandwidth 1.95 MHz, phase margin 61.65 deg.
