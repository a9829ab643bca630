# CI: 248 core-minutes against a budget of 240

- Failed: the CI run of 2026-12-20 took 247.8 core-minutes (2508 s on 8 cores). spe (47.0 against
  35), blocks (31.1 against 25), divider (18.6 against 15), pump (27.1 against 25) and the faults
  (about 30 against 23) ran over their shares; loop (72.2) and vco (18.6) stayed within theirs.
- Cause: the benches cost 20 to 40 % more CPU side by side than alone (divider at ss: 253 s alone,
  414 s in CI; blocks at ss: 421 s and 573 s), and the model-row fault reruns the blocks bench at
  three corners. A second run with `signoff run -j 4`, so that no more processes ran than cores,
  gave the same CPU per bench (vco 388 / 329 / 343 s, spe 3167 s for 30 samples) and a longer run, so
  it was stopped and the default kept.
- Where the time went: the blocks bench's measurement runs nine times in CI (blocks and the model-row
  fault at three corners each, and inside the loop bench at three corners), and 32 oscillator points
  of 12 to 16 s make up about 420 of its 600 CPU s a corner. The spe bench spends most of its 90 s a
  sample on 44 cycles at each window point, which the matching amplifier's slow ring needed.
- Fix: the oscillator's second settling pass is 28 ns instead of 32 and its count 7 ns instead of
  10. At 24 ns and 7 ns the vco bench gave the same band ends at tt, ss and ff (within 0.1 %), count
  drift at most 20.8 ppm and gate offset at most 2.46 mV against the 100 ppm and 3 mV checks, and 16
  ns failed the drift check at ss, so 28 ns keeps a margin. The blocks bench at ff then took 446 CPU s
  (598 s in the CI run's fault run) with bandwidth and phase margin within 0.4 %. Once pump_p's
  matching loop settled within about 70 ns (pump_p-matching-ring.md), the spe bench's segments went
  from 22 to 13 cycles each: at ss a sample then took 72 CPU s against 89 s.
- Result: the CI run of commit 1addbec took 252.6 core-minutes, more than before, because the new
  PFD output stage and pump_p's faster matching loop made the pump bench's lock run with the
  transistor oscillator about a quarter longer (pump 34.7 core-minutes against 27.1; 1054 s at ff,
  over half its 30-minute time-out), while vco (19.8), blocks (28.8) and spe (43.6) moved little in
  CI. Still open. The blocks bench's measurement runs nine times (blocks, the model-row fault and
  the loop bench, three corners each), about 85 core-minutes in all, and the pump bench's lock run
  is taken with reltol 1e-4 throughout; those are the next places to cut.
- Tried and dropped: settling passes at 14 ps steps instead of 10 gave the same band figures, but no
  lower CPU (vco bench 342 / 317 / 414 s at tt / ss / ff, three corners side by side).
- Second fix: the blocks bench's oscillator points start from a settled point of their band. Each
  band is settled once at vpre from a kicked tank (6 + 28 ns, as before); its window ends, its
  quarter points and its K_P points start from that state, with vi and vp moved to the point and the
  varactor gates at vgb, and settle for 12 ns before the 7 ns count. Against a 6 + 100 ns reference
  (band 7 at the window's high end, band 2 at its lower quarter, band 0 at its low end; ss and ff,
  a hand-run script calling `vco.measure_point` both ways, not committed, 2026-12-20, schematic)
  the chained points read 0.05 to 0.71 MHz high and the kicked
  6 + 28 ns points 0.02 to 0.67 MHz low; 24 ns instead of 12 did not bring the chained points nearer.
  The blocks bench (`signoff sim ... blocks`, by hand, beside other runs) then took 366 CPU s at ss
  and 428 s at ff (against 535 and 632 in CI), with
  bandwidth within 0.5 % and phase margin within 0.25 degrees of the CI run of 1addbec and the same
  band, trim and lock time. The same measurement runs inside the loop bench and the model-row fault.
- The pump bench's lock run now releases the tank 100 ns before the close instead of 200 ns and
  measures 9 cycles after 2 instead of 10 after 5: 210 ns of running oscillator against 350 ns. At ff
  the bench (`signoff sim ... pump`, by hand, beside other runs) took 507 CPU s (the lock run 446 s wall) against 828 s in CI; the figures moved within the
  beat of the running oscillator with ref, which makes pump_p's charge a cycle swing by 12 to 22 fC
  with a period near three cycles at every corner (lock runs of the CI run of 1addbec): charge
  -6.9 / -2.4 / -6.7 fC a cycle against -6.4 / -3.1 / -6.3, spur -63.4 / -69.9 / -62.3 dBc against
  -63.6 / -70.1 / -61.6 (tt / ss / ff). Nine cycles hold about three beats. With the tank released
  later, vi is 21 mV over its preset at the close at ff (8 mV at 200 ns), since the running tank lifts
  vi through the varactors and the preset pulls it back with about 60 ns; the lock run keeps vi where
  the close leaves it (0.961 V against 0.951 V at ff).
- Result: the CI run of commit b45d205 took 190.3 core-minutes (1866 s on 8 cores) with a copy of
  shared beside it and 178.1 (1778 s) with nothing beside it, with the same figures; the longest
  runs were the loop bench's (at most 850 s of 60 minutes) and the pump bench at ff (561 s of 30).

## On the slower machine, with the review's repairs

- Failed: the CI run of be9b21e (pump_i at 50 uA, the PFD's dns, the holdover bench, the new logic
  cases), on a clean clone on this session's machine, 8 cores: the pump bench took 1393 / 1192 /
  1618 s of its 30-minute time-out at tt / ss / ff, against the 40 % that review W7 asks, and the
  benches' CPU put the total well over 240 core-minutes.
- Cause: this machine runs the same benches about 2.3 times slower. The vco bench, whose cells did
  not change, took 771 / 802 / 907 CPU s at tt / ss / ff against about 350 s a corner in the CI run of
  b45d205; the spe samples 262 to 321 CPU s against about 146. The loop bench's settling and
  ten-cycle runs also grew with the new pump_i: a hand run of the three corners side by side took
  130 core-minutes and 1658 s of wall time (475 to 525 CPU s of it the blocks measurement).
- Left open: the cuts W7 asks for. The places, largest first: the loop bench's settling run with
  the new pump_i (find which node sets its time step), the pump bench's lock run (210 ns of running
  oscillator at reltol 1e-4), the spe bench's segments, and the blocks measurement that runs nine
  times (blocks, the model-row fault and the loop bench at three corners each).
- The divider bench's runs take 25 steps an input cycle instead of 50, stop half a divided period
  after the last counted edge instead of a whole one, and save only the vectors they write. The lock
  run and its window probes go on one ngspice and the other four points on the second from the
  start, so no point waits for the lock run. The six runs of a corner wrote 27833 / 28460 / 28023
  rows at tt / ss / ff against 58081 / 59333 / 58047 in the CI run of be9b21e. By hand, the CI run's
  2.4 GHz deck at tt took 18032 Newton iterations at 25 steps against 30679 at 50, and at 12.5 steps
  the mc latch's edge moved by 11.5 ps, so that was dropped.
- The bench (`signoff sim signoff/cusp_fabric.toml divider --corner C -j 1 --out
  build/h_divider/new_C`, schematic, beside other helpers' runs at a load of 20 to 29 on 8 vCPUs)
  took 563 / 549 / 724 CPU s and 550 / 593 / 613 s wall at tt / ss / ff, against 1001 / 981 / 1079
  CPU s and 1019 / 967 / 900 s in CI. Started side by side with the new bench under the same load,
  the committed script took 939 against 563 CPU s and 992 against 550 s wall at tt, and 1108 against
  681 CPU s and 1577 against 1026 s wall at ff (run folder build/h_divider/pair_ff, at a load near
  30, same figures as new_ff). So the CPU fell by about 40 % in each pair, while the rows written
  fell by 52 % and the Newton iterations by an estimated 45 % (the hand run above, with the
  shorter tail). Wall time at a load of 30 is no guide to CI.

  The divider figures of those runs are given here against the CI run's (schematic, units as
  printed). The largest move is the mc loop's, up 1.2 % at ff.

  | figure             | tt, CI | tt     | ss, CI | ss     | ff, CI | ff     |
  |--------------------|--------|--------|--------|--------|--------|--------|
  | div_count_err      | 0      | 0      | 0      | 0      | 0      | 0      |
  | div_fmax_ok_ghz    | 3.00   | 3.00   | 3.00   | 3.00   | 3.00   | 3.00   |
  | div_mc_loop_ns     | 0.433  | 0.437  | 0.559  | 0.562  | 0.334  | 0.338  |
  | div_mc_slack_ns    | 0.992  | 0.991  | 0.883  | 0.883  | 1.073  | 1.072  |
  | prescaler_power_mw | 6.434  | 6.433  | 6.301  | 6.301  | 6.680  | 6.680  |
  | counters_power_mw  | 0.556  | 0.556  | 0.446  | 0.446  | 0.742  | 0.743  |
  | divider_power_mw   | 6.990  | 6.990  | 6.747  | 6.747  | 7.422  | 7.422  |
  | div_reset_edge_ns  | 0.7999 | 0.8007 | 0.8148 | 0.8155 | 0.7862 | 0.7871 |
  | div_reset_edge_cyc | 1.165  | 1.167  | 1.201  | 1.203  | 1.132  | 1.134  |
  | div_reset_div_ns   | 3.1492 | 3.1510 | 1.0812 | 1.0819 | 3.0726 | 3.0751 |
  | div_count_first    | 0      | 0      | 5      | 5      | 0      | 0      |
  | div_out_width_ns   | 3.444  | 3.444  | 3.476  | 3.475  | 3.422  | 3.421  |
  | lkw_early_ns       | -0.478 | -0.476 | -0.755 | -0.754 | -0.353 | -0.352 |
  | lkw_late_ns        | 0.590  | 0.591  | 0.811  | 0.812  | 0.417  | 0.417  |
- spe bench (review W7): each window point now runs 10 cycles at zero offset and 10 at the 10 ps
  step instead of 13 and 13, which puts both readings 70 to 100 ns after the close or the step,
  after pump_p's matching loop (71 ns at worst). Read at those cycles, the CI run's own waveforms
  of be9b21e (30 samples) moved the worst window point by at most 0.62 ps (8 and 8 cycles: 0.85
  ps). The bench (`benches/spe.py` by hand on the CI run's header and cells of each sample,
  build/h_pump/spe_ss_s2, spe_ss_s6, spe_tt_s1 to s3, schematic, beside other helpers' runs) then
  gave, at ss, sample 2 -10.88 / -15.13 / -22.98 ps and sample 6 18.66 / 19.98 / 9.89 ps (low end,
  middle, high end) against -10.77 / -15.18 / -22.87 and 18.71 / 20.00 / 9.87 in CI, and at tt
  13.29 / 15.85 / -3.28, -6.21 / -7.74 / -19.40 and 3.36 / 8.25 / -9.52 ps (samples 1 to 3) against
  13.23 / 15.90 / -3.27, -6.22 / -7.85 / -19.60 and 3.36 / 8.27 / -10.22. The transient took 17 %
  fewer rows (13084 to 13379 at tt against 15767 to 16145, 12613 and 12772 at ss against 15160 and
  15370). The CPU, 244 to 272 s a sample at tt and 242 and 260 s at ss against 262 to 292 s in CI,
  was read at a load near 28 on the 8 vCPUs and is not a fair comparison. The 40 % that W7 asks
  of this bench is not reached.
- The pump bench is unchanged. Read on the CI run's lock waveforms, six measured cycles (two beat
  periods) instead of nine gave spur -64.39 / -71.86 / -62.13 dBc against -64.53 / -71.04 / -62.33
  (tt / ss / ff), the same skew, and 12.6 % fewer rows (36997 against 42354 at ff). A 2 ns step
  limit while the tank is held would take about 3600 of the 4936 rows before the tank starts. Both
  were run with `signoff sim ... pump` at the three corners (build/h_pump/pump_{tt,ss,ff}), and
  every run passed its 30-minute time-out at a load near 27 with about 5 CPU minutes done, so
  neither is in.
- Tried and dropped, each on a CI run's own deck by hand (spe tt sample 1 unless named). With
  reltol 1e-3 the deck ran without a stall in pump_i's follower and took 9914 accepted steps
  against 16145, but read 17.5 / 55.1 / 2.7 ps against 13.2 / 15.9 / -3.3. abstol 1e-12 (72535
  iterations against 73418) and itl4 = 40 (the same 73418) saved nothing, so the 3515 rejected
  steps are truncation-error rejections. A `.save` of only the vectors read took the same CPU (301
  against 297 s), and 398 MB against 466 MB resident in the pump lock deck at ff. ngspice does not
  take a reltol changed at a `stop` and `resume`. T_PRESET cannot shrink, because vi is still 16 to
  29 mV from its preset after 600 ns (ss sample 2). The pump bench's oscillator gain runs (33 CPU s
  each at ff) read K_P and K_I 0.5 and 1 % lower over 20 to 30 ns than over 20 to 40 ns, as the
  tank still drifts by 0.1 MHz a ns, and were kept.
- blocks and vco (W7): the oscillator's settling passes run at 20 ps steps instead of 10 (only their
  end state is kept; the count stays at 7 ps). In the vco bench the inner K_I levels and the K_P
  points start from the band end nearer in vi; the band ends stay kicked, because the high end
  chained from the low end (a whole window's step, 8 ns chain) read up to 485 ppm high with a count
  drift of 77 ppm at tt. The blocks bench's pump deck runs without HSPICE compatibility, which put
  every DC point into gmin stepping: its currents agreed within 1e-8. The PFD deck's edges come at
  2, 12 and 22 ns and the run ends 2 ns after the last, and the divider deck runs 34 oscillator
  cycles after the release instead of 40.
- Hand runs of band 3 at tt (centre and both window ends, `vco.measure_point` on the CI run's decks,
  schematic): 20 ps settling moved the points by 10 to 36 ppm, and 8 ns chains with 20 ps by 36 to
  67 ppm (K_I between centre and ends within 0.14 %); the second settling pass at 14 ns instead of
  28 moved the centre by 746 ppm with 87 ppm of drift, and a 1 ns skip before the count doubled the
  drift, so both were kept. The second pass took 7814 Newton iterations at 20 ps against 10785 at
  10 ps, and an 8 ns chain pass 2308 against 4711 for 12 ns at 10 ps (ngspice `rusage`).
- Benches with the 8 ns chain (`signoff sim signoff/cusp_fabric.toml blocks|vco --corner C -j 1
  --out build/h_blocks/NAME`, schematic, six at once beside other helpers' runs, load average about
  25): blocks at tt / ss / ff gave bw 1.932 / 1.929 / 1.872 MHz (CI 1.940 / 1.940 / 1.891), pm 63.68 /
  63.56 / 61.75 degrees (63.64 / 63.52 / 61.86), lock 9.29 / 9.03 / 9.03 us (9.28 / 9.03 / 9.03) and
  the same band and trim. At ff the bandwidth was 1.005 % low, because K_P from the chained points
  read 1.1 to 1.2 % low, so the chain pass went back to 12 ns. The PFD's skew moved from -6.333 to
  -6.107 ps at ff (unchanged at tt and ss), and the divider and lock-window figures did not move.
  Time points written fell from 103028 / 102879 / 103912 to 71072 / 69678 / 74931 (oscillator 88576
  to 56934 at ss, PFD 6041 to 4838, divider 3417 to 3061). CPU was 878 / 804 / 1158 s against 1085 /
  996 / 1154 s in CI, read under a heavier load than CI's, so it does not show the cut.
- The vco bench at ss (8 ns chain) gave the same band ends within 0.05 %, K_I within 0.1 % and the
  same start-up (109.8 ns); its points wrote 55068 time points against 101752, and the start-up run
  30805 as before (CPU 710 s against 771, under that load). The chained inner levels read about
  0.5 MHz higher, as chained points do, which moved the K_I spread from 39.1 to 40.7 %.
- With the 12 ns chain, blocks at ff (same command, `--out build/h_blocks/blocks_ff`, load falling
  from about 25 to 3 during the run) gave bw 1.899 MHz (CI 1.891, +0.42 %), pm 61.96 degrees (61.86),
  lock 9.03 us, band 2 and trim 5, K_P within 0.5 %; 80989 time points against 103912 and 966 CPU s
  against 1154. Not run with the 12 ns chain: blocks at tt and ss. The vco bench at tt and ff (8 ns
  chain) ran past the 30-minute time-out with six of these benches and other runs on the machine, so
  it still needs a run at tt and ff on a quiet machine.
- Loop bench, where the time goes (review W7, CI run of be9b21e, tt): after the blocks measurement
  the bench took 2614 CPU s and 1641 s of wall time, 2451 / 1602 at ss and 2591 / 1579 at ff. The
  ten-cycle chain (tank passes, fit run, first-edge run, then ten_plus and ten_minus one after the
  other) set the wall time, 27 minutes against 22 for the settling run beside it. The settling run
  took 47962 steps, about 220 a reference cycle: some 100 at its 100 ps largest step between the
  edges, 80 in the 0.75 ns after ref's rising edge and 40 around the falling edges. The ten-cycle
  runs sit on their 8 ps largest step (15537 steps for 123 ns) at 3.6 Newton iterations a step, and
  each starts with an operating point in gmin stepping (938 iterations, 58 of ten_first's 219 s in
  a hand run with `rusage`, beside other runs). ten_plus and ten_minus cost no more a nanosecond
  than ten_first; ten_first costs more, because its operating point falls on only 23 ns.
- Loop bench, cuts: the fit run counts over 2 to 12 ns and ends at 12.5 ns (loop-start-frequency.md),
  1576 steps against 2889, and the decks save only the vectors the bench reads. Hand run of the part
  after the blocks measurement on the CI run's tt blocks (a script calling `loop.closed_loop`, not
  committed, schematic):
  fit run 2.39474 GHz, start vi 0.786552 V against 0.787214, first-edge run 2.39988 GHz against
  2.40000 and its first divided edge at 21.1028 ns against 21.1018. ten_plus and ten_minus of that
  run passed spice.run's 1800 s limit beside about 30 other ngspice runs; their decks, rerun by hand
  side by side (9.1 min wall each), gave tr_count_err 0, tr_first_err_ps 19.995, tr_correction_pct
  86.53 against 87.74 and power_mw 19.173 against 19.173. ss and ff were not rerun, and no whole
  bench was run.
- Loop bench, tried and dropped: a 500 ps largest step in the settling run (CI run's settle decks,
  by hand, 2026-12-21) held the rows, settle_err_ps 13.31 / 4.59 / 3.26 and agree_pct 8.70 / 4.48
  / 6.11 at tt / ss / ff, but it took 35270 accepted and 11280 rejected steps at tt against 47962
  accepted, 17.9 CPU minutes beside other runs against about 19 in CI, and agree_start_ps rose to
  5.2 from 0.21 at tt. The rejected steps at the edges take back what the quiet part gives, so the
  step stays at 100 ps. An 8 ps step is kept in the ten-cycle runs, because at 12 ps
  (2007 steps against 2889, 22 % fewer iterations) trap's phase error put the oscillator 3.6 MHz
  lower (2.39636 against 2.39999 GHz, ten_first at tt by hand), 0.15 % against a start-frequency
  row of 0.2 %. abstol 1e-10 with vntol 1e-5 saved 4 % of the iterations. trtol 70 with reltol
  1e-4 took 14475 steps instead of 47962 but moved the divided edges before the loop closes by 65 ps
  (agree_start_ps 65.4 against 0.21, agree_pct 57.8 against 7.4, settle_err_ps 11.28 against
  13.40; settle deck of the CI run at tt, by hand). Fewer settling cycles fail too: the CI run's own
  ss waveform cut at 190 and 180 cycles gives settle_err_ps 5.40 and 6.29 against 4.68, since ss
  still drifts by about 0.5 ps every ten cycles at the end.
- Loop bench, left open: the 40 % cut. The part after the blocks measurement still takes about 27
  minutes of wall time, set by the ten-cycle chain, since ten_plus and ten_minus can run side by side
  only once the settling run has ended. The places that remain are the operating point of the four
  whole-deck runs and the first-edge run's time after its edge (12 ns at ff).

## The machine's throughput

- Seen: eight copies of one oscillator point's deck (`vco_mid3_s1.sp` from a vco bench run at tt, 20
  ns of transient), started together by hand with nothing else running, took 17.0 to 20.7 CPU s
  each, against 9.6 s for one alone, 9.5 to 11.5 s with four at once and 13.3 to 17.5 s with six
  (2026-12-21, 09:15 to 09:20). The eight vCPUs give the throughput of about four cores, so a CPU
  second read while more than four ngspice runs share them counts up to twice the work. Four copies
  pinned to four vCPUs with taskset took 15.4 to 19.4 s, so pinning does not help.
- Seen: the same deck alone took 15.1 s at 10:48 and 19.1 s at 11:03 (three bench runs beside it),
  so the host's speed itself moves by up to two over a morning. CPU seconds of two runs compare only
  when they ran side by side.
- Cause of part of the CI run's 601.5 core-minutes: `signoff run` took all eight cores (-j 8) and
  most benches run two ngspice at once, so up to sixteen ran together.
- Changed: `.ci/run` and `make signoff` run at most four bench runs at once (`-j 4`, or nproc if
  fewer). The loop bench runs ten_plus and ten_minus beside the settling run (three ngspice at most),
  so its wall time after the blocks measurement is the settling run's. `spice.run` has no time limit
  of its own, so only signoff's time-out ends a bench; under load its 1800 s ended the loop bench's
  ten-cycle runs in a helper's run. A deck run without HSPICE compatibility (the pump DC and match
  sweeps) took its start-up lines as command-line defines, which ngspice reads as strings, so it ran
  two threads: the lines now head its `.control` section.
- Changed after the helpers' runs: the pump bench measures 6 cycles instead of 9, two beats of the
  charge a cycle with the running oscillator. Read on the CI run's lock waveforms of be9b21e, that
  gave spur -64.39 / -71.86 / -62.13 dBc against -64.53 / -71.04 / -62.33 (tt / ss / ff) and the same
  skew. With the tank also released 70 ns before the close instead of 100 (a bench run at ff,
  `signoff sim ... pump --corner ff -j 1`, beside three other bench runs, schematic) the lock run
  wrote 31770 rows against 42354 and gave spur -61.8 dBc and skew 0.988 ps, but pump_i's charge a
  cycle moved from -0.47 to +0.02 fC and its ripple from 51 to 71 uV, as vi was still settling from
  the tank's release, so the 100 ns stays.
- Result: the CI run of 21c570c (clean clone, copy of the shared folder beside it, empty HOME,
  CI=true, at most four bench runs at once, started 11:27 while the host ran at about half its
  morning speed) took 6665 s of wall time and 532.3 core-minutes, against 601.5 for be9b21e. The
  loop bench took 2059 / 1983 / 2169 s (57 to 60 % of its 60 minutes), the pump bench 1003 / 806 /
  1136 s (45 to 63 %), the blocks bench at ff 711 s (39.5 %) and the lpf_cp_length fault's blocks
  runs at ss and ff 799 and 889 s (44 and 49 %); every other run stayed under 30 %. The spec group
  took 5345 s and the faults 1295 s, as each fault got one core. Still open.
- Where the time goes now: the loop benches start only after the 30 spe samples (signoff takes the
  benches in the order of the rows) and set the end of the spec group; each is its blocks measurement
  and then its settling run, about 21 minutes alone for 2 us at 220 steps a cycle, which no cut of
  the step or the cycles tried here shortened with the rows held. The pump bench's lock run
  simulates 2.4 us of preset at 500 ps steps before the tank runs, and each spe sample 2.5 us of
  preset at 1 ns steps before its first close. The lpf_cp_length fault reruns the blocks bench at
  three corners; a fault aimed at a shorter bench would save most of it.
- Failed: the first CI launch of this session (clean clone of 2961aa0) stopped at `make test`, as
  tests/test_measure.py still asserted the command-line defines that `spice.run` no longer passes.
  Fix: that test now asserts the bare command (21c570c); the whole suite is run before a CI launch.

## Third round (2026-12-21, afternoon)

- Changed, each against the CI run of 21c570c's own decks or figures (schematic; hand runs with one
  to six other ngspice runs beside them, host at its faster phase: the reference deck took 10.3 CPU s
  alone at 15:17):
  - The pump and spe benches set pdn and cp_en in the operating point instead of switching them 5 ns
    in, and close the loop 400 ns after the start instead of 2.5 us after the enable
    (pump-enable-settling.md). spe tt sample 1 (`benches/spe.py` on that run's header and cells) read
    15.85 / 13.29 / -3.277 ps, the CI run's figures to the digit, with 11212 rows against 13379.
  - Tried, run in CI and dropped: the spe deck's largest step at 5 ns instead of 1 ns. By hand it
    held spe tt sample 1 (15.86 / 13.30 / -3.278 ps, 9873 rows, 178 CPU s against 197 for the 1 ns run
    beside it), ss sample 9 (24.35 / 18.81 / 5.131 ps against 24.39 / 18.82 / 5.091 in CI, 180 CPU s
    against 213) and ff sample 3 (8.282 against 8.325 ps). In the CI run of 757d998 ff sample 2 read
    14.46 ps; the old bench on that run's header and cells gave 12.90, the new start with 1 ns steps
    12.90 (-4.737 / -5.529 / -12.90 at the low end, middle, high end) and the old start with 5 ns
    steps 14.46, so the step, not the start, moved it. Cause: each cycle's vi is averaged over the
    2 ns before its bound, and 5 ns steps leave one or two points there. The step is 1 ns again.
  - The pump bench with the new start (`signoff sim ... pump --corner C -j 1`): spur -64.17 / -69.89 /
    -62.03 dBc at tt / ss / ff against -64.39 / -71.86 / -62.13, skew 1.70 / 2.83 / 0.99 ps against
    1.69 / 2.91 / 1.00, pump_p's charge -5.68 / -3.57 / -6.12 fC a cycle against -5.71 / -2.59 / -6.10,
    pump_i's -0.48 / -0.39 / -0.35 fC against -0.49 / +0.01 / -0.35; CPU 961 / 820 / 1027 s against
    999 / 804 / 1134, the lock run at ff 32688 rows against 36998. At ss vi sat 2.2 mV lower at the
    close (0.8665 V against 0.8687): after the 2.5 us start it was still coming down to its preset,
    while from the operating point it starts there; the charge a cycle at ss moves with the running
    oscillator's beat as before.
  - The settling run's largest step is 1 ns, with a time-step mark (a pulse source on no circuit node)
    1 ns before each ref edge, so that ngspice lands a step there and starts small: at 100 ps the
    quiet part of each cycle took about 80 of its 220 steps. On the CI run's settling decks: tt 40984
    rows against 47969, 205307 Newton iterations against 221586, 912 CPU s against 983 for the 100 ps
    deck beside it; ss 39099 rows against 44794, ff 39517 against 46594. settle_err_ps 13.25 / 4.62
    / 3.32 against 13.24 / 4.63 / 3.33, settled within 5 ps after the same cycles (within one), no
    slips. The steps near the edges, about 130 a cycle, stay: they carry most of the Newton
    iterations, so the rows fell by 15 % and the iterations by 7 %.
  - The lpf_cp_length fault is aimed at a short bench: a filter bench (`benches/lpf.py`, the
    blocks bench's own filter and port AC decks, 6 CPU s a corner) prints R_P, C_P, C_I and the
    proportional pole 1/(2 pi R_P C_P) with the oscillator's vp port, and a project row (lpf_pole,
    at least 6 MHz: by the plan's open-loop gain the pole then takes 18.4 degrees at the 2 MHz unity
    gain the trim aims at and leaves about 57 degrees with the zero near 0.4 MHz and the sampling
    delay; at 2.5 MHz, the bandwidth row's top, about 54) catches the fault: 3.00 MHz at ff against 8.46 MHz clean at ss
    (14.84 and 11.18 MHz at ff and tt from the CI run's fitted filter). The phase margin row
    still runs in the blocks bench at every corner; only the fault's rerun of it goes.
- Not enough: by these figures the round saves 5 to 10 % of pump, of the settling run and of
  spe (the start alone), and the fault's three blocks runs (about 30 core-minutes).
- Analysis: the runs that the locked rows ask for cost more than the budget on this machine, run
  alone. Each spe sample takes 180 to 213 CPU s (30 samples: about 95 core-minutes); each loop
  bench a settling run of 910 to 1050 s, two ten-cycle runs of about 550 s each (every analog block
  as transistors at 8 ps steps, 123 ns) and its blocks measurement of 600 to 840 s (about 150
  core-minutes for three corners); the pump bench 820 to 1030 s a corner (about 47). That is some
  290 core-minutes before the vco, blocks, divider and vimon benches and the other faults (about 100
  more). The same vco bench, its cells unchanged, took about 350 CPU s a corner in the CI run of
  b45d205 and 770 to 910 s on this machine, so the budget of 240 was set on a machine about 2.3
  times faster.
- Attempts on record: (1) 2026-12-20, the CI runs of 1addbec and b45d205 (252.6, then 190.3 and
  178.1 core-minutes, met on the faster machine); (2) the CI runs of be9b21e and 21c570c on this
  machine with the review's repairs (601.5, then 532.3); (3) this round, measured in the CI run below.
- Places left, largest first: the loop bench's blocks measurement (the settling and ten-cycle runs
  take only the picked band's curve, K_P, the ports, the pumps, the PFD and the filter; the other
  bands' points, the divider and vimon decks are for the model's fit), the ten-cycle runs' first
  21 ns up to the first divided edge, which ten_plus and ten_minus share, and the spe window
  points' edges (about 130 steps a cycle at reltol 1e-4, which the readings need).
- Result: the CI run of 9aac24e (clean clone, copy of the shared folder beside it, empty HOME,
  CI=true, started 17:35, nothing else of ours running) took 4534 s of wall time and 426.4
  core-minutes against 532.3 for 21c570c: loop 169.6, spe 89.6, pump 41.2, blocks 43.0, vco 35.4,
  divider 29.1, holdover 9.0, faults 3.2 (40.6). The loop bench took 1623 / 1554 / 1681 s (43 to 47 %
  of 60 minutes) and the pump bench 866 / 672 / 951 s (37 to 53 % of 30), every other run at most
  33.5 %; the faults 106 s instead of 1295. Its figures are those of 21c570c but for the pump's
  (spur -64.2 / -69.9 / -62.0 dBc) and spe at tt (9.7 to 19.6 ps, sample 3's high end). The CI run
  of 757d998 before it, with the spe step at 5 ns, took 5110 s and 458.5. Still open, after three
  recorded attempts (signoff/pending, ci-cpu-budget).

## The machine of the reference watch repairs

- The CI run of 1f38cfc (clean clone, copy of the shared folder beside it, empty HOME, CI=true, the
  review's repairs X1 to X8 and the model-row fault) took 1788 s of wall time and 137.4
  core-minutes, and .ci/reference.sp, the fixed reference deck that .ci/run now times alone after the
  build, took 6.1 CPU s. Every bench run stayed under 19 % of its time-out (the model-row fault's
  blocks run at ff 18.5 %, the loop bench at most 14.2 %, the pump bench at most 15.6 %). By the
  benches' own CPU lines: loop 46.8, spe 25.0, faults 14.5, vco 13.3, blocks 12.6, pump 12.1, divider
  6.8, the rest about 6 core-minutes.
- The benches did the same work as in the CI run of 9aac24e, so the three-fold drop is the machine:
  each spe sample took 50 CPU s here against 180 to 213 there, as the review's machine did (46 to
  75). The budget and the 40 % rule are met on this run, and the row ci-cpu-budget left
  signoff/pending. The reference deck's CPU time is what a later run compares against: a run on a
  machine three times slower than this one would read about 18 s there.

## The lock-offset search

- The CI run of 1074a5d (clean clone, copy of the shared folder beside it, empty HOME, CI=true)
  took 3258 s of wall time and 249.9 core-minutes, with the reference deck at 7.2 CPU s. Every row
  passed and every fault was caught, but the budget and the 40 % rule missed: the pump bench at ff
  took 769 s of its 30 minutes (42.7 %).
- By the benches' own CPU lines (core-minutes): loop 71.7, pump 49.0, spe 37.7, blocks 21.0 and the
  pump_p_fixed_units fault's blocks runs 22.5, vco 14.1, flow 10.2, divider 8.9, holdover 5.1, the
  rest about 4. The pump bench was 15.5 in the CI run of 9f4ee09.
- Cause: the pump bench now reads the spur where pump_i's net charge is zero. It runs the aligned
  lock run and a run with div 10 ps late side by side, then a third run at the secant's root. Each is
  a 480 ns transient with the oscillator, 370 to 420 s at ff, and the third waits for the first two,
  so the bench's wall time is two lock runs and its CPU three.
- Also: the faults' phase of that run (about 12 minutes) shared the machine with a release run
  started by hand, which raised its CPU and wall times; the pump bench ran before it.
- Not mended this session. The row ci-cpu-budget is back in signoff/pending. A mend must cut the
  lock runs themselves (the 400 ns before the loop closes is in each of them), since holding the
  aligned and late offsets in one transient would save CPU but lengthen the wall time.

## The CI run of 6e36541

The run took 3488 s and 274.6 core-minutes (reference deck 8.2 CPU s, against 7.2 in the run of
1074a5d). The pump bench took 58.2 core-minutes, 750 s at tt and 771 s at ff (41.7 and 42.8 % of its
time-out), and the loop bench 78.5. Besides the lock-offset search, the lock-point gain's run of the
PFD and pumps (about 38 CPU s) now sits in the pump, blocks and loop benches at every corner, and the
loop bench runs a second settling run, a 40 ps step from lock over 100 cycles (about 160 CPU s a
corner). Not mended.

## The CI run of 9927a26

The same decks as 6e36541's run, to the same figures, took 3777 s and 316.2 core-minutes, with the
reference deck at 6.2 CPU s. The loop bench took 109.7 core-minutes (78.5 before), the pump bench
65.6 and 810 / 707 / 981 s at tt / ss / ff (45.0, 39.3 and 54.5 % of its time-out). Nothing else
ran on the machine during the run. The reference deck, run alone, says the machine was faster; under
four bench runs at once it was slower, so a share of a time-out near 40 % is not safe from one run
to the next. Not mended.
