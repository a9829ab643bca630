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
bias (constant-gm): every tail and pump current, ib_mon, vcm, the varactors' drain/source bias vsb, vpre
```

Frequency falls with vp and vi, so the PFD's up drives both pumps' dn ports and its dn their up
ports, wired once in `spice/pfd_pumps.spice`. The PFD and both pumps are drawn in Magic, each by a
short script in `layout/`, and every bench that loads them simulates their extracted netlists; the
other blocks are simulated from their schematics with estimated wire loads.

## Results

Figures of commit 9f4ee09 (the PFD and both pumps drawn, signed off and simulated extracted in every
bench that loads them). Every row comes from its CI run (`bash .ci/run` on a clean clone with a copy
of the shared folder beside it, an empty HOME and CI=true, started 2026-12-22 04:05): signoff's spec
group read 36 of 42 items passed, and everything that failed (the jitter estimate and the flow's five
rows, none built yet) is in `signoff/pending`. The rows that the PFD and pumps bear on are
**extracted** (those three blocks from their layouts, the rest from their schematics with estimated
wire loads); the oscillator's and divider's rows are **schematic**; the loop-dynamics rows are
**model** (the edge-by-edge model fitted at that corner by the blocks bench), at tt (1.8 V, 25 °C),
ss (1.71 V, 125 °C, R/C high) and ff (1.89 V, −40 °C, R/C low). The drawn blocks' own
configurations passed too (section 8 of the datasheet). Its verdict was SIGNOFF FAIL only because the
pump_p_fixed_units fault was not caught at ss (below); with that miss listed in `signoff/pending`, the
CI run of 16e7812 (the same tree with these documents) printed the same figures to the last digit
and ended with SIGNOFF OPEN for `signoff/cusp_fabric.toml`, SIGNOFF PASS for `signoff/pfd.toml`,
`signoff/pump_p.toml` and `signoff/pump_i.toml`, and exit 0. Three of the four faults are caught;
pump_p_fixed_units fails the bandwidth row at tt and ff (2.863 and 2.79 MHz) but the blocks bench
stops at ss on its filter fit (`doc/notes/fault-pump_p-ss-lpf-fit.md`).

| row | limit | tt | ss | ff | source, bench | state |
|---|---|---|---|---|---|---|
| lowest band's lowest frequency (GHz) | ≤ 2.34 | 2.218 | 2.141 | 2.277 | schematic, vco | met |
| highest band's highest frequency (GHz) | ≥ 2.46 | 2.669 | 2.606 | 2.710 | schematic, vco | met |
| least band overlap (%) | ≥ 30 | 54.5 | 47.4 | 58.3 | schematic, vco | met |
| reference spur (dBc) | ≤ −40 (stretch −45) | −61.5 | −67.7 | −58.8 | extracted PFD and pumps, pump (K from the oscillator in the same run) | met, stretch met |
| static phase error, 10 mismatch samples (ps) | ≤ 25 | 3.3 to 9.6 | 5.0 to 15.9 | 1.4 to 8.8 | extracted PFD and pumps, spe | met (9.1 ps of margin at ss) |
| loop bandwidth, worst of three vi (MHz) | 1.5 to 2.5 | 2.058 | 1.970 | 1.950 | model fitted to extracted PFD and pumps, blocks | met |
| phase margin, least of three vi (°) | ≥ 55 | 62.6 | 62.2 | 61.7 | model, blocks | met |
| cold lock, band search included (µs) | ≤ 20 | 9.03 | 9.46 | 9.03 | model with the RTL in Icarus, blocks | met |
| jitter, 10 kHz to 50 MHz (ps) | ≤ 1.5 at ss | – | – | – | model estimate, blocks | not built (pending) |
| settling run: largest error, last 20 cycles (ps) | ≤ 25 | 14.1 | 19.3 | 1.1 | extracted PFD and pumps, filter, bias with the fitted oscillator and dividers, loop | met (5.7 ps of margin at ss) |
| ten-cycle runs: cycles per divided period − 24 | 0 | 0 | 0 | 0 | all transistors, PFD and pumps extracted, loop | met |
| ten-cycle runs: share of the 20 ps step removed (%) | ≥ 10 | 111.3 | 86.2 | 105.4 | all transistors, PFD and pumps extracted, loop | met |
| model against the settling run (% of the step) | ≤ 20 | 6.4 | 14.5 | 6.1 | model against transistors, loop | met |
| power, every analog block in lock (mW) | ≤ 36 at tt | 19.78 | (19.22) | (21.28) | PFD and pumps extracted, loop | met |
| logic: cases, failed checks, unknown bits after reset | ≥ 6, 0, 0 | 17, 0, 0 | – | – | RTL in Icarus around the model, logic | met |
| logic flow: violations and slack | 0, ≥ 0 | – | – | – | OpenROAD flow | not built (pending) |

The project's own rows, kept from the reviews (the same runs):

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| divider: departure from 24 cycles, 2.1 to 3.0 GHz (R9) | 0 | 0 | 0 | 0 | divider |
| divider: modulus-control loop (ns, R9) | ≤ 0.65 | 0.437 | 0.562 | 0.338 | divider |
| lock window, early and late edge (ns, V11) | ≥ −1, ≤ 1 | −0.447, 0.619 | −0.714, 0.873 | −0.291, 0.440 | divider (drawn PFD on div) |
| oscillator start-up from a supply ramp, band 0 at the window's high end (ns, V7, X8) | ≤ 200 | 78.7 | 108.9 | 57.0 | vco |
| vimon: trip points inside the match window (mV, V14) | ≥ 0 | 153.5, 166.5 | 77.3, 127.9 | 204.1, 195.1 | vimon (drawn pumps) |
| vimon: trip points against 0.265 and 0.735 vdd (mV) | ±3 | −0.59, 0.71 | −0.15, 0.53 | −0.34, 0.74 | vimon |
| vimon: capacitance and DC current on vi (fF, nA, S2) | ≤ 20, ≤ 1 | 9.8, 0 | 10.3, 0 | 9.2, 0 | vimon |
| settling run: cycle slips (V3) | 0 | 0 | 0 | 0 | loop |
| ten-cycle runs: start frequency (GHz, V4) | 2.3952 to 2.4048 | 2.4005 | 2.3998 | 2.4001 | loop |
| ten-cycle runs: first cycle's step (ps, R13) | 18 to 22 | 19.99 | 19.99 | 19.99 | loop |
| ten-cycle runs: pump_i's net charge, positive when it corrects the step (fC, X6) | ≥ 1 | 7.88 | 5.85 | 10.89 | loop |
| holdover: drift over 10 µs, PFD held clear (ppm, W1, W4, X1) | ≤ 100 | 0.32 | 0.66 | 0.05 | holdover (drawn PFD and pumps) |
| filter: proportional pole 1/(2π R_P C_P), C_P with the vp port (MHz, W7) | ≥ 6 | 8.67 | 7.02 | 10.65 | lpf (drawn pumps) |

The drawn blocks' rows, each on its block alone in its own configuration (extracted):

| row | limit | tt | ss | ff | configuration |
|---|---|---|---|---|---|
| PFD: up/dn skew at the pump switches' gates (ps) | ≤ 5 | 1.15 | 1.28 | 0.93 | `signoff/pfd.toml` |
| pump_p: worst up/down mismatch, 0.45 V to vdd − 0.45 V (%) | ≤ 2 | 0.28 | 0.21 | 0.35 | `signoff/pump_p.toml` |
| pump_i: worst up/down mismatch, 0.45 V to vdd − 0.45 V (%) | ≤ 2 | 0.72 | 0.67 | 0.90 | `signoff/pump_i.toml` |

Beside the rows: the drawn cells' areas are 3392 µm² (PFD), 41 576 µm² (pump_p) and 14 001 µm²
(pump_i), with 528, 4275 and 911 fF of extracted wiring; the PFD's reset is 153.2 / 203.9 / 117.3 ps
(83.3 / 123.6 / 61.8 ps on its schematic, which carries no wire); up/dn skew at the switches in lock
−3.79 / −2.82 / −3.56 ps at mid-supply and −1.12 / −1.24 / −0.86 ps where each output crosses its
complement, pump_p's net charge 9.0 / 4.3 / 14.0 fC a cycle and pump_i's 0.40 / 0.52 / 0.95 fC (pump
bench); K_P −102.5 / −99.4 / −96.6 MHz/V, and K_I spread over the window 35.2 / 35.8 / 28.9 % (vco
bench; R2 asks ±25 %); the closed-loop −3 dB point 3.32 / 3.15 / 2.94 MHz (blocks bench, model). In
the logic bench (tt parameter set, model) the lock pin falls 4.27 ns after the first missing reference
edge, vi steps 22.0 mV at the loss, a reference that drops one edge in 50 for 10 µs leaves lock 2.64
µs after the last drop with no retry spent, and lock returns 2.65 to 3.17 µs after the reference at
each of 20 return phases.

The crossings (slow and cold, fast and hot at 1.71 V, passives high and low against typical
transistors) are in the datasheet, section 5, from a run on the schematics after the CI run of
1f38cfc; they were not run again with the drawn blocks. The divider bench stopped at ss, −40 °C
there without a figure (`signoff/pending`, crossing-ss-cold-divider).

![pfd layout](doc/plots/layout_pfd.png)
![bands](doc/plots/tuning_bands.png)
![lock](doc/plots/lock_transient.png)

The plots are made by `doc/plots/make_plots.py` from the CI run's folder.

## Two commands

    python3 -m pip install -r requirements.txt && make loop    # set up, then the main job (CORNER=tt; also ss, ff)
    make test                                                  # the tests of the project's own code

`make loop` makes the two runs of the specification after measuring every block at the corner: the
settling run (transistor PFD, pumps, filter and bias; oscillator and dividers behavioural, fitted in
the same run) and the ten-cycle runs with every analog block as transistors, started in lock, at +20
and −20 ps, with the model's agreement with the settling run. Other targets, each with CORNER:
`make vco`, `make divider`, `make pump` (skew, charge per cycle, spur, and static phase error from the
spe bench), `make spe`, `make vimon`, `make holdover`, `make lpf` (filter values and the proportional pole), `make blocks`, `make model` (fit and comparison); `make logic`
(no corner); `make crossings` (outside CI).

Set-up and the whole check, as CI runs it: `bash .ci/run`. It installs the Debian and Python packages
it uses, builds the netlists, the drawn blocks (`make layout`: each `layout/CELL.tcl` run by Magic,
which must report no DRC violation) and their extracted netlists (`make pex`), runs `make test`, then
`signoff run` on each configuration in `signoff/`, prints `signoff/pending`, each bench run's wall
time against its time-out, and ends with the wall time, `nproc`, the CPU time and the reference
deck's CPU time. The machine's ngspice, xschem, Magic, Icarus Verilog, signoff and the sky130A kit
under `PDK_ROOT` are needed. `make pex` takes Magic's extraction through each drawn block's own
configuration and writes each array's fingers back as one transistor with mult = m = N, as the
schematic writes it (`layout/merge.py`, `doc/notes/pex-merged-fingers.md`); signoff matches that
netlist to the schematic again before any bench uses it. The layout plots are made by
`$PYTHON_EXE doc/plots/layout_plots.py` after `make layout`.

## CI time

`.ci/run` prints each bench run's wall time against its time-out (`benches/ci_times.py`), `nproc`, the
CPU total and the CPU time of a fixed reference deck (`.ci/reference.sp`, a ring of kit inverters run
alone after the build and never changed), so runs on machines of different speed compare. It runs at
most four bench runs at once (`signoff run -j 4`; `doc/notes/ci-cpu-budget.md`). The CI run of
9f4ee09 (clean clone, copy of the shared folder beside it, empty HOME, CI=true, 8 cores) took 2360 s
of wall time and 182.6 core-minutes, with the reference deck at 8.2 CPU s, inside the budget of 60
minutes and 240 core-minutes on 8 cores; the CI run of 16e7812 took 2580 s and 193.2 core-minutes
(reference deck 6.5 CPU s, largest share of a time-out 22.2 %, the pump bench at ff). In the run of
9f4ee09 every bench run stayed under 22 % of its time-out: the pump
bench 296 / 253 / 388 s of its 30 minutes at tt / ss / ff (at most 21.6 %), the loop bench 640 / 638
/ 729 s of its 60 (at most 20.2 %), and every other run under 14 %. The drawn blocks cost their
benches more: the CI run of 1f38cfc, with every block from its schematic, took 1788 s and
137.4 core-minutes with the reference deck at 6.1 CPU s (each spe sample 43 to 48 CPU s there against
73 to 116 here, where the reference deck also ran about a third slower). Magic's extraction as it
comes, with every finger a transistor, made an spe sample five times dearer than the schematic; the
benches therefore take it with each array's fingers merged (`doc/notes/pex-merged-fingers.md`).

The shares of the budget, from the CPU time that each bench prints (all corners and samples, in
core-minutes), are listed below beside those of the CI run of 1f38cfc.

| part | 1f38cfc | 9f4ee09 | budget |
|---|---|---|---|
| build (netlists, layouts, extraction), tests, reference deck, logic | about 1 | about 2 | 2 |
| vco | 13.3 | 12.3 | 25 |
| pump | 12.1 | 15.5 | 25 |
| spe (10 samples at each corner) | 25.0 | 36.8 | 35 |
| divider | 6.8 | 8.2 | 15 |
| vimon, lpf | 1.0 | 1.3 | 15 (with the flow) |
| holdover | 3.6 | not printed | – |
| blocks | 12.6 | 16.4 | 25 |
| loop | 46.8 | 68.0 | 75 |
| faults (each at its bench's corners) | 15.1 | 12.7 and the logic fault | 23 |
| drawn blocks' configurations (drc, lvs, pex, lef, their rows) | – | about 4 | – |
| whole CI | 137.4 | 182.6 | 240 |

## Sign-off

The project needs the `signoff` command (installed on the machine; `signoff help`). CI runs
`signoff run` whole on each configuration: `signoff/cusp_fabric.toml` (every row of the
specification and the project's own) and the drawn blocks' analog configurations `signoff/pfd.toml`,
`signoff/pump_p.toml` and `signoff/pump_i.toml` (DRC, LVS, extraction, LEF and one row on each block
alone). The last line of each is its verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one
list of unmet rows, parts not built and faults not written, each with its reason; CI prints it.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | one leaf a schematic (`NAME.sch`) with its symbol; sizes explained beside the devices |
| `spice/` | `cusp_pll.spice` (the PLL above the leaves, with the wire loads between them), `coil.spice` |
| `rtl/` | the controller in SystemVerilog, one module a file |
| `benches/` | the benches by the limits file's names, their shared code in `benches/cusp/`, the cocotb module `logic_tb.py`, and hand-run unit decks in `benches/unit/` |
| `model/` | the loop model: parameter file, edge-by-edge model (`edges.py`), small-signal loop, fits |
| `tests/` | pytest tests of the measurement and model code; `cases/` (inputs the project writes), `faults/` (the planted faults' patches) |
| `layout/` | one Magic script a drawn block (`pfd.tcl`, `pump_p.tcl`, `pump_i.tcl`), the drawing procedures they share (`common.tcl`), and `merge.py` for the extracted netlists |
| `signoff/` | the configuration, the locked limits' copy, the drawn blocks' analog configurations, `pending` |
| `crossings/` | the configuration of the corner crossings, run outside CI |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `logic.md`, `notes/` (design failures), `plots/` |
