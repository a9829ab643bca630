# Bench library: DC sweeps ran 20 times slower under HSPICE compatibility

- Failed: the pumps' match sweep (141 points, bias cell and both pumps) took 76 CPU s at tt, which put
  the vimon bench at 80 to 120 CPU s a corner against a budget of 90 s.
- Cause: with `ngbehavior=hsa` every point of a .dc sweep with the bias cell went into gmin stepping.
  Without it the same sweep took 4 s, and the currents moved by at most 54 nA of 300 uA.
- Fix: `spice.run(..., hsa=False)` runs ngspice with `-n` and the other start-up lines as defines;
  the match sweep uses it. Transient decks keep the kit's compatibility mode.
