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
ports, wired once in `spice/pfd_pumps.spice`.

## Results

Figures of commit 1f38cfc (the repairs of the review of the reference watch, X1 to X8: the varactors
controlled from their gates, the loop's polarity swapped once in `spice/pfd_pumps.spice`, the PFD's
output pair widened). Every row comes from its CI run (`bash .ci/run` on a clean clone with a copy of
the shared folder beside it, an empty HOME and CI=true, started 2026-12-21 23:52): signoff's spec
group read 36 of 44 items passed. Its verdict was SIGNOFF FAIL only because two rows of
`signoff/pending` (lock_settle_tt and lock_settle, written from hand runs before the oscillator's last
change) had nothing failing under them; they were removed after the run, and every other failure is
in `signoff/pending`. The analog rows are **schematic** (xschem netlists with estimated wire loads;
nothing is drawn or extracted yet) and the loop-dynamics rows are **model** (the edge-by-edge model
fitted at that corner by the blocks bench), at tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, R/C high) and ff
(1.89 V, −40 °C, R/C low).

| row | limit | tt | ss | ff | source, bench | state |
|---|---|---|---|---|---|---|
| lowest band's lowest frequency (GHz) | ≤ 2.34 | 2.218 | 2.141 | 2.277 | schematic, vco | met |
| highest band's highest frequency (GHz) | ≥ 2.46 | 2.669 | 2.606 | 2.710 | schematic, vco | met |
| least band overlap (%) | ≥ 30 | 54.5 | 47.4 | 58.3 | schematic, vco | met |
| reference spur (dBc) | ≤ −40 (stretch −45) | −64.9 | −67.2 | −62.5 | schematic, pump (K from the oscillator in the same run) | met, stretch met |
| static phase error, 10 mismatch samples (ps) | ≤ 25 | 9.7 to 17.1 | 6.5 to 20.6 | 7.6 to 14.7 | schematic, spe | met (4.4 ps of margin at ss) |
| loop bandwidth, worst of three vi (MHz) | 1.5 to 2.5 | 2.052 | 1.963 | 1.947 | model, blocks | met |
| phase margin, least of three vi (°) | ≥ 55 | 62.9 | 62.8 | 61.8 | model, blocks | met |
| cold lock, band search included (µs) | ≤ 20 | 9.03 | 9.40 | 9.03 | model with the RTL in Icarus, blocks | met |
| jitter, 10 kHz to 50 MHz (ps) | ≤ 1.5 at ss | – | – | – | model estimate, blocks | not built (pending) |
| settling run: largest error, last 20 cycles (ps) | ≤ 25 | 17.3 | 24.1 | 9.3 | transistor PFD, pumps, filter, bias with the fitted oscillator and dividers, loop | met (0.9 ps of margin at ss) |
| ten-cycle runs: cycles per divided period − 24 | 0 | 0 | 0 | 0 | all transistors, loop | met |
| ten-cycle runs: share of the 20 ps step removed (%) | ≥ 10 | 88.6 | 75.7 | 100.1 | all transistors, loop | met |
| model against the settling run (% of the step) | ≤ 20 | 4.9 | 9.9 | 1.8 | model against schematic, loop | met |
| power, every analog block in lock (mW) | ≤ 36 at tt | 19.43 | (18.90) | (20.89) | schematic, loop | met |
| logic: cases, failed checks, unknown bits after reset | ≥ 6, 0, 0 | 17, 0, 0 | – | – | RTL in Icarus around the model, logic | met |
| logic flow: violations and slack | 0, ≥ 0 | – | – | – | OpenROAD flow | not built (pending) |

The project's own rows, kept from the reviews (schematic; the same runs):

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| divider: departure from 24 cycles, 2.1 to 3.0 GHz (R9) | 0 | 0 | 0 | 0 | divider |
| divider: modulus-control loop (ns, R9) | ≤ 0.65 | 0.435 | 0.562 | 0.339 | divider |
| lock window, early and late edge (ns, V11) | ≥ −1, ≤ 1 | −0.475, 0.591 | −0.754, 0.812 | −0.356, 0.416 | divider |
| oscillator start-up from a supply ramp, band 0 at the window's high end (ns, V7, X8) | ≤ 200 | 78.7 | 108.9 | 57.0 | vco |
| vimon: trip points inside the match window (mV, V14) | ≥ 0 | 148.7, 161.9 | 74.4, 124.5 | 199.9, 190.9 | vimon |
| vimon: trip points against 0.265 and 0.735 vdd (mV) | ±3 | −0.59, 0.71 | −0.07, 0.54 | −0.49, 0.75 | vimon |
| vimon: capacitance and DC current on vi (fF, nA, S2) | ≤ 20, ≤ 1 | 9.8, 0 | 10.3, 0 | 9.2, 0 | vimon |
| settling run: cycle slips (V3) | 0 | 0 | 0 | 0 | loop |
| ten-cycle runs: start frequency (GHz, V4) | 2.3952 to 2.4048 | 2.40048 | 2.39974 | 2.40090 | loop |
| ten-cycle runs: first cycle's step (ps, R13) | 18 to 22 | 20.00 | 19.99 | 19.99 | loop |
| ten-cycle runs: pump_i's net charge, positive when it corrects the step (fC, X6) | ≥ 1 | 7.29 | 5.76 | 9.86 | loop |
| holdover: drift over 10 µs, PFD held clear (ppm, W1, W4, X1) | ≤ 100 | 0.32 | 1.17 | 0.09 | holdover |
| filter: proportional pole 1/(2π R_P C_P), C_P with the vp port (MHz, W7) | ≥ 6 | 8.95 | 7.30 | 10.94 | lpf |

The holdover bench holds the tank at its DC point; with the varactors controlled from their gates
only gates sit on vi and vp, and the kit's fets carry no gate leakage, so the drift comes from the
pumps and the filter. The filter's pole fell from 11.18 / 8.46 / 14.84 MHz because the varactors'
gates now load vp; the phase margin row holds.

Beside the rows: up/dn skew at the pump switches 0.49 / 1.86 / 0.11 ps and pump_p's net charge
−5.0 / −4.1 / −4.8 fC a cycle (pump_i −0.43 / −0.17 / −0.03 fC; pump bench); the PFD's reset
143.8 / 211.9 / 105.2 ps and its skew where the true and complement outputs cross −7.2 / −8.8 /
−5.7 ps (blocks bench); K_P −102.5 / −99.4 / −96.6 MHz/V and K_I in the band nearest 2.4 GHz
−124.2 / −124.3 / −116.7 MHz/V, spread over the window 35.2 / 35.8 / 28.9 % (vco bench; R2 asks
±25 %); the closed-loop −3 dB point 3.30 / 3.12 / 2.93 MHz (blocks bench, model). In the logic
bench (tt parameter set, model) the lock pin falls 4.27 ns after the first missing reference edge,
vi steps 22.0 mV at the loss, a reference that drops one edge in 50 for 10 µs leaves lock 2.64 µs
after the last drop with no retry spent, and lock returns 2.65 to 3.17 µs after the reference at
each of 20 return phases.

The crossings (slow and cold, fast and hot at 1.71 V, passives high and low against typical
transistors) are in the datasheet, section 5, run again after the CI run of 1f38cfc: every measured
row holds, and the divider bench stops at ss, −40 °C without a figure (`signoff/pending`,
crossing-ss-cold-divider).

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
it uses, builds the netlists, runs `make test`, then `signoff run` on each configuration in
`signoff/`, prints `signoff/pending`, each bench run's wall time against its time-out, and ends with
the wall time, `nproc`, the CPU time and the reference deck's CPU time. The
machine's ngspice, xschem, Icarus Verilog, signoff and the sky130A kit under `PDK_ROOT` are needed.

## CI time

`.ci/run` prints each bench run's wall time against its time-out (`benches/ci_times.py`), `nproc`, the
CPU total and the CPU time of a fixed reference deck (`.ci/reference.sp`, a ring of kit inverters run
alone after the build and never changed), so runs on machines of different speed compare. It runs at
most four bench runs at once (`signoff run -j 4`; `doc/notes/ci-cpu-budget.md`). The CI run of
1f38cfc (clean clone, copy of the shared folder beside it, empty HOME, CI=true, 8 cores) took 1788 s
of wall time and 137.4 core-minutes, with the reference deck at 6.1 CPU s, inside review W7's budget
of 240 core-minutes and 30 minutes on 8 cores. Every bench run stayed under 19 % of its time-out: the
loop bench 412 / 403 / 512 s of its 60 minutes at tt / ss / ff (at most 14.2 %), the pump bench 249 /
197 / 281 s of its 30 (at most 15.6 %), the model-row fault's blocks runs at most 333 s (18.5 %), and
every other run under 10 %. The CI run of 9aac24e, whose benches did the same work, took 4534 s and
426.4 core-minutes on a machine about three times slower (each spe sample 180 to 213 CPU s there
against 50 here).

The shares of the budget, from the CPU time that each bench prints (all corners and samples, in
core-minutes), are listed below beside those of the CI run of 9aac24e.

| part | 9aac24e | 1f38cfc | budget |
|---|---|---|---|
| build, tests, reference deck, logic | about 3 | about 1 | 2 |
| vco | 35.4 | 13.3 | 25 |
| pump | 41.2 | 12.1 | 25 |
| spe (10 samples at each corner) | 89.6 | 25.0 | 35 |
| divider | 29.1 | 6.8 | 15 |
| vimon, lpf | 3.7 | 1.0 | 15 (with the flow) |
| holdover | 9.0 | 3.6 | – |
| blocks | 43.0 | 12.6 | 25 |
| loop | 169.6 | 46.8 | 75 |
| faults (each at its bench's corners) | 3.2 | 15.1 | 23 |
| whole CI | 426.4 | 137.4 | 240 |

## Sign-off

The project needs the `signoff` command (installed on the machine; `signoff help`). CI runs
`signoff run signoff/cusp_fabric.toml` whole; its last line is the verdict, and only **SIGNOFF PASS**
is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one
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
| `signoff/` | the configuration, the locked limits' copy, `pending` |
| `crossings/` | the configuration of the corner crossings, run outside CI |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `logic.md`, `notes/` (design failures), `plots/` |
