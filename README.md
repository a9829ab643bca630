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

Figures from the CI run «CI run». The analog rows are **schematic** (xschem netlists with estimated
wire loads; nothing is drawn or extracted yet) and the loop-dynamics rows are **model** (the
edge-by-edge model fitted at that corner by the blocks bench), at tt (1.8 V, 25 °C), ss (1.71 V,
125 °C, R/C high) and ff (1.89 V, −40 °C, R/C low). Verdict: «verdict»; every unmet or unbuilt item is
in `signoff/pending`.

«results table»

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

«ci time»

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
