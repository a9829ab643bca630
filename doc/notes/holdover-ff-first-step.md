# Holdover bench: first time step at ff

- Failed: in the CI run of 21c570c the holdover bench stopped at ff on its mid-window point
  (vi from 0.945 V): "Timestep too small; time = 2e-14 ... trouble with node vs_set#branch", after
  an operating point found by dynamic gmin stepping. The low and high points ran. The CI run of
  be9b21e printed no figure at ff either.
- Cause: the bench's gmin of 1e-15 S, which keeps ngspice's junction conductances off vi, leaves
  the first transient step of the whole deck at ff on the edge of failing: with a nodeset on
  vpre_f (the node that the preset source drives through its switch) the mid point ran and the
  high point failed the same way at vpre_rst. With gmin at 1e-14 the CI run's own mid deck ran (by
  hand, `ngspice -b`, schematic, 457 rows), and so did the high deck with the nodeset; gear
  integration failed as trap did.
- Fix: gmin 1e-14 and the nodeset on vpre_f at the preset level (it guides only the operating
  point). At 1e-14 ngspice's conductances put about 2 pA on vi at tt, 0.1 ppm in 10 us through
  K_I, against the row's 100 ppm.
- Result: the holdover bench (`signoff sim signoff/cusp_fabric.toml holdover --corner C -j 1`, three
  corners side by side after that CI run, schematic) ran every point: 0.231 / 655.7 / 0.128 ppm at
  tt / ss / ff, against 0.183 and 655.6 ppm at tt and ss in the CI run.
- Failed again in the CI run of 4a7e377, after pump_i's dn pfets went on wells at vi and vx: the
  mid-window point at ff, "initial timepoint: trouble with node vs_set#branch". By hand on that
  run's deck (20 ns, `ngspice -b`): a nodeset on vi at the preset level ran, and so did a 1 ps
  step; the bench takes the nodeset (it guides only the operating point). Hand runs of the bench
  then ran every point: 0.3022 / 3.25 / 0.04683 ppm at tt / ss / ff (0.3151 / 3.25 at tt / ss in
  the CI run without it).
