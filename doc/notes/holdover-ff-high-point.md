# holdover: the high point's first time step fails at ff after the varactor change

- Failed: the holdover bench at ff (schematic, `signoff sim signoff/cusp_fabric.toml holdover
  --corner ff`, on the merge of x1-vco 8d65be5 and x7-wiring d939a8d, 2026-12-21 22:51) stopped on
  its high point (vi from 1.389 V): "Timestep too small; time = 4e-14 ... trouble with node
  vpre_rst#branch", after an operating point that needed dynamic gmin stepping. The low and middle
  points ran (0.501 and 0.945 V). The same bench met its row at tt (0.18 ppm) and ss (1.13 ppm).
- Cause: not found. The failure is the one of `holdover-ff-first-step.md` at another point: the
  whole deck's first transient step at ff sits on the edge of failing after gmin stepping. The
  circuit around vi changed since that fix (varactor gates on vi, vsb from a replica follower in
  the bias cell, the PFD and pumps from `spice/pfd_pumps.spice`).
- Fix: open. The ff row of holdover_drift was not asked of this branch and was not measured again;
  a start for the nodes that gmin stepping settles (as the nodeset on vpre_f did) is the first
  thing to try.
