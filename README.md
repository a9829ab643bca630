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

Figures of commit 9aac24e (the review's repairs with the third round of CI cuts of review W7). Every
row comes from its CI run (`bash .ci/run` on a clean clone with a copy of the shared folder beside it,
an empty HOME and CI=true, started 2026-12-21 17:35): signoff's spec group read OPEN, 34 of 41 items
passed, every failure in `signoff/pending`.
The analog rows are **schematic** (xschem netlists with estimated wire loads; nothing is drawn or
extracted yet) and the loop-dynamics rows are **model** (the edge-by-edge model fitted at that corner
by the blocks bench), at tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, R/C high) and ff (1.89 V, −40 °C,
R/C low). Every unmet or unbuilt item is in `signoff/pending`.

| row | limit | tt | ss | ff | source, bench | state |
|---|---|---|---|---|---|---|
| lowest band's lowest frequency (GHz) | ≤ 2.34 | 2.160 | 2.066 | 2.232 | schematic, vco | met |
| highest band's highest frequency (GHz) | ≥ 2.46 | 2.680 | 2.596 | 2.743 | schematic, vco | met |
| least band overlap (%) | ≥ 30 | 53.3 | 44.3 | 57.4 | schematic, vco | met |
| reference spur (dBc) | ≤ −40 (stretch −45) | −64.2 | −69.9 | −62.0 | schematic, pump (K from the oscillator in the same run) | met, stretch met |
| static phase error, 10 mismatch samples (ps) | ≤ 25 | 9.7 to 19.6 | 5.3 to 24.4 | 7.1 to 12.9 | schematic, spe | met (0.6 ps of margin at ss) |
| loop bandwidth, worst of three vi (MHz) | 1.5 to 2.5 | 1.934 | 1.937 | 1.899 | model, blocks | met |
| phase margin, least of three vi (°) | ≥ 55 | 63.6 | 63.5 | 62.0 | model, blocks | met |
| cold lock, band search included (µs) | ≤ 20 | 9.29 | 9.03 | 9.03 | model with the RTL in Icarus, blocks | met |
| jitter, 10 kHz to 50 MHz (ps) | ≤ 1.5 at ss | – | – | – | model estimate, blocks | not built (pending) |
| settling run: largest error, last 20 cycles (ps) | ≤ 25 | 13.2 | 4.6 | 3.3 | transistor PFD, pumps, filter, bias with the fitted oscillator and dividers, loop | met |
| ten-cycle runs: cycles per divided period − 24 | 0 | 0 | 0 | 0 | all transistors, loop | met |
| ten-cycle runs: share of the 20 ps step removed (%) | ≥ 10 | 86.4 | 83.3 | 91.0 | all transistors, loop | met |
| model against the settling run (% of the step) | ≤ 20 | 7.3 | 4.5 | 6.1 | model against schematic, loop | met |
| power, every analog block in lock (mW) | ≤ 36 at tt | 19.17 | (18.69) | (20.55) | schematic, loop | met |
| logic: cases, failed checks, unknown bits after reset | ≥ 6, 0, 0 | 14, 0, 0 | – | – | RTL in Icarus around the model, logic | met |
| logic flow: violations and slack | 0, ≥ 0 | – | – | – | OpenROAD flow | not built (pending) |

The project's own rows, kept from the reviews (schematic; the same runs):

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| divider: departure from 24 cycles, 2.1 to 3.0 GHz (R9) | 0 | 0 | 0 | 0 | divider |
| divider: modulus-control loop (ns, R9) | ≤ 0.65 | 0.437 | 0.562 | 0.338 | divider |
| lock window, early and late edge (ns, V11) | ≥ −1, ≤ 1 | −0.476, 0.591 | −0.754, 0.812 | −0.352, 0.417 | divider |
| oscillator start-up from a supply ramp (ns, V7) | ≤ 200 | 78.7 | 109.8 | 57.4 | vco |
| vimon: trip points inside the match window (mV, V14) | ≥ 0 | 148.8, 161.9 | 74.4, 124.6 | 199.9, 190.9 | vimon |
| vimon: trip points against 0.265 and 0.735 vdd (mV) | ±3 | −0.42, 0.69 | −0.07, 0.47 | −0.48, 0.75 | vimon |
| vimon: capacitance and DC current on vi (fF, nA, S2) | ≤ 20, ≤ 1 | 9.8, 0 | 10.3, 0 | 9.2, 0 | vimon |
| settling run: cycle slips (V3) | 0 | 0 | 0 | 0 | loop |
| ten-cycle runs: start frequency (GHz, V4) | 2.3952 to 2.4048 | 2.39987 | 2.39998 | 2.39948 | loop |
| ten-cycle runs: first cycle's step (ps, R13) | 18 to 22 | 20.00 | 19.99 | 19.99 | loop |
| holdover: drift over 10 µs, PFD held clear (ppm, W1, W4) | ≤ 100 | 0.23 | 656 | 0.13 | holdover: open at ss (pending) |
| filter: proportional pole 1/(2π R_P C_P), C_P with the vp port (MHz, W7) | ≥ 6 | 11.18 | 8.46 | 14.84 | lpf |

The holdover bench holds the tank at its DC point (the kit's nfet has no gate leakage or GIDL, so the
varactor ports' leakage is their junctions'). The filter row is the lpf_cp_length fault's catch,
on a bench of a few seconds (`doc/notes/ci-cpu-budget.md`, third round).

Beside the rows: up/dn skew at the pump switches 1.7 / 2.8 / 1.0 ps and pump_p's net charge −5.7 /
−3.6 / −6.1 fC a cycle over six cycles (pump bench); the PFD's reset 143 / 204 / 102 ps and its
skew where the true and complement outputs cross −6.3 / −8.3 / −6.1 ps (blocks bench); K_I's spread
over the window 45.1 / 41.4 / 46.2 % (vco bench, inner points now chained from a band end, which
read about 0.5 MHz high; R2 asks ±25 %); the closed-loop −3 dB point 2.82 /
2.97 / 2.69 MHz (blocks bench, model). In the logic bench (tt parameter set, model) the lock pin falls
4.27 ns after the first missing reference edge, vi steps 22.2 mV at the loss, and lock returns
2.65 to 3.34 µs after the reference, at each of 20 return phases, for gaps of 1 µs and 20 µs.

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
spe bench), `make spe`, `make vimon`, `make holdover`, `make lpf` (filter values and the proportional pole), `make blocks`, `make model` (fit and comparison); `make logic`
(no corner); `make crossings` (outside CI).

Set-up and the whole check, as CI runs it: `bash .ci/run`. It installs the Debian and Python packages
it uses, builds the netlists, runs `make test`, then `signoff run` on each configuration in
`signoff/`, prints `signoff/pending`, each bench run's wall time against its time-out, and ends with
the wall time, `nproc` and the CPU time. The
machine's ngspice, xschem, Icarus Verilog, signoff and the sky130A kit under `PDK_ROOT` are needed.

## CI time

`.ci/run` prints each bench run's wall time against its time-out (`benches/ci_times.py`), `nproc` and
the CPU total, and runs at most four bench runs at once (`signoff run -j 4`): past four ngspice runs
this machine's 8 vCPUs gave no more throughput, only more CPU seconds a run
(`doc/notes/ci-cpu-budget.md`, the machine's throughput). The CI run of 9aac24e (clean clone, copy
of the shared folder beside it, empty HOME, CI=true, 8 cores, started 2026-12-21 17:35) took 4534 s
of wall time and 426.4 core-minutes, and still misses the budget of review W7: 240 core-minutes, and
every bench under 40 % of its time-out. The loop bench took 1623 / 1554 / 1681 s of its 60 minutes at
tt / ss / ff (45.1, 43.2 and 46.7 %) and the pump bench 866 / 672 / 951 s of its 30 (48.1, 37.4 and
52.8 %). The blocks bench took 491 / 469 / 603 s (at most 33.5 %), the vco bench 352 / 325 / 479 s
(at most 26.6 %), the divider 311 to 389 s, each spe sample at most 208 s (11.6 %), and the holdover,
vimon, lpf and logic benches under 9 %. The spec group ended after 4404 s and the faults took 106 s
(the lpf_cp_length fault now reruns the filter bench, 3 to 6 s a corner, instead of the blocks
bench). The CI run of 757d998 before it (spe at 5 ns steps, since dropped) took 5110 s and 458.5
core-minutes. By the analysis in `doc/notes/ci-cpu-budget.md` (third round), the runs that the
locked rows need cost more than 240 core-minutes on this machine; the item stands in
`signoff/pending` (ci-cpu-budget) after three recorded attempts.

The CI run of b45d205 took 1866 s of wall time on 8 cores and 190.3 core-minutes on a machine about
2.3 times faster (the same vco bench took about 350 CPU s a corner there). Its shares of the budget,
those of the CI run of 21c570c and those of the CI run of 9aac24e, from the CPU time that each bench
prints (all corners and samples), are listed below.

| part | b45d205 | 21c570c | 9aac24e | budget |
|---|---|---|---|---|
| build, tests, logic (the rest of the total) | about 1 | about 6 | about 3 | 2 |
| vco | 17.6 | 39.3 | 35.4 | 25 |
| pump | 21.8 | 48.9 | 41.2 | 25 |
| spe (10 samples at each corner) | 40.2 | 109.2 | 89.6 | 35 |
| divider | 17.4 | 31.7 | 29.1 | 15 |
| vimon | 1.9 | 4.2 | 3.5 | 15 (with the flow) |
| holdover | – | 6.5 (ff stopped) | 9.0 | – |
| lpf | – | – | 0.2 | – |
| blocks | 18.6 | 46.6 | 43.0 | 25 |
| loop | 56.5 | 197.9 | 169.6 | 75 |
| faults (each at its bench's corners) | 15.4 | 40.6 | 3.2 | 23 |
| whole CI | 190.3 | 532.3 | 426.4 | 240 |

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
