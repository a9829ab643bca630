# cusp-fabric

An integer-N charge-pump PLL IP for a switch ASIC: 100 MHz reference in, 2.4 GHz fabric and
network-on-chip clock out (N = 24), in SKY130 at 1.8 V ±5 % from −40 to 125 °C. Its edge is low
reference spur: a differential PFD of DCVSL gates hands the current-steering charge pumps true and
complementary controls from the same gate, so no inverter skews up against down. A synthesisable
controller powers the loop up, searches the band, closes the loop and watches lock. When the
reference stops it holds the PFD clear and drops its lock pin with no reference edge, and it retries a
start that failed.

```
ref_in ─►┌─────┐ up,upb ┌────────┐ vp ┌─────────────────────┐ vp ┌──────────────────────────┐
 (CMOS)  │ pfd │───────►│ pump_p │───►│ lpf: R_P∥C_P → vcm  │───►│ vco: complementary LC,   │──► outbuf ─► clk_out
 div,divb│DCVSL│ dn,dnb ├────────┤ vi │      C_I            │ vi │ 2 gate-tuned nfet pairs, │    CML→CMOS   (spine)
   ┌────►│ clr │───────►│ pump_i │───►│ presets (loop_en=0) │─┬─►│ 3-bit MIM; coil outside  │
   │     └─────┘        └────────┘    └─────────────────────┘ │  └────────────┬─────────────┘
   │                                              vimon ◄─────┘ vi_lo, vi_hi  │
   │   ┌────────────┐  ┌──────────────────────┐   ┌───────────────┐           │
   └───┤ retime     │◄─┤ counters: TSPC M=5,  │◄──┤ prescaler CML │◄──────────┘
       │ DCVSL flop │  │ S=4 swallow, mc ─────┼──►│ 4/5, AND in   │
       └──┬─────┬───┘  └──────────────────────┘   │ the latch     │
          │     └► lkw (±1 ns window)             └───────────────┘
          └► div_out ─► logic (rtl/: sequencer, band search, lock detect, reference watch and
                        holdover on div_out and the PFD's dns, retry, registers, trim) ─► lock
bias (constant-gm): every tail and pump current, the PFD's reset current ib_pfd, ib_mon, vcm, vsb, vpre
```

Frequency falls with vp and vi, so the PFD's up drives both pumps' dn ports and its dn their up
ports, wired once in `spice/pfd_pumps.spice`. The PFD and both pumps are drawn in Magic, each by a
short script in `layout/`, and every bench that loads them simulates their extracted netlists; the
other blocks are simulated from their schematics with estimated wire loads.

## Results

Every table gives commit 816bbfa's CI run (`bash .ci/run` on a clean clone with a copy of the shared
folder beside it, an empty HOME and CI=true, started 2026-12-24 04:56). Commit 816bbfa drives ref
from the kit's clock buffer at a named edge in the spe benches and gives the PFD an input buffer on
ref and on div (review Y3, `doc/notes/spe-ref-edge.md`). In that run the spe bench stopped ff samples
5 and 6 on an ngspice overflow at band 1's lock point, so the static phase error's row fails at ff
there; the next commit (7207250) starts pump_p's replica nodes at mid-supply, and the two samples
rerun by hand on it, in copies of their folders (same header, seed and cells), read 15.4 and 6.636
ps, which the row's ff cell includes. The model against the 40 ps step misses its row at ss by 0.2
points (pending). The run ended with exit 1: `signoff/cusp_fabric.toml` SIGNOFF FAIL (42 of 46 rows;
static_phase_error on the two stopped samples, loop_model_small_step at ss, since listed in
`signoff/pending`, and the two Y1 rows, pending), `signoff/pfd.toml`, `signoff/pump_p.toml` and
`signoff/pump_i.toml` SIGNOFF PASS. The drawn blocks' table below still gives the run of 4a7e377.
What is open stands in `signoff/pending`: the bandwidth and phase-margin rows, which take each
pump's gain at the lock point and are missed (review Y1; the phase margin holds at tt), the model
against the 40 ps step at ss, the pump_p_fixed_units fault, whose row fails without it, and the CI
budget (section CI time). The
static phase error's rows hold for ref's rising edge of 150 to 250 ps from 20 to 80 % at the pin,
the range the datasheet's pin table names (review Y3).
The rows that the PFD and pumps bear on are **extracted** (those three blocks from their layouts,
the rest from their schematics with estimated wire loads); the oscillator's and divider's rows are
**schematic**; the loop-dynamics rows are **model** (the edge-by-edge model fitted at that corner by
the blocks bench), and the jitter is a **model estimate** from `.noise` and the oscillator's impulse
sensitivity through the fitted loop. The corners are tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, R/C
high) and ff (1.89 V, −40 °C, R/C low). The margin is the distance to the limit at the worst corner.

| row | limit | tt | ss | ff | source, bench | margin |
|---|---|---|---|---|---|---|
| lowest band's lowest frequency (GHz) | ≤ 2.34 | 2.218 | 2.141 | 2.276 | schematic, vco | 0.064 GHz |
| highest band's highest frequency (GHz) | ≥ 2.46 | 2.668 | 2.607 | 2.709 | schematic, vco | 0.147 GHz |
| least band overlap (%) | ≥ 30 | 54.43 | 47.39 | 58.19 | schematic, vco | 17.4 points |
| reference spur at the lock offset (dBc) | ≤ −40 (stretch −45) | -69.81 | -74.22 | -58.05 | extracted PFD and pumps, pump | 18.05 dB, stretch met |
| static phase error, 10 mismatch samples, window's ends and middle and the lock vi of the calibration's band and its neighbours, div and divb from retime, ref at 150 ps at the pin (ps) | ≤ 25 | 4.493 to 14.09 | 4.761 to 17.75 | 3.933 to 15.4 (samples 5 and 6 by hand) | extracted PFD and pumps, schematic dividers, spe | 7.25 ps |
| loop bandwidth, worst of three vi, each pump's gain at the lock point (MHz) | 1.5 to 2.5 | **3.446** | **3.885** | **4.602** | model fitted to the blocks, blocks | missed, pending (review Y1) |
| phase margin, least of three vi, the same gains (°) | ≥ 55 | 58.01 | **51.45** | **54.1** | model, blocks | missed, pending (review Y1) |
| cold lock, band search included (µs) | ≤ 20 | 9.13 | 9.48 | 9.13 | model with the RTL in Icarus, blocks | 10.52 µs |
| jitter, 10 kHz to 50 MHz (ps rms) | ≤ 1.5 at ss (stretch 1.2) | (0.5561) | 0.6138 | (0.4373) | model estimate, blocks | 0.886 ps, stretch met |
| settling run: largest error, last 20 cycles (ps) | ≤ 25 | 1.697 | 2.078 | 4.103 | extracted PFD and pumps, schematic filter and bias, fitted oscillator and dividers, loop | 20.9 ps |
| ten-cycle runs: cycles per divided period − 24 | 0 | 0 | 0 | 0 | all transistors, PFD and pumps extracted, loop | – |
| ten-cycle runs: share of the 20 ps step removed (%) | ≥ 10 | 106.2 | 101.9 | 79.19 | all transistors, PFD and pumps extracted, loop | 69.2 points |
| model against the settling run, 1 ns step (% of the step) | ≤ 20 | 3.05 | 10.27 | 2.704 | model against transistors, loop | 9.73 points |
| power, every analog block in lock (mW) | ≤ 36 at tt | 20.01 | (19.42) | (21.61) | PFD and pumps extracted, the rest schematic, loop | 16 mW |
| logic: cases, failed checks, unknown bits after reset | ≥ 6, 0, 0 | 17, 0, 0 | – | – | RTL in Icarus around the model, logic | – |
| logic flow: violations after routing | 0 | 0 | – | – | OpenROAD, flow | – |
| logic flow: setup and hold slack at ss_100C_1v60 (ns) | ≥ 0 | – | 0.1724, 0.3236 | – | OpenROAD and OpenSTA, routed and extracted, flow | 0.1724 ns |
| logic flow: setup and hold slack at ff_n40C_1v95 (ns) | ≥ 0 | – | – | 1.0058, 0.1136 | OpenROAD and OpenSTA, routed and extracted, flow | 0.1136 ns |

The project's own rows, kept from the reviews (the same runs), are listed below.

| row | limit | tt | ss | ff | bench | margin |
|---|---|---|---|---|---|---|
| divider: departure from 24 cycles, 2.1 to 3.0 GHz (R9) | 0 | 0 | 0 | 0 | divider | – |
| divider: modulus-control loop (ns, R9) | ≤ 0.65 | 0.437 | 0.562 | 0.338 | divider | 0.088 ns |
| lock window, early and late edge (ns, V11) | ≥ −1, ≤ 1 | -0.402, 0.661 | -0.681, 0.914 | -0.274, 0.497 | divider (drawn PFD on div) | 0.319 ns early, 0.086 ns late |
| oscillator start-up from a supply ramp, band 0 at the window's high end (ns, V7, X8) | ≤ 200 | 86.05 | 118.8 | 63.36 | vco | 81.2 ns |
| vimon: trip points inside the match window (mV, V14) | ≥ 0 | 153, 167 | 76.65, 128.9 | 203.9, 195.2 | vimon (drawn pumps) | 76.7 mV |
| vimon: trip points against 0.265 and 0.735 vdd (mV) | ±3 | -0.411, 0.7062 | -0.1483, 0.4645 | -0.3777, 0.7442 | vimon | 2.26 mV |
| vimon: capacitance and DC current on vi (fF, nA, S2) | ≤ 20, ≤ 1 | 9.758, 0 | 10.28, 0 | 9.155, 0 | vimon | 9.7 fF, 1 nA |
| settling run: cycle slips (V3) | 0 | 0 | 0 | 0 | loop | – |
| ten-cycle runs: start frequency (GHz, V4) | 2.3952 to 2.4048 | 2.39954 | 2.3993 | 2.4004 | loop | 4.1 MHz |
| ten-cycle runs: first cycle's step (ps, R13) | 18 to 22 | 20 | 20 | 20 | loop | 2 ps |
| ten-cycle runs: pump_i's net charge, positive when it corrects the step (fC, X6) | ≥ 1 | 8.427 | 6.361 | 9.679 | loop | 5.36 fC |
| model against the settling run, 40 ps step from lock, each error less its settled value (%, Y1) | ≤ 20 | 11.33 | **20.2** | 9.54 | model against transistors, loop | missed at ss by 0.2 points, pending |
| static phase error, no mismatch, lock points, ref at 150 and 250 ps at the pin (ps, Y3) | ≤ 25 |  SPE_ENDS_README  |
| holdover: drift over 10 µs, PFD held clear (ppm, W1, W4, X1) | ≤ 100 | 0.2952 | 3.249 | 0.04631 | holdover (drawn PFD and pumps) | 96.8 ppm |
| filter: proportional pole 1/(2π R_P C_P), C_P with the vp port (MHz, W7) | ≥ 6 | 9.228 | 7.672 | 11.09 | lpf (drawn pumps) | 1.67 MHz |
| spur relation: model against the paired-pulse term (dB, R8) | ≤ 1 | 0.0135 |  –  |  –  | blocks | 0.98 dB |
| spur relation: model against the net-charge term (dB, R8) | ≤ 2 | 0.03868 |  –  |  –  | blocks | 1.96 dB |

The drawn blocks' rows, each on its block alone in its own configuration (extracted), are listed
below.

| row | limit | tt | ss | ff | configuration | margin |
|---|---|---|---|---|---|---|
| PFD: up/dn skew at the pump switches' gates (ps) | ≤ 5 | 1.286 | 1.505 | 0.9896 | `signoff/pfd.toml` | 3.50 ps |
| pump_p: worst up/down mismatch, 0.45 V to vdd − 0.45 V (%) | ≤ 2 | 0.2935 | 0.2076 | 0.3567 | `signoff/pump_p.toml` | 1.64 points |
| pump_i: worst up/down mismatch, 0.45 V to vdd − 0.45 V (%) | ≤ 2 | 0.7119 | 0.6506 | 0.899 | `signoff/pump_i.toml` | 1.10 points |

Beside the rows: the PFD's reset, timed from the bias cell's ib_pfd, is 112 /
136.4 / 121.5 ps at tt / ss / ff extracted (blocks bench; the
plan's 100 to 150 ps, review V6); the spur with ref and div aligned is -65.64 /
-68.46 / -60.5 dBc, against the row's figure at the
offset where pump_i leaves no net charge (4.973 / 4.376 /
-4.386 ps); pump_p's net charge there is 3.337 /
2.067 / 15.54 fC a cycle (pump bench); K_P -85.36 /
-88.05 / -82.84 MHz/V (pump bench, read 11 to 16 % under the vco bench's since the tail is
filtered, so the spur reads up to 1.6 dB low, `doc/notes/pump-k-tail-filter.md`). Near lock each
pump's net charge a cycle grows faster with the offset than its static current: pump_p's slope is
522.4 / 510.8 / 896.7 µA against 289 / 237.5 / 351.3 µA (1.808 / 2.151 / 2.553 times) and pump_i's
67.43 / 81.49 / 111.2 µA against 48.16 / 39.58 / 58.53 µA (1.4 / 2.059 / 1.899 times), at
pump_i's zero 7.317 / 5.728 / −1.309 ps with vp and vi held at vdd/2 (pump bench, PFD and pumps
extracted). The model takes these gains, so the bandwidth and phase-margin rows are missed; with the
static currents it gives 2.031 / 1.94 / 1.927 MHz and 63.31 / 63.53 / 62.13° (blocks bench,
bw_static_mhz and pm_static_deg). The short pulses of the PFD's output pair cause it
(`doc/notes/pfd-pulse-gain.md`, review Y1). The jitter's largest shares at ss, through the model's
3.9 MHz loop, are the edges 0.4364 ps, the oscillator 0.2952 ps, the pumps 0.2195 ps and the bias
into vp and vi 0.2137 ps (datasheet, section 4.1). The logic takes 1386 cells, 14342.5 µm² of
cells on a 31412.2 µm² die (flow bench).

The crossings (slow and cold, fast and hot at 1.71 V, passives high and low against typical
transistors) are in the datasheet, section 5, from a run on the schematics after the CI run of
1f38cfc; they were not run again with the drawn blocks, the PFD's new reset or the oscillator's tail
filter.

![pfd layout](doc/plots/layout_pfd.png)
![bands](doc/plots/tuning_bands.png)
![lock](doc/plots/lock_transient.png)
![phase noise](doc/plots/phase_noise.png)

The plots are made by `doc/plots/make_plots.py` and `doc/plots/phase_noise.py` from the CI run's
folder.

## Two commands

    python3 -m pip install -r requirements.txt && make loop    # set up, then the main job (CORNER=tt; also ss, ff)
    make test                                                  # the tests of the project's own code

`make loop` makes the two runs of the specification after measuring every block at the corner: the
settling run (transistor PFD, pumps, filter and bias; oscillator and dividers behavioural, fitted in
the same run) and the ten-cycle runs with every analog block as transistors, started in lock, at +20
and −20 ps, with the model's agreement with the settling run on its 1 ns step and on a second
settling run with a 40 ps step from lock. Other targets, each with CORNER: `make vco`, `make
divider`, `make pump` (skew, charge per cycle, spur, each pump's gain at the lock point, and static
phase error from the spe bench), `make spe`, `make spe_ends` (the lock points at both ends of ref's
edge range), `make vimon`, `make holdover`, `make lpf` (filter
values and the proportional pole), `make blocks` (the block fits, the loop rows from the model, the
cold start and the jitter estimate), `make model` (fit and comparison); `make logic` and `make flow`
(the logic through the kit's OpenROAD flow, `doc/logic.md` section 7), both with no corner; `make
crossings` (outside CI).

Set-up and the whole check, as CI runs it: `bash .ci/run`. It installs the Debian and Python packages
it uses, builds the netlists, the drawn blocks (`make layout`: each `layout/CELL.tcl` run by Magic,
which must report no DRC violation) and their extracted netlists (`make pex`), runs `make test`, then
`signoff run` on each configuration in `signoff/`, prints `signoff/pending`, each bench run's wall
time against its time-out, and ends with the wall time, `nproc`, the CPU time and the reference
deck's CPU time. The machine's ngspice, xschem, Magic, Icarus Verilog, OpenROAD, Yosys, OpenSTA,
signoff, the sky130A kit under `PDK_ROOT` and OpenROAD-flow-scripts under `FLOW_HOME` are needed. `make pex` takes Magic's extraction through each drawn block's own
configuration and writes each array's fingers back as one transistor with mult = m = N, as the
schematic writes it (`layout/merge.py`, `doc/notes/pex-merged-fingers.md`); signoff matches that
netlist to the schematic again before any bench uses it. The layout plots are made by
`$PYTHON_EXE doc/plots/layout_plots.py` after `make layout`.

## CI time

`.ci/run` prints each bench run's wall time against its time-out (`benches/ci_times.py`), `nproc`, the
CPU total and the CPU time of a fixed reference deck (`.ci/reference.sp`, a ring of kit inverters run
alone after the build and never changed), so runs on machines of different speed compare. It runs at
most four bench runs at once (`signoff run -j 4`; `doc/notes/ci-cpu-budget.md`). The CI run of
9927a26 (clean clone, copy of the shared folder beside it, empty HOME, CI=true, 8 cores) took 3777 s
of wall time, inside 60 minutes, and **316.2 core-minutes, over the budget of 240**, with the
reference deck at 6.2 CPU s (8.2 in the run of 6e36541, whose 3488 s and 274.6 core-minutes ran the
same benches to the same figures). The pump bench took 810 s at tt, 707 s at ss and 981 s at ff,
45.0 %, 39.3 % and 54.5 % of its 30-minute time-out, over the project's 40 % at tt and ff; every
other bench run stayed under 33 % (the loop bench at most 32.3 %, the pump_p_fixed_units fault's
blocks run at ff 31.2 %, the flow 23.9 % of its 40 minutes). The pump bench's search for the
in-lock offset (section 4.2 of the datasheet) runs three lock transients with the oscillator, and the lock-point
gain adds one run of the PFD and pumps to the pump, blocks and loop benches (about 38 CPU s each);
the loop bench's 40 ps step adds a settling run of 100 cycles (about 160 CPU s a corner). This stands
in `signoff/pending` as ci-cpu-budget. The spe bench now runs the 2.4 GHz divider chain with the
extracted PFD and pumps in every sample: in the CI run of 294daf9 its samples took 509 to 906 CPU s each
against about 90 before (`doc/notes/spe-retime-feed.md`), 337.9 core-minutes in all against 44.7 in
the run of 9927a26.
The CI run of 4a7e377 (same set-up, 8 cores, exit 1 on the holdover bench at ff, section Results)
took 4709 s of wall time and **442.2 core-minutes**, with the reference deck at 6.3 CPU s; its
longest bench run was the pump bench at ff, 672 s, 37.3 % of its time-out, and its spe samples took
192 to 398 s each (221.5 core-minutes of the spe bench's own CPU count in all). The first table
below gives the run of 816bbfa; the table of CPU shares still gives the earlier runs.

The CI run of 816bbfa took 7964 s of wall time and **763.5 core-minutes**, with the reference deck
at 6.2 CPU s; for about 23 minutes of it two hand reruns of spe samples (one ngspice each) shared the
machine. Four bench runs went over 40 % of their time-outs: the pump bench at ff (51.8 %) and tt
(42.1 %), the loop bench at ff (40.6 %) and the stopped spe sample (41.5 %). Its spe benches (ref's load search, up
to three lock points a sample, and the new spe_ends bench) took 446.8 core-minutes in the 31 runs
that printed their CPU time, up to 1160 CPU s a sample; spe samples ran up to 711 s of wall time
(39.5 % of the time-out), and ff sample 6, which stopped, 748 s (41.5 %, over the project's 40 %;
`signoff/pending`, ci-cpu-budget).

Each bench's longest run in the CI run of 816bbfa is listed below against its time-out, from the
table that `.ci/run` prints (the spe bench's longest is ff sample 6, which stopped; the faults'
reruns are not in this table: the pump_p_fixed_units fault's blocks run at ff took 677 s, 37.6 %).
Four runs are over the project's 40 % (pending, ci-cpu-budget).

| bench | runs | longest run (s) | time-out (s) | largest share |
|---|---|---|---|---|
| blocks | 3 | 499 | 1800 | 27.7 % |
| divider | 3 | 126 | 1800 | 7.0 % |
| flow | 1 | 701 | 2400 | 29.2 % |
| holdover | 3 | 130 | 1800 | 7.2 % |
| logic | 1 | 81 | 1800 | 4.5 % |
| loop | 3 | 1462 | 3600 | 40.6 % |
| lpf | 3 | 4 | 1800 | 0.2 % |
| pfd_skew | 3 | 33 | 600 | 5.4 % |
| pump | 3 | 932 | 1800 | 51.8 % |
| pump_i_match | 3 | 9 | 1800 | 0.5 % |
| pump_p_match | 3 | 31 | 1800 | 1.7 % |
| spe | 30 | 748 | 1800 | 41.5 % |
| spe_ends | 3 | 602 | 1800 | 33.4 % |
| vco | 3 | 187 | 1800 | 10.4 % |
| vimon | 3 | 31 | 1800 | 1.7 % |

The shares of the budget, from the CPU time that each bench prints (all corners and samples, in
core-minutes), are listed below beside those of the CI runs of 9f4ee09, 1074a5d and 6e36541. In the
runs of 6e36541 and 9927a26 the holdover and flow benches' CPU was not read.

| part | 9f4ee09 | 1074a5d | 6e36541 | 9927a26 | budget |
|---|---|---|---|---|---|
| build (netlists, layouts, extraction), tests, reference deck, logic | about 2 | about 3 | not read | not read | 2 |
| vco | 12.3 | 14.1 | 17.7 | 13.7 | 25 |
| pump | 15.5 | 49.0 | 58.2 | 65.6 | 25 |
| spe (10 samples at each corner) | 36.8 | 37.7 | 40.1 | 44.7 | 35 |
| divider | 8.2 | 8.9 | 7.9 | 10.6 | 15 |
| vimon, lpf, flow | 1.3 | 11.8 | 1.3 and the flow | 1.5 and the flow | 15 |
| holdover | not printed | 5.1 | not read | not read | – |
| blocks (with the jitter estimate) | 16.4 | 21.0 | 23.5 | 22.9 | 25 |
| loop | 68.0 | 71.7 | 78.5 | 109.7 | 75 |
| faults (each at its bench's corners) | 12.7 and the logic fault | 24.4 | 26.2 | 23.5 | 23 |
| drawn blocks' configurations (drc, lvs, pex, lef, their rows) | about 4 | about 4 | not read | not read | – |
| whole CI | 182.6 | 249.9 | 274.6 | 316.2 | 240 |

The runs of 6e36541 and 9927a26 simulated the same decks to the same figures; the loop bench's CPU
differs by 40 % between them and the reference deck, run alone, by 24 % the other way, so the
machine's speed under a full load was not the same in the two runs.

## Sign-off

The project needs the `signoff` command (installed on the machine; `signoff help`). CI runs
`signoff run` whole on each configuration: `signoff/cusp_fabric.toml` (every row of the
specification and the project's own) and the drawn blocks' analog configurations `signoff/pfd.toml`,
`signoff/pump_p.toml` and `signoff/pump_i.toml` (DRC, LVS, extraction, LEF and one row on each block
alone). The last line of each is its verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one
list of unmet rows, parts not built and faults not written, each with its reason; CI prints it.

The release run, `signoff run --release signoff/cusp_fabric.toml`, was run once on commit 1074a5d
(a clean clone, 2026-12-22, 16:29 to 17:22, after the CI run of the same commit): its last line was
**SIGNOFF PASS cusp_fabric** (44 of 44 rows, 4 of 4 faults caught, exit 0), with every figure equal
to the CI run's. The project's own row ci-cpu-budget, added to `signoff/pending` after it, is outside
signoff's checks: CI's CPU time missed the project's budget (section CI time).
Commit 816bbfa is not signed off: its CI run fails the static phase error's row at ff on two
samples that stopped, and the model's 40 ps step row at ss (section Results); no commit since
1074a5d had a release run.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | one leaf a schematic (`NAME.sch`) with its symbol; sizes explained beside the devices |
| `spice/` | `cusp_pll.spice` (the PLL above the leaves, with the wire loads between them), `coil.spice` |
| `rtl/` | the controller in SystemVerilog, one module a file |
| `benches/` | the benches by the limits file's names, their shared code in `benches/cusp/`, the cocotb module `logic_tb.py`, hand-run unit decks in `benches/unit/`, and `kit_cell.tcl`, Magic's extraction of the kit clock buffer that drives ref in the spe benches (`make pex`) |
| `model/` | the loop model: parameter file, edge-by-edge model (`edges.py`), small-signal loop, fits |
| `tests/` | pytest tests of the measurement and model code; `cases/` (inputs the project writes), `faults/` (the planted faults' patches) |
| `layout/` | one Magic script a drawn block (`pfd.tcl`, `pump_p.tcl`, `pump_i.tcl`), the drawing procedures they share (`common.tcl`), and `merge.py` for the extracted netlists |
| `flow/` | the logic's design settings for the stock OpenROAD flow, its SDC and the per-corner OpenSTA script |
| `signoff/` | the configuration, the locked limits' copy, the drawn blocks' analog configurations, `pending` |
| `crossings/` | the configuration of the corner crossings, run outside CI |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `logic.md`, `notes/` (design failures), `plots/` |
