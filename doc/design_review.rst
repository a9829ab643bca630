.. ----------------------------------------------------------------------------
.. design_review.rst   Review findings, fixes and their tests
.. ----------------------------------------------------------------------------

==========================
cusp-fabric: design review
==========================

1. Findings
===========

Three readings of the plan (R1 to R13), a second reading of the revised plan (S1 to S3), a review of
the first loop in ngspice (V1 to V14) a review of the calibrated loop (W1 to W7) a review of the reference watch and holdover (X1
to X8) and later readings of the loop's gain at lock (Y1) and of its static phase error at the lock point
(Y2), and of its edge against ref's (Y3) found the cases
below. Severity is *high* where the case breaks
lock, a binding row or the check itself, *medium* where it costs margin on a row or hides a fault, and
*low* where it concerns the record. The state names the run that shows it; rows met before the last
CI run keep the run that closed them, and the README gives the last CI run's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 20 10

   * - ID
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - R1
     - Binary search ends one band short of the target in about 3 placements in 10; vi rails.
     - high
     - A fourth count window on the neighbour band; the band whose count is nearer W is kept.
     - ``logic`` bench, case R1: band table shifted through one band step in 10 steps, all lock.
     - met: case r1, ten placements all lock (logic bench)
   * - R2
     - Varactor C-V step near vi = 0.25 V, outside the window: K near zero over half of it.
     - high
     - Varactor gates AC-coupled to the tank and biased at vcm + V_th from a replica; control on
       source and drain.
     - ``vco`` bench: K_I at five vi across the window, ``ki_spread_pct``.
     - open: K_I varies 34.8 / 35.4 / 31.5 % over the window at tt / ss / ff with the gate-controlled
       varactors of X1 (vco bench, CI run of 1074a5d); V5 takes the bandwidth and phase margin over it
   * - R3
     - Bandwidth read as the closed-loop -3 dB point lands near 3 MHz.
     - high
     - The row is the open-loop unity-gain frequency; the -3 dB point is printed beside it.
     - ``blocks`` bench: ``bw_mhz`` and ``f3db_mhz``; ``tests/test_loop_model.py`` on an analytic
       type-II loop.
     - open: ``bw_mhz`` 3.446 / 3.885 / 4.602 MHz with the pumps' lock-point gains (Y1), ``f3db_mhz``
       beside it (blocks bench, CI run of 816bbfa)
   * - R4
     - Integral pump mismatch near a window end: 35 to 43 ps static phase error at ss.
     - high
     - Window defined by up/down match within 2 %; replica matching amplifier; integral mirrors for
       sigma within 1 %.
     - ``spe`` bench: worst of the window's low end, middle and high end over 10 mismatch samples.
     - met: every sample within 25 ps at tt, ss, ff (spe bench, CI run of be9b21e); see W2
   * - R5
     - A 2 ns wide div_out sampled at ref's fall reads steady from -5 to +3 ns: lock claimed while
       slipping.
     - high
     - Phase window on lkw with the count test; see V11.
     - ``logic`` bench, case R5: oscillator 0.1 % off and a 2 ns step, neither claims lock.
     - met: case r5 (logic bench); lock window rows (V11)
   * - R6
     - MIM spread of +-11.5 % leaves 10 % band overlap at ss.
     - high
     - Bands at least 4.7 % wide on a 2.35 % step.
     - ``vco`` bench rows osc_low, osc_high, band_overlap at tt, ss, ff; crossings by ``make
       crossings``.
     - met: osc_low, osc_high, band_overlap at tt, ss, ff and at the four crossings
   * - R7
     - Cold lock with 256-cycle windows takes 17 to 20 us.
     - medium
     - 128-cycle windows; lock windows restarted at loop close.
     - ``logic`` case R7 (boundary target, first lock window spoiled); ``blocks.lock_us`` at tt, ss, ff.
     - met: case r7 (logic bench); ``lock_us`` about 9 us at tt, ss, ff (blocks bench)
   * - R8
     - The published spur relation leaves out the proportional pump's net charge.
     - medium
     - A net-charge term; pump_i a scaled replica of pump_p on the same matching amplifier.
     - ``pump`` bench spur from the ripple with K from the oscillator in the same run; the relation
       in ``model/cusp_model/spur.py`` against the model's spectrum, ``blocks`` bench
       ``spur_relation_err_db`` and ``spur_netcharge_err_db``; ``tests/test_spur.py``.
     - met: pump bench spur -69.45 / -75.85 / -58.47 dBc at the lock
       offset; at tt the model gives -87.68 dBc against the relation's
       -87.69 for 20 ps paired pulses (0.009319 dB) and
       -76.06 against -76.02 dBc with pump_p 5 % apart
       (0.03875 dB) (blocks bench, CI run of 1074a5d)
   * - R9
     - The modulus-control loop takes 1.45 ns against 0.65 ns at ss: some periods divide by 25.
     - high
     - Terminal counts decoded a cycle early, mc retimed in a CML latch.
     - ``divider`` bench: 24 cycles in every period from 2.1 to 2.8 GHz, ``div_mc_loop_ns``.
     - met: divider_count and divider_mc_loop at tt, ss, ff and at the crossings
   * - R10
     - A calibration that misses by under one step closes the loop, rails vi and waits for ever.
     - high
     - Lock time-out of four windows sets cal_fail.
     - ``logic`` case R10: target 0.85 step beyond band 7, cal_fail within 30 us, no lock.
     - met: case r10 (logic bench)
   * - R11
     - An 8-bit count path wraps: 258 reads 2, a stopped divider reads a perfect count.
     - high
     - Count and compare at least 10 bits; a count under W/2 sets cal_fail.
     - ``logic`` case R11: div_out stuck low, stuck high, and at 2.60 GHz.
     - met: case r11 (logic bench)
   * - R12
     - ref and div_out timed as related clocks: setup and hold fail at ss.
     - medium
     - Asynchronous clock groups with ``-allow_paths`` (without it OpenSTA drops the bounds); a 5 ns
       max delay, with no hold check, on the Gray bus, ref_lost, the toggle and clear, and lkw; two-flop
       synchronisers (``doc/notes/flow-clock-groups.md``).
     - ``flow`` bench: the stock OpenROAD flow, then OpenSTA one corner a session on the routed netlist
       and its extraction, 5 % derate.
     - met: the sequencer's count path carries two register stages (``doc/notes/flow-sequencer-count-path.md``);
       0 violations, setup 0.1724 ns and hold 0.3236 ns at ss,
       setup 1.0058 ns and hold 0.1136 ns at ff (flow bench, CI run of 1074a5d)
   * - R13
     - The ten-cycle run starts the first divided edge anywhere within +-5 ns.
     - high
     - Prescaler with reset, self-starting counters; the bench places ref's first edge from the
       measured reset-to-edge delay.
     - ``loop`` bench: ``tr_first_err_ps`` (20 +- 2 ps) and 24 cycles from the first edge.
     - met: loop_first_step (20.0 ps) and lock_count at tt, ss, ff
   * - S1
     - A cal_fail threshold of the half-range less 2 counts fails good parts (0.7 counts left at ss).
     - high
     - cal_fail only beyond the kept band's measured half-range, nothing subtracted; the lock
       time-out stays.
     - ``logic`` case S1: nearest band mid-window at 2.376 GHz, no cal_fail.
     - met: case s1 (logic bench); rule in ``doc/logic.md``, 3.1
   * - S2
     - A band 12 MHz short with vi at its rail keeps lock flagged with a 0.4 ns standing error.
     - high
     - vimon flags vi_lo and vi_hi; lock needs both low, and their loss is a loss of lock.
     - ``logic`` case S2; ``vimon`` bench rows.
     - met: case s2 (logic bench); vimon rows at tt, ss, ff
   * - S3
     - One +20 ps run cannot tell a correcting loop from drift, nor an inverted loop.
     - medium
     - +20 ps and -20 ps runs from identical starts; the correction from half their difference.
     - ``loop`` bench ``tr_correction_pct``; ``tests/test_loop_bench.py`` (dead loop reads 0 %,
       inverted negative).
     - met: lock_correct at tt, ss, ff; ``tests/test_loop_bench.py``
   * - V1
     - Benches fell back to stand-ins (bench PFD pulses, plan K, 50 uA sources, guessed vgb,
       capacitor estimates) when a cell was absent.
     - high
     - Every bias from the bias cell and every load its real next stage; a missing cell stops the
       bench with its name (``benches/cusp/cells.py``).
     - Deck-builder refusal tests in ``tests/``; pump, spe, vco, divider at ss with the bias cell.
     - fixed: deck-builder refusal tests in ``tests/test_pump.py``, ``test_spe.py``, ``test_vco.py``, ``test_divider.py``, ``test_blocks.py``, ``test_loop_bench.py``; every bench on the bias cell at tt, ss, ff
   * - V2
     - The spe bench refused 12 of 30 samples: the PFD powered up set, and the pumps were measured
       70 ns after enable.
     - high
     - PFD cleared by clr; pumps enabled with the bias at least 1 us before the measurement.
     - ``spe`` bench at tt, ss, ff, 10 samples, none refused.
     - fixed in the bench: 30 of 30 samples measured; the row stays open under R4
   * - V3
     - Every loop bench started the PFD idle by ``.ic``; the product could not clear it.
     - high
     - pfd gets clr (equal devices on both sides), driven by the sequencer's pfd_clr.
     - ``loop`` settling run with no ``.ic`` on the PFD, clr released with loop_en.
     - met: loop_no_slip (0 slips) and lock_settle at tt, ss, ff with clr; ``benches/unit/pfd_tb.sp``
   * - V4
     - The ten-cycle run started 2.5 % off 2.4 GHz while the varactor gates settled.
     - medium
     - Gates started settled; the start vi by one secant step on the whole deck's frequency at the
       fit's vi, since the fit's vi started it 0.2 % low once C_I doubled
       (``doc/notes/loop-start-frequency.md``).
     - ``loop.tr_f_start_ghz`` within +-0.2 % of 2.4 GHz (project row).
     - met: loop_start_frequency at tt, ss, ff (hand run of the loop bench on be9b21e)
   * - V5
     - K_I varies 41 to 49 % over the window.
     - medium
     - Varactor kept; bandwidth and phase margin taken at the window's ends and middle.
     - ``blocks`` bench: ``bw_mhz`` and ``pm_deg`` as the worst of three vi.
     - open: ``bw_mhz`` and ``pm_deg`` as the worst of three vi are missed with the pumps'
       lock-point gains (Y1; blocks bench, CI run of 6e36541)
   * - V6
     - The PFD's reset pulse is 180 to 184 ps at ss, over the 100 to 150 ps planned.
     - medium
     - The jitter estimate put the pumps at 0.443 ps at ss, over their 0.3 ps share, so the reset is
       timed from a bias current: the reset NOR's pull-up hangs from a 1:55 mirror of the bias cell's
       new constant-gm output ib_pfd (``doc/notes/pfd-reset-bias.md``).
     - ``blocks`` bench ``reset_ps`` and ``jitter_pumps_ps``; ``pfd_skew`` bench in ``signoff/pfd.toml``.
     - met: reset 115.7 / 139.3 / 122.4 ps at tt / ss / ff
       extracted (blocks bench, CI run of 1074a5d); the pumps' share at ss is 0.3645 ps, still over
       the plan's 0.3 ps, which a reset of 100 ps would not bring under (about 0.33 ps); the jitter
       row holds at 0.8106 ps
   * - V7
     - Nothing showed the oscillator starting from power-up.
     - high
     - Start-up run from a supply ramp with no ``.ic``.
     - ``vco.startup_ns`` at most 200 ns at every corner (project row).
     - met: vco_startup at tt, ss, ff and at the crossings
   * - V8
     - CI ran past the vco bench's time-out and took 93 minutes.
     - high
     - Work cut: gates started settled, fewer and shorter runs, no pre-runs.
     - ``.ci/run`` prints nproc and CPU time; the README gives each bench's share.
     - met: every bench within half its time-out in the CI run of b45d205 (loop at most 850 s of 60
       minutes, pump at most 561 s of 30; README)
   * - V9
     - The review table lacked severity and fix and sat elsewhere.
     - low
     - This table.
     - Read at review.
     - fixed: this table
   * - V10
     - A model stepping once a reference period cannot show band search or acquisition.
     - high
     - Edge-by-edge model on every reference and divided edge, PFD state kept, compliance limits.
     - ``tests/test_edges.py``: open-loop counts in the lowest and highest band; cold start from
       -9.5 ns and 2 % off.
     - met: ``tests/test_edges.py`` (counts in bands 0 and 7, cold start from -9.5 ns and 2 % off)
   * - V11
     - lkw accepted -2.9 to +1.15 ns, so R5's cases would claim lock.
     - high
     - Lock window at most +-1 ns; lkw required through both count windows.
     - ``divider`` bench ``lkw_early_ns`` and ``lkw_late_ns``; ``logic`` case R5.
     - met: lock_window_early and lock_window_late at tt, ss, ff and at the crossings; case r5
   * - V12
     - The CI budget could not hold what it listed (about 510 core-minutes).
     - high
     - Every bench budgeted in core-minutes against 240.
     - ``.ci/run`` CPU time.
     - met: ``.ci/run`` prints the CPU time, 190.3 core-minutes in the CI run of b45d205 against
       240; each bench's share in the README
   * - V13
     - A trim table reset to the tt code of each band has no entry for the bands picked at ss and ff.
     - medium
     - All eight entries reset to the code found at tt in the band picked there.
     - ``blocks`` bench at ss and ff with that table.
     - met: every trim entry is code 5, the code for 2 MHz at tt (``trim_2mhz``); rows met at ss and ff with it
   * - V14
     - Thresholds at 0.25 and 0.75 of vdd fall outside the matched window at ss.
     - high
     - Taps at 0.265 and 0.735 of vdd; the flagged window is used by the vco rows, cal_fail and the
       spe bench.
     - ``vimon`` bench: both trip points inside the match window at tt, ss, ff.
     - met: vimon rows at tt, ss, ff and at the crossings
   * - W1
     - ref stops for 1 us in lock: lock stays flagged for all 100 missing cycles and the PFD, set by
       every divided edge, pumps vi to 0.15 V.
     - high
     - Reference watch on div_out (``rtl/reference_watch.sv``): ref_lost holds the PFD clear and
       drops the new ``lock`` pin with no ref edge; the PFD gives the watch a buffered dn (``dns``)
       with an equal dummy load on up.
     - ``logic`` cases w1_gap_in_lock_1us and w1_gap_in_lock_20us (20 return phases each);
       ``holdover`` bench for the drift on transistors; ``tests/test_edges.py`` gap cases.
     - met in the logic bench (model): lock pin low 4.27 ns after the first missing edge at every
       phase, relock without search. Holdover drift met at every corner since X1 (CI run of 1f38cfc)
   * - W2
     - Static phase error 26.1 ps at ss on 1 of 30 samples, no margin for extraction.
     - high
     - pump_i at 50 uA (10 units, switches unchanged) with C_I 8 pF; its dummy followers at 40 uA
       tails with W=20 pairs and pump_p's replica at pump_i's 10 units, since the worst samples came
       from the PFD's output pair and the replica's sink through the dummy node
       (``doc/notes/pump_i-50u.md``).
     - ``spe`` bench at tt, ss, ff, 10 samples; ``blocks`` bandwidth and phase margin.
     - met against 25 ps at every corner (CI run of be9b21e: 10.2 to 19.6, 5.4 to 24.4 and 7.1 to
       13.0 ps at tt, ss, ff); the 20 ps aim missed at ss on 2 of 10 samples (22.9 and 24.4 ps) after
       attempts 4, 5 and 6 of ``doc/notes/spe-attempts.md`` (attempt 6, the PFD's output pair at three
       times its width, gave 21.3 ps at ss and was not landed). After the polarity swap (X7) the aim
       was judged afresh: attempt 8, landed, gives at most 17.1, 20.6 and 14.7 ps at tt, ss, ff (CI
       run of 1f38cfc), one ss sample over 20 ps. With the PFD and pumps drawn and simulated
       extracted, pump_i's switch halves widened for its drawn switch node
       (``doc/notes/pump-drawn-switch-node.md``): at most 9.6, 15.9 and 8.8 ps at tt, ss, ff (CI run
       of 9f4ee09), the 20 ps aim met
   * - W3
     - A disturbed search ends in cal_fail and the loop stays open until a register write.
     - high
     - Retry: cal_fail sticky, a new start 10 us after a fail, retry limit register (reset 3, 0 =
       never) and retries used.
     - ``logic`` cases w3_retry_after_disturbance, band_override (far band) and registers.
     - met in the logic bench: relock 22.7 us after the disturbance ends; the far band ends in
       cal_fail after three retries with lock never claimed
   * - W4
     - The 4-edge toggle rule alone leaves about 45 ns of full dn: vi moves 0.17 to 0.32 V.
     - high
     - In lock, dn still set at the falling edge of div_out sets ref_lost at once; the toggle rule
       covers the other states.
     - ``logic`` w1 cases: vi's step at the gap against one period of I_I on C_I, holdover error
       printed.
     - met in the logic bench: vi steps 22.2 mV (one div_out pulse of I_I on C_I), against 51.6 mV;
       the model's holdover error after the step is about 1700 ppm
   * - W5
     - On ref's return the stale synchronisers break lock and throw the holdover away, or pulse the
       lock pin for 20 to 30 ns.
     - high
     - ref_lost through two ref flops acted on by level: acquire and locked enter HOLD, which ends
       on a ref edge with two fresh windows; ref_lost falls only once locked's div_out copy reads 0.
     - ``logic`` w1 cases over 20 return phases.
     - met in the logic bench: no search and no early lock pin at any phase
   * - W6
     - A gap outside lock closes the loop on the wrong band or spoils a search window's count.
     - high
     - Re-close from HOLD only from acquire or locked; a gap restarts the search from its first
       window and the retry wait from zero.
     - ``logic`` cases w6_gap_in_search and w6_gap_in_retry_wait.
     - met in the logic bench: lock 8.1 us after the return; the retry 1009 cycles after the return
   * - W7
     - CI took 3733 s and 386.8 core-minutes on a slower machine of the same kind, the pump bench
       at 67 % of its time-out.
     - high
     - Every bench under 40 % of its time-out in the developers' own CI run; ``.ci/run`` prints each
       run's wall time against its time-out (``benches/ci_times.py``).
     - ``.ci/run`` output; the README's CI time section.
     - met in the CI run of 1f38cfc on this session's machine: 1788 s, 137.4 core-minutes, every run
       under 19 % of its time-out, the reference deck 6.1 CPU s (X5). The CI run of 9aac24e, the same
       benches on a machine about three times slower, took 426.4 core-minutes with the loop bench at
       up to 47 % (``doc/notes/ci-cpu-budget.md``)
   * - X1
     - The integral varactors carry vi on their n+ drains and sources, which leak 8.9 nA at 125 C:
       656 ppm of holdover drift in 10 us at ss, and about 1.8 ps of static phase error that the
       spe bench, with a capacitor for the vi port, never saw.
     - high
     - Both pairs controlled from their gates (vp, vi), drains and sources AC-coupled to the tank
       and biased at vsb = vcm - V_th from a replica in the bias cell; frequency falls with both
       controls. The spe bench measures each port's DC current by an operating point at each window
       point and draws it in its deck.
     - ``holdover`` bench at tt, ss, ff; ``spe`` prints ``i_vi_*_na`` and ``i_vp_*_na``; ``vco``
       rows again.
     - met: holdover 0.32 / 1.17 / 0.09 ppm at tt / ss / ff (656 at ss before); the ports' DC current 0 nA at every point; vco rows met (2.218 / 2.141 / 2.277 GHz lowest, 2.669 / 2.606 / 2.710 highest, overlap 54.5 / 47.4 / 58.3 %), CI run of 1f38cfc. Varactors nfet_01v8 in isolated p-wells (``doc/notes/vco-native-varactor.md``); their oxide sees up to 2.26 V with a control at a rail (``doc/notes/vco-oxide-at-rail.md``, open)
   * - X2
     - A reference that drops one edge in 50 while the loop acquires is not seen, so the attempt
       times out, spends a retry and blames calibration.
     - high
     - The watch takes a divided edge that finds dn set, with dn clear at the edge before and lkw
       set, as a missing reference edge in every state (``rtl/reference_watch.sv``); a drop while the
       phase error is outside lkw's window still reads as a cycle slip (``doc/logic.md``).
     - ``logic`` cases x2_dropped_edges_in_lock and x2_dropped_edges_in_acquire.
     - met in the logic bench (model): lock 2.64 us after the last dropped edge from lock and from loop close, no cal_fail, no retry, ref-lost sticky set; a drop while lkw reads 0 is still taken as a slip, stated in ``doc/logic.md``
   * - X3
     - The logic bench handed pfd_clr to the model only at slot bounds after a return, so a late
       return showed 1.5 periods of I_I where the RTL gives less.
     - medium
     - The model stops at ref's falling edge and at every div_out falling edge while the loop is
       closed and takes pfd_clr there; every case checks each hand-over.
     - ``logic`` case x3_missing_edge_late_return (vi's step within 1.25 periods of I_I on C_I).
     - met in the logic bench (model): 0.43 periods of I_I on C_I (1.5 before the sub-steps)
   * - X4
     - No circuit fault moved a row of the model.
     - medium
     - Fault ``pump_p_fixed_units`` (pump_p's fixed mirrors typed with 60 units instead of 30) on
       the blocks bench, caught by the bandwidth row. Since pump_p is drawn, the slip is made in
       both its schematic and its layout script, as a designer would draw it
       (``doc/notes/fault-pump_p-drawn.md``).
     - signoff's faults group, ``spec:loop_bandwidth``.
     - met: the blocks bench fits the vp port with one lagging branch beside G + jwC
       (``doc/notes/fault-pump_p-ss-lpf-fit.md``); on the fault's copy the bandwidth row fails at every
       corner (2.83 / 2.76 / 2.759 MHz at tt / ss / ff), caught (CI run of 1074a5d)
   * - X5
     - A budget in core-minutes passes or fails with the machine: the same commit took 426.4 and
       117.3 core-minutes on two machines of one kind.
     - medium
     - ``.ci/run`` runs a fixed deck (``.ci/reference.sp``, never changed) alone after the build and
       prints its CPU time beside the total; the 40 % rule stays on the developers' own run.
     - ``.ci/run`` output; the README's CI time section.
     - met: CI run of 9f4ee09, 182.6 core-minutes and the reference deck 8.2 CPU s; largest share
       of a time-out 21.6 %. The extracted cells' cost was measured at one corner first: Magic's
       fingers made an spe sample at ss five times dearer (214 to 290 CPU s), so the benches take
       the extraction with each array's fingers merged (``doc/notes/pex-merged-fingers.md``)
   * - X6
     - Nothing checked the integral path's sign: pump_i with up and dn exchanged met every row of
       the loop bench at tt.
     - high
     - The ten-cycle runs print pump_i's net charge, half the difference of the +20 and -20 ps runs,
       positive when it corrects the step, held by the row loop_integral_charge (at least 1 fC);
       the settling deck takes the wiring from ``spice/pfd_pumps.spice`` as ``cusp_pll`` does.
     - ``loop`` bench at tt, ss, ff: ``tr_qi_fc``. With pump_i alone un-swapped (tt, by hand) it
       read -9.67 fC and the settling run slipped.
     - met: ``tr_qi_fc`` +7.29 / +5.76 / +9.86 fC at tt / ss / ff, CI run of 1f38cfc
   * - X7
     - The pump and spe benches built their own PFD-to-pump decks, so a swap in ``cusp_pll`` alone
       would leave them judging the old wiring.
     - high
     - One subcircuit, ``pfd_pumps`` in ``spice/pfd_pumps.spice``, with the swap and dummy gates
       that give each PFD output the gate type its pumps lack; ``cusp_pll`` and every bench deck that
       joins the PFD to the pumps instantiate it.
     - ``tests/test_wiring.py``; pump bench skew at the switches; spe at tt, ss, ff.
     - met: ``tests/test_wiring.py``; with the PFD and pumps drawn, skew at the switches −3.79 /
       −2.82 / −3.56 ps (true outputs) and −1.12 / −1.24 / −0.86 ps (crossings), spe 3.3 to 9.6, 5.0
       to 15.9 and 1.4 to 8.8 ps at tt / ss / ff over 10 samples (CI run of 9f4ee09, extracted); the
       PFD's own skew 1.15 / 1.28 / 0.93 ps into the drawn pumps (``signoff/pfd.toml``)
   * - X8
     - Readings that assume frequency rises with vi: half-ranges, band ends, the holdover bench's
       refusal of a negative K_I, the start-up case and its ``.ic``, the gap case's lock point.
     - high
     - Band ends and half-ranges by frequency, magnitudes where magnitudes are meant, start-up at
       the window's high end (band 0's lowest frequency), ``.ic`` on the AC-coupled nodes (sip, sin,
       spp, spn), the gap cases' lock point in the window's top third.
     - ``vco`` start-up row; ``logic`` cold-lock and gap cases on the flipped parameter set;
       ``holdover`` with negative K_I.
     - met: start-up 78.7 / 108.9 / 57.0 ns at the window's high end; logic cold lock 9.03 us and the gap cases on the flipped parameter set; holdover with K_I below zero, CI run of 1f38cfc
   * - Y1
     - Near lock each pump's charge grows 1.6 to 2.6 times as fast as its static current: 4.0 to 4.7 MHz.
     - high
     - Open after three attempts: a gain near 1 came only with longer on-times or misaligned complements, which raised the static phase error.
     - ``blocks`` rows with lock-point gains; ``loop`` 40 ps step.
     - open: 3.446 / 3.885 / 4.602 MHz, 58.01 / 51.45 / 54.1° (blocks); 40 ps step 11.33 / 20.2 / 9.54 % (loop), CI run of 816bbfa
   * - Y2
     - Equal drivers at three vi hid retime's 90 to 130 ps divb lead and each sample's lock vi.
     - high
     - The bench reads retime's pair at the lock vi; the rise near 1 V came from pump_i's dn switch pfets, now with wells on vi and vx.
     - ``spe``
     - met: 21.09 / 21.71 / 18.56 ps worst at tt / ss / ff (spe, CI run of 4a7e377)
   * - Y3
     - Kit-buffer ref edges moved the zero 0.4 ps a ps; none was named.
     - high
     - PFD input buffers; ref 150 to 250 ps named; neighbours read.
     - ``spe``, ``spe_ends``
     - met: 17.75 ps (spe), 14.17 ps (spe_ends), CI run of 816bbfa