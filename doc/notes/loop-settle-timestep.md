# loop: the settling run's error moved with ngspice's tolerance, not its time step

- Seen: shortened to 120 reference cycles (tt), the settling run at ngspice's default reltol (1e-3)
  and a 50 ps step ceiling gave 5.7 ps over the last 20 cycles, against 1.4 ps from a run at reltol
  1e-5 and a 25 ps ceiling. The largest difference per cycle was 14.7 ps, during the pull-in.
- Cause: the error in lock follows the charge that each up and dn pulse leaves on the filter, which
  ngspice integrates only to reltol. The step ceiling hardly matters (below).
- Fix: reltol 1e-4 with a 100 ps ceiling. Against the 1e-5 run it differs by at most 3.0 ps per
  cycle over the run and 0.5 ps over the last 20 cycles (1.7 against 1.4 ps), in 120 CPU seconds. A
  25 ps ceiling at 1e-4 gave the same figures (2.9 and 0.4 ps) in 210 s.
