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
 div,divb│DCVSL│ dn,dnb ├────────┤ vi │      C_I            │ vi │ 2 varactor pairs, 3-bit  │    CML→CMOS   (spine)
   ┌────►│ clr │───────►│ pump_i │───►│ presets (loop_en=0) │─┬─►│ MIM bank; coil outside   │
   │     └─────┘        └────────┘    └─────────────────────┘ │  └────────────┬─────────────┘
   │                                              vimon ◄─────┘ vi_lo, vi_hi  │
   │   ┌────────────┐  ┌──────────────────────┐   ┌───────────────┐           │
   └───┤ retime     │◄─┤ counters: TSPC M=5,  │◄──┤ prescaler CML │◄──────────┘
       │ DCVSL flop │  │ S=4 swallow, mc ─────┼──►│ 4/5, AND in   │
       └──┬─────┬───┘  └──────────────────────┘   │ the latch     │
          │     └► lkw (±1 ns window)             └───────────────┘
          └► div_out ─► logic (rtl/: sequencer, band search, lock detect, reference watch and
                        holdover on div_out and the PFD's dns, retry, registers, trim) ─► lock
bias (constant-gm): every tail and pump current, ib_mon, vcm, the varactor gate bias vgb and vpre
```

## Results

Figures from the CI run of 2026-12-21 (`bash .ci/run` on a clean clone of commit b45d205 with a
copy of the shared folder beside it, an empty HOME and CI=true, 1866 s on 8 cores; the commits after
it changed documents and plots). The analog rows are **schematic** (xschem netlists with estimated
wire loads; nothing is drawn or extracted yet) and the loop-dynamics rows are **model** (the
edge-by-edge model fitted at that corner by the blocks bench), at tt (1.8 V, 25 °C), ss (1.71 V,
125 °C, R/C high) and ff (1.89 V, −40 °C, R/C low). Verdict: SIGNOFF OPEN, with the three faults
caught; every unmet or unbuilt item is in `signoff/pending`. A second run on a clean clone of the same
commit with nothing beside it gave the same figures and verdict (the lock comparison N/A), in 1778 s
and 178.1 core-minutes.

| row | limit | tt | ss | ff | source, bench | state |
|---|---|---|---|---|---|---|
| lowest band's lowest frequency (GHz) | ≤ 2.34 | 2.160 | 2.066 | 2.232 | schematic, vco | met |
| highest band's highest frequency (GHz) | ≥ 2.46 | 2.680 | 2.596 | 2.743 | schematic, vco | met |
| least band overlap (%) | ≥ 30 | 53.3 | 44.3 | 57.4 | schematic, vco | met |
| reference spur (dBc) | ≤ −40 (stretch −45) | −63.4 | −69.9 | −62.3 | schematic, pump (K from the oscillator in the same run) | met, stretch met |
| static phase error, 10 mismatch samples (ps) | ≤ 25 | 7.5 to 19.7 | 1.8 to 26.1 | 6.9 to 14.1 | schematic, spe | open: 1 of 30 samples over, at ss (pending) |
| loop bandwidth, worst of three vi (MHz) | 1.5 to 2.5 | 1.933 | 1.934 | 1.881 | model, blocks | met |
| phase margin, least of three vi (°) | ≥ 55 | 65.1 | 64.6 | 63.8 | model, blocks | met |
| cold lock, band search included (µs) | ≤ 20 | 9.31 | 9.03 | 9.03 | model with the RTL in Icarus, blocks | met |
| jitter, 10 kHz to 50 MHz (ps) | ≤ 1.5 at ss | – | – | – | model estimate, blocks | not built (pending) |
| settling run: largest error, last 20 cycles (ps) | ≤ 25 | 13.1 | 7.0 | 2.4 | transistor PFD, pumps, filter, bias with the fitted oscillator and dividers, loop | met |
| ten-cycle runs: cycles per divided period − 24 | 0 | 0 | 0 | 0 | all transistors, loop | met |
| ten-cycle runs: share of the 20 ps step removed (%) | ≥ 10 | 77.7 | 76.6 | 75.6 | all transistors, loop | met |
| model against the settling run (% of the step) | ≤ 20 | 8.0 | 4.5 | 5.7 | model against schematic, loop | met |
| power, every analog block in lock (mW) | ≤ 36 at tt | 18.97 | (18.54) | (20.33) | schematic, loop | met |
| logic: cases, failed checks, unknown bits after reset | ≥ 6, 0, 0 | 9, 0, 0 | – | – | RTL in Icarus around the model, logic | met |
| logic flow: violations and slack | 0, ≥ 0 | – | – | – | OpenROAD flow | not built (pending) |

The project's own rows, kept from the reviews, from the same run (schematic):

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| divider: departure from 24 cycles, 2.1 to 3.0 GHz (R9) | 0 | 0 | 0 | 0 | divider |
| divider: modulus-control loop (ns, R9) | ≤ 0.65 | 0.433 | 0.559 | 0.334 | divider |
| lock window, early and late edge (ns, V11) | ≥ −1, ≤ 1 | −0.478, 0.590 | −0.755, 0.811 | −0.353, 0.417 | divider |
| oscillator start-up from a supply ramp (ns, V7) | ≤ 200 | 78.7 | 109.8 | 57.4 | vco |
| vimon: trip points inside the match window (mV, V14) | ≥ 0 | 161.4, 190.6 | 92.2, 152.1 | 208.4, 218.7 | vimon |
| vimon: trip points against 0.265 and 0.735 vdd (mV) | ±3 | −0.56, 0.72 | −0.03, 0.53 | −0.68, 0.44 | vimon |
| vimon: capacitance and DC current on vi (fF, nA, S2) | ≤ 20, ≤ 1 | 9.8, 0 | 10.3, 0 | 9.2, 0 | vimon |
| settling run: cycle slips (V3) | 0 | 0 | 0 | 0 | loop |
| ten-cycle runs: start frequency (GHz, V4) | 2.3952 to 2.4048 | 2.39637 | 2.39656 | 2.39764 | loop |
| ten-cycle runs: first cycle's step (ps, R13) | 18 to 22 | 20.00 | 19.99 | 19.99 | loop |

Beside the rows (same run): up/dn skew at the pump switches 1.7 / 2.9 / 1.0 ps and pump_p's net
charge −6.9 / −2.4 / −6.7 fC a cycle (pump bench); the PFD's reset 143 / 204 / 102 ps and its skew
where the true and complement outputs cross −6.3 / −8.3 / −5.9 ps (blocks bench); K_I's spread over
the window 42.3 / 39.1 / 43.3 % (vco bench; R2 asks ±25 %); the closed-loop −3 dB point 2.79 / 2.95 /
2.63 MHz (blocks bench, model).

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

The CI run above took 1866 s of wall time on 8 cores and 190.3 core-minutes of CPU, within the 240
core-minute budget. Each bench's share, from the CPU time that each bench prints (all corners and
samples), is listed below.

| part | core-minutes | budget |
|---|---|---|
| build, tests, logic (the rest of the total) | about 1 | 2 |
| vco | 17.6 | 25 |
| pump | 21.8 | 25 |
| spe (10 samples at each corner) | 40.2 | 35 |
| divider | 17.4 | 15 |
| vimon | 1.9 | 15 (with the flow) |
| blocks | 18.6 | 25 |
| loop | 56.5 | 75 |
| faults (blocks, vimon and logic, each at its corners) | 15.4 | 23 |

Every bench took less than half its time-out, read from the run folders' file times: the loop
bench 808 to 850 s (60 minutes), the pump bench 444 to 561 s, the blocks bench 331 to 365 s and
each spe sample at most 146 s (30 minutes each). The spe and divider benches stay over their own
shares of the budget, inside the total. The blocks bench's oscillator points start from a settled
point of their band and the pump bench's lock run runs its oscillator 210 ns instead of 350
(`doc/notes/ci-cpu-budget.md`); the blocks measurement also runs inside the loop bench and the
model-row fault.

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
