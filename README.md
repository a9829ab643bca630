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

Figures of commit be9b21e (pump_i at 50 µA with C_I 8 pF, the PFD's dns output, the reference
watch). Every row except the loop rows comes from its CI run (`bash .ci/run` on a clean clone with a
copy of the shared folder beside it, an empty HOME and CI=true, started 2026-12-21 06:13; that run had
not ended when these documents were written: signoff's spec group read OPEN, 33 of 40 items passed,
every failure in `signoff/pending`, with the faults still running). The loop rows come from a hand run of the loop bench on the same tree (`signoff sim
signoff/cusp_fabric.toml loop --corner tt,ss,ff`, 2026-12-21).
The analog rows are **schematic** (xschem netlists with estimated wire loads; nothing is drawn or
extracted yet) and the loop-dynamics rows are **model** (the edge-by-edge model fitted at that corner
by the blocks bench), at tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, R/C high) and ff (1.89 V, −40 °C,
R/C low). Every unmet or unbuilt item is in `signoff/pending`.

| row | limit | tt | ss | ff | source, bench | state |
|---|---|---|---|---|---|---|
| lowest band's lowest frequency (GHz) | ≤ 2.34 | 2.160 | 2.066 | 2.232 | schematic, vco | met |
| highest band's highest frequency (GHz) | ≥ 2.46 | 2.680 | 2.596 | 2.743 | schematic, vco | met |
| least band overlap (%) | ≥ 30 | 53.3 | 44.3 | 57.4 | schematic, vco | met |
| reference spur (dBc) | ≤ −40 (stretch −45) | −64.5 | −71.0 | −62.3 | schematic, pump (K from the oscillator in the same run) | met, stretch met |
| static phase error, 10 mismatch samples (ps) | ≤ 25 | 10.2 to 19.6 | 5.4 to 24.4 | 7.1 to 13.0 | schematic, spe | met (0.6 ps of margin at ss) |
| loop bandwidth, worst of three vi (MHz) | 1.5 to 2.5 | 1.940 | 1.940 | 1.891 | model, blocks | met |
| phase margin, least of three vi (°) | ≥ 55 | 63.6 | 63.5 | 61.9 | model, blocks | met |
| cold lock, band search included (µs) | ≤ 20 | 9.28 | 9.03 | 9.03 | model with the RTL in Icarus, blocks | met |
| jitter, 10 kHz to 50 MHz (ps) | ≤ 1.5 at ss | – | – | – | model estimate, blocks | not built (pending) |
| settling run: largest error, last 20 cycles (ps) | ≤ 25 | 13.4 | 4.7 | 3.3 | transistor PFD, pumps, filter, bias with the fitted oscillator and dividers, loop | met |
| ten-cycle runs: cycles per divided period − 24 | 0 | 0 | 0 | 0 | all transistors, loop | met |
| ten-cycle runs: share of the 20 ps step removed (%) | ≥ 10 | 87.7 | 83.2 | 83.0 | all transistors, loop | met |
| model against the settling run (% of the step) | ≤ 20 | 7.4 | 4.5 | 6.1 | model against schematic, loop | met |
| power, every analog block in lock (mW) | ≤ 36 at tt | 19.17 | (18.69) | (20.56) | schematic, loop | met |
| logic: cases, failed checks, unknown bits after reset | ≥ 6, 0, 0 | 14, 0, 0 | – | – | RTL in Icarus around the model, logic | met |
| logic flow: violations and slack | 0, ≥ 0 | – | – | – | OpenROAD flow | not built (pending) |

The project's own rows, kept from the reviews (schematic; the same runs):

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| divider: departure from 24 cycles, 2.1 to 3.0 GHz (R9) | 0 | 0 | 0 | 0 | divider |
| divider: modulus-control loop (ns, R9) | ≤ 0.65 | 0.433 | 0.559 | 0.334 | divider |
| lock window, early and late edge (ns, V11) | ≥ −1, ≤ 1 | −0.478, 0.590 | −0.755, 0.811 | −0.353, 0.417 | divider |
| oscillator start-up from a supply ramp (ns, V7) | ≤ 200 | 78.7 | 109.8 | 57.4 | vco |
| vimon: trip points inside the match window (mV, V14) | ≥ 0 | 148.8, 161.9 | 74.4, 124.6 | 199.9, 190.9 | vimon |
| vimon: trip points against 0.265 and 0.735 vdd (mV) | ±3 | −0.42, 0.69 | −0.07, 0.47 | −0.48, 0.75 | vimon |
| vimon: capacitance and DC current on vi (fF, nA, S2) | ≤ 20, ≤ 1 | 9.8, 0 | 10.3, 0 | 9.2, 0 | vimon |
| settling run: cycle slips (V3) | 0 | 0 | 0 | 0 | loop |
| ten-cycle runs: start frequency (GHz, V4) | 2.3952 to 2.4048 | 2.40000 | 2.40003 | 2.39954 | loop |
| ten-cycle runs: first cycle's step (ps, R13) | 18 to 22 | 20.00 | 19.99 | 19.99 | loop |
| holdover: drift over 10 µs, PFD held clear (ppm, W1, W4) | ≤ 100 | 0.18 | 656 | – | holdover: open at ss (pending) |

The holdover bench at ff had not ended when this was written (0.31 ppm in a hand run before C_I went
to 8 pF). The tank is held at its DC point there (the kit's nfet has no gate leakage or GIDL, so the
varactor ports' leakage is their junctions').

Beside the rows: up/dn skew at the pump switches 1.7 / 2.9 / 1.0 ps and pump_p's net charge −5.7 /
−3.0 / −6.2 fC a cycle (pump bench, CI run of be9b21e); the PFD's reset 143 / 204 / 102 ps and its
skew where the true and complement outputs cross −6.3 / −8.3 / −6.1 ps (blocks bench); K_I's spread
over the window 42.3 / 39.1 / 43.3 % (vco bench; R2 asks ±25 %); the closed-loop −3 dB point 2.83 /
2.97 / 2.68 MHz (blocks bench, model). In the logic bench (tt parameter set, model) the lock pin falls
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
spe bench), `make spe`, `make vimon`, `make holdover`, `make blocks`, `make model` (fit and comparison); `make logic`
(no corner); `make crossings` (outside CI).

Set-up and the whole check, as CI runs it: `bash .ci/run`. It installs the Debian and Python packages
it uses, builds the netlists, runs `make test`, then `signoff run` on each configuration in
`signoff/`, prints `signoff/pending`, each bench run's wall time against its time-out, and ends with
the wall time, `nproc` and the CPU time. The
machine's ngspice, xschem, Icarus Verilog, signoff and the sky130A kit under `PDK_ROOT` are needed.

## CI time

`.ci/run` prints each bench run's wall time against its time-out (`benches/ci_times.py`), `nproc` and
the CPU total. The CI run of be9b21e had not ended when this was written. From its run folders: the
pump bench took 1393 / 1192 / 1618 s of its 30-minute time-out at tt / ss / ff (77, 66 and 90 %,
against the 40 % that the review asks), the blocks bench 997 / 963 / 1066 s (53 to 59 %), the divider
bench up to 1019 s (57 %), the loop bench 2622 / 2551 / 2711 s of its 60 minutes (73, 71 and 75 %), the vco bench 546 / 541 / 621 s (30 to 35 %), the holdover bench 262 to
285 s (16 %) and each spe sample 276 to 407 s (at most 23 %). The vco bench's cells did not change, yet it took 771 to 907 CPU
seconds a corner against about 350 in the CI run of b45d205, so this machine runs the benches about
2.3 times slower, as the review's rerun found (W7). The spe samples took 262 to 321 CPU s (about 146
before, on the faster machine). CI's CPU stays over 240 core-minutes on this machine and the pump
bench over 40 % of its time-out: the work is not cut yet, and `doc/notes/ci-cpu-budget.md` names the
places.

The CI run of b45d205 took 1866 s of wall time on 8 cores and 190.3 core-minutes on the faster
machine. Its shares of the budget, from the CPU time that each bench prints (all corners and
samples), are listed below.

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
