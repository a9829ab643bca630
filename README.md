# cusp-fabric

An integer-N charge-pump PLL IP for a switch ASIC: 100 MHz reference in, 2.4 GHz fabric and
network-on-chip clock out (N = 24), in SKY130 at 1.8 V ±5 % from −40 to 125 °C. Its edge is low
reference spur: a differential PFD of DCVSL gates hands the current-steering charge pumps true and
complementary controls from the same gate, so no inverter skews up against down. A synthesisable
controller powers the loop up, searches the band, closes the loop and watches lock.

```
ref_in ─►┌─────┐ up,upb ┌────────┐ vp ┌─────────────────────┐ vp ┌──────────────────────────┐
 (CMOS)  │ pfd │───────►│ pump_p │───►│ lpf: R_P∥C_P → vcm  │───►│ vco: complementary LC,   │──► outbuf ─► clk_out
 div,divb│DCVSL│ dn,dnb ├────────┤ vi │      C_I            │ vi │ 2 varactor pairs, 3-bit  │    CML→CMOS   (spine)
   ┌────►│ clr │───────►│ pump_i │───►│ presets (loop_en=0) │─┬─►│ MIM bank; coil outside   │
   │     └─────┘        └────────┘    └─────────────────────┘ │  └────────────┬─────────────┘
   │                                              vimon ◄─────┘ vi_lo, vi_hi  │
   │   ┌────────────┐  ┌──────────────────────┐   ┌───────────────┐           │
   └───┤ retime     │◄─┤ counters: TSPC M=5,  │◄──┤ prescaler CML │◄──────────┘
       │ DCVSL flop │  │ S=4 swallow, mc ─────┼──►│ 4/5, AND in   │
       └──┬─────┬───┘  └──────────────────────┘   │ the latch     │
          │     └► lkw (±1 ns window)             └───────────────┘
          └► div_out ─► logic (rtl/: sequencer, band search, lock detect, registers, trim)
bias (constant-gm): every tail and pump current, ib_mon, vcm, the varactor gate bias vgb and vpre
```

## Results

Figures from the CI run of 2026-12-20 (`bash .ci/run` on a clean clone of commit 7fc314c with a
copy of the shared folder beside it, an empty HOME and CI=true, 2508 s on 8 cores; the commits after
it changed documents, plots, notes and one comment line). The analog rows are **schematic** (xschem
netlists with estimated wire loads; nothing is drawn or extracted yet) and the loop-dynamics rows
are **model** (the edge-by-edge model fitted at that corner by the blocks bench), at tt (1.8 V,
25 °C), ss (1.71 V, 125 °C, R/C high) and ff (1.89 V, −40 °C, R/C low). Verdict: SIGNOFF OPEN, with
the three faults caught; every unmet or unbuilt item is in `signoff/pending`.

| row | limit | tt | ss | ff | source, bench | state |
|---|---|---|---|---|---|---|
| lowest band's lowest frequency (GHz) | ≤ 2.34 | 2.160 | 2.066 | 2.233 | schematic, vco | met |
| highest band's highest frequency (GHz) | ≥ 2.46 | 2.680 | 2.596 | 2.743 | schematic, vco | met |
| least band overlap (%) | ≥ 30 | 53.3 | 44.3 | 57.4 | schematic, vco | met |
| reference spur (dBc) | ≤ −40 (stretch −45) | −56.2 | −62.9 | −55.2 | schematic, pump (K from the oscillator in the same run) | met, stretch met |
| static phase error, 10 mismatch samples (ps) | ≤ 25 | 8.2 to 36.9 | 5.0 to 32.7 | 10.9 to 33.8 | schematic, spe | open: 6 of 30 samples over (pending) |
| loop bandwidth, worst of three vi (MHz) | 1.5 to 2.5 | 1.935 | 1.936 | 1.878 | model, blocks | met |
| phase margin, least of three vi (°) | ≥ 55 | 65.8 | 65.5 | 64.8 | model, blocks | met |
| cold lock, band search included (µs) | ≤ 20 | 9.32 | 9.03 | 9.03 | model with the RTL in Icarus, blocks | met |
| jitter, 10 kHz to 50 MHz (ps) | ≤ 1.5 at ss | – | – | – | model estimate, blocks | not built (pending) |
| settling run: largest error, last 20 cycles (ps) | ≤ 25 | 13.7 | 3.2 | 1.8 | transistor PFD, pumps, filter, bias with the fitted oscillator and dividers, loop | met |
| ten-cycle runs: cycles per divided period − 24 | 0 | 0 | 0 | 0 | all transistors, loop | met |
| ten-cycle runs: share of the 20 ps step removed (%) | ≥ 10 | 75.7 | 99.2 | 63.1 | all transistors, loop | met |
| model against the settling run (% of the step) | ≤ 20 | 18.2 | 23.3 | 18.7 | model against schematic, loop | open at ss (pending) |
| power, every analog block in lock (mW) | ≤ 36 at tt | 18.71 | (18.31) | (20.02) | schematic, loop | met |
| logic: cases, failed checks, unknown bits after reset | ≥ 6, 0, 0 | 9, 0, 0 | – | – | RTL in Icarus around the model, logic | met |
| logic flow: violations and slack | 0, ≥ 0 | – | – | – | OpenROAD flow | not built (pending) |

The project's own rows, kept from the reviews, from the same run (schematic):

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| divider: departure from 24 cycles, 2.1 to 3.0 GHz (R9) | 0 | 0 | 0 | 0 | divider |
| divider: modulus-control loop (ns, R9) | ≤ 0.65 | 0.433 | 0.559 | 0.334 | divider |
| lock window, early and late edge (ns, V11) | ≥ −1, ≤ 1 | −0.478, 0.590 | −0.755, 0.811 | −0.353, 0.417 | divider |
| oscillator start-up from a supply ramp (ns, V7) | ≤ 200 | 78.7 | 109.8 | 57.4 | vco |
| vimon: trip points inside the match window (mV, V14) | ≥ 0 | 160.7, 191.9 | 91.2, 153.2 | 206.2, 220.3 | vimon |
| vimon: trip points against 0.265 and 0.735 vdd (mV) | ±3 | −0.42, 0.65 | −0.01, 0.48 | −0.78, 0.40 | vimon |
| vimon: capacitance and DC current on vi (fF, nA, S2) | ≤ 20, ≤ 1 | 9.8, 0 | 10.3, 0 | 9.2, 0 | vimon |
| settling run: cycle slips (V3) | 0 | 0 | 0 | 0 | loop |
| ten-cycle runs: start frequency (GHz, V4) | 2.3952 to 2.4048 | 2.39681 | 2.39644 | 2.39763 | loop |
| ten-cycle runs: first cycle's step (ps, R13) | 18 to 22 | 20.00 | 19.99 | 19.99 | loop |

Beside the rows (same run): up/dn skew at the pump switches 1.4 / 2.7 / 1.1 ps and pump_p's net
charge −14.6 / −7.4 / −17.6 fC a cycle (pump bench); the PFD's reset 130 / 174 / 105 ps and its skew
where the true and complement outputs cross −9.5 / −11.5 / −6.8 ps (blocks bench); K_I's spread over
the window 42.5 / 39.3 / 43.5 % (vco bench; R2 asks ±25 %); the closed-loop −3 dB point 2.78 / 2.93 /
2.61 MHz (blocks bench, model).

The crossings (slow and cold, fast and hot at 1.71 V, passives high and low against typical
transistors) are in the datasheet, section 5.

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
spe bench), `make spe`, `make vimon`, `make blocks`, `make model` (fit and comparison); `make logic`
(no corner); `make crossings` (outside CI).

Set-up and the whole check, as CI runs it: `bash .ci/run`. It installs the Debian and Python packages
it uses, builds the netlists, runs `make test`, then `signoff run` on each configuration in
`signoff/`, prints `signoff/pending`, and ends with the wall time, `nproc` and the CPU time. The
machine's ngspice, xschem, Icarus Verilog, signoff and the sky130A kit under `PDK_ROOT` are needed.

## CI time

The CI run above took 2508 s of wall time on 8 cores and 247.8 core-minutes of CPU, over the
240 core-minute budget by 3 %. Each bench's share, from the CPU time that each bench prints (all
corners and samples), is listed below.

| part | core-minutes | budget |
|---|---|---|
| build, tests | about 1 | 2 |
| vco | 18.6 | 25 |
| pump | 27.1 | 25 |
| spe (10 samples at each corner) | 47.0 | 35 |
| divider | 18.6 | 15 |
| vimon, logic | 1.7 | 15 (with the flow) |
| blocks | 31.1 | 25 |
| loop | 72.2 | 75 |
| faults (blocks, vimon and logic, each at its corners) | about 30 | 23 |

Each bench stays under half its time-out: the longest single run was a loop bench of 1107 s
(time-out 60 minutes), and the longest of the others a pump bench of about 734 s at ff (time-out 30
minutes), read from the run folders' file times. Run alone, the benches take
20 to 40 % less CPU than in CI, where signoff runs them side by side; a run with half the cores given
to signoff used the same CPU per bench (`doc/notes/ci-cpu-budget.md`).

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
