# cusp-fabric datasheet

## 1. Description

cusp-fabric is an integer-N charge-pump PLL for a switch ASIC. It makes the 2.4 GHz fabric and
network-on-chip clock from a 100 MHz reference (N = 24) in SKY130 at 1.8 V ±5 % from −40 to 125 °C.
A differential PFD of DCVSL gates hands the current-steering proportional and integral pumps true and
complementary controls from the same gate, so no inverter skews up against down and the reference
spur stays low. The dual-path filter is on chip, the oscillator is a complementary LC core with eight
bands, and a synthesisable controller powers the loop up, picks the band, closes the loop, watches
lock and trims the proportional current.

Every figure below names the run that made it and whether it is **schematic** (transistors from the
xschem netlists with estimated wire loads), **model** (the edge-by-edge loop model fitted to the block
benches at that corner) or **extracted** (the PFD and both pumps, from their drawn layouts,
capacitance only). Corners: tt (1.8 V, 25 °C),
ss (1.71 V, 125 °C, resistors and capacitors high), ff (1.89 V, −40 °C, resistors and capacitors low).

## 2. Pins

The top level is `cusp_pll` (`spice/cusp_pll.spice`); the controller is `cusp_logic` (`rtl/`). The
analog pins are listed below.

| pin | description | type | direction | allowed voltage |
|---|---|---|---|---|
| vdd, vss | supply and ground | supply | – | 1.71 to 1.89 V |
| ref | 100 MHz reference; the rows hold for a rising edge of 150 to 250 ps from 20 to 80 % at this pin (section 4) | CMOS | in | 0 to vdd |
| b0, b1, b2 | band code, a higher code gives a higher frequency | CMOS | in | 0 to vdd |
| t0..t3 | proportional pump trim, I_P = 150 µA + 30 µA × code, nominal code 5 (300 µA) | CMOS | in | 0 to vdd |
| loop_en | 1 closes the loop, 0 holds vi at vpre and vp at vcm | CMOS | in | 0 to vdd |
| cp_en | 1 enables both pumps. With cp_en = 0, pump_i still draws current from vi, so cp_en stays 1 whenever loop_en = 1 | CMOS | in | 0 to vdd |
| pdn | 1 powers the bias down | CMOS | in | 0 to vdd |
| pfd_clr | 1 holds the PFD idle, both state latches cleared | CMOS | in | 0 to vdd |
| div_rst, div_rstb | divider reset, prescaler (high) and counters (low) | CMOS | in | 0 to vdd |
| clk_out | 2.4 GHz clock into the spine (100 fF estimated) | CMOS | out | 0 to vdd |
| div_out | divided clock, one pulse a reference period | CMOS | out | 0 to vdd |
| lkw | 1 when the divided edge lies within the lock window around ref | CMOS | out | 0 to vdd |
| vi_lo, vi_hi | vi below 0.265 vdd or above 0.735 vdd | CMOS | out | 0 to vdd |
| dns | the PFD's dn through two inverters, for the controller's reference watch (up carries an equal dummy buffer) | CMOS | out | 0 to vdd |

The controller `cusp_logic` is placed beside the analog top level and wired to it by name; its own
ports are listed below. Every one is a sky130hd CMOS pin on vdd (1.71 to 1.89 V), and every output
except pfd_clr and lock is a flop on ref's rising edge.

| pin | description | type | direction | allowed voltage |
|---|---|---|---|---|
| ref | 100 MHz reference, clock of the sequencer and registers | CMOS (sky130hd) | in | 0 to vdd |
| rst_n | reset, low active, released through two flops on ref | CMOS (sky130hd) | in | 0 to vdd |
| div_out, dn, lkw, vi_lo, vi_hi | from the analog top level (div_out clocks the Gray counter and the reference watch) | CMOS (sky130hd) | in | 0 to vdd |
| band[2:0], ptrim[3:0], pdn, cp_en, loop_en, div_rst | to the analog top level (ptrim drives t0..t3) | CMOS (sky130hd) | out | 0 to vdd |
| pfd_clr | the sequencer's clear, taken on ref's falling edge, or the reference watch's ref_lost | CMOS (sky130hd) | out | 0 to vdd |
| lock | 1 while lock is claimed and the reference is present. It falls with no ref edge, one div_out pulse after the first divided edge that finds no reference, and rises again only after two good lock windows. | CMOS (sky130hd) | out | 0 to vdd |
| reg_addr[3:0], reg_wdata[7:0], reg_we | register port, written on the ref edge with reg_we = 1 | CMOS (sky130hd) | in | 0 to vdd |
| reg_rdata[7:0] | read data of reg_addr, one ref cycle after the address | CMOS (sky130hd) | out | 0 to vdd |

### 2.1 Registers

The register map is listed below. Every address of the 4-bit space is mapped, and the controller
runs the whole start-up with every register at its reset value.

| address | name | access | reset | contents |
|---|---|---|---|---|
| 0x0 | control | read/write | 0x01 | bit 0 enable, bit 1 band override enable, bit 2 restart (write 1, reads 0) |
| 0x1 | band override | read/write | 0x04 | bits 2:0 band used instead of the search when the override is enabled |
| 0x2 | status | read, bits 4 and 5 write 1 to clear | 0x00 | bits 2:0 state, 3 locked, 4 lost-lock sticky, 5 cal_fail sticky, 6 vi_lo, 7 vi_hi |
| 0x3 | count low | read | 0x00 | bits 7:0 of the last window's count |
| 0x4 | count high | read | 0x00 | bits 1:0 count bits 9:8 |
| 0x5 | retry limit | read/write | 0x03 | bits 3:0 retries allowed after a fail, 0 never retries |
| 0x6 | retries used | read | 0x00 | bits 3:0 retries since reset, restart, enable = 0 or the last lock claim |
| 0x7 | reference status | read, bit 0 write 1 to clear | 0x00 | bit 0 ref-lost sticky, bit 1 ref_lost_sync (live) |
| 0x8 + b | trim b | read/write | 0x05 | bits 3:0 trim code for band b (0 to 7), I_P = 150 µA + 30 µA × code |

The state codes are 0 reset, 1 bias, 2 search, 3 close, 4 acquire, 5 locked, 6 fail and 7 hold. Writing
enable = 0 returns the sequencer to reset and holds it there, and a restart runs the whole sequence
again. The two count registers can straddle an update, so a reader that needs one count reads both
twice and keeps a pair that agrees. Status bit 3 reads through ref, so the lock pin is the flag to use
while ref may be missing. The controller's design, clock domains and verification are described in
`doc/logic.md`.

## 3. Start-up

The controller runs the sequence below after reset, clocked by ref. The times are those of the cold
start in the model at tt (blocks bench of the CI run named in section 4).

| step | outputs | duration |
|---|---|---|
| reset | pdn = 1, pfd_clr = 1, div_rst = 1 | 2 ref cycles |
| bias settle | pdn = 0, cp_en = 1 | 1 µs by count |
| band search | loop_en = 0, four windows of 136 cycles, each counting 128 | 5.44 µs |
| close | band and trim applied, divider held 4 cycles | 40 ns |
| acquire | loop_en = 1, then pfd_clr = 0 on ref's next falling edge | until two good lock windows |
| locked | lock flagged | 9.13 µs after reset |
| hold | reference lost: loop on, PFD held clear, lock = 0 | while ref is missing |
| fail | cal_fail set, loop open | 10 µs, then a retry from the bias settle (3 retries after reset) |

Note that the pumps' matching amplifier takes 1.3 to 1.8 µs after cp_en to settle (pump bench
timeline, `doc/notes/pump-enable-settling.md`), longer than the 1 µs bias step. It is finished well
before the search ends, so the first window counts at the settled frequency.

### 3.1 Reference loss and holdover

The reference watch in the controller runs on div_out, which the oscillator keeps running when ref
stops. In lock a dn still set at the end of the divided pulse means that ref's edge has not come, so
the PFD is held clear and the lock pin falls about 4.3 ns after the first divided edge without a
reference (the div_out pulse at tt). vi takes one div_out pulse of I_I on C_I at the loss, 22 mV in
the tt parameter set, which puts the held frequency about 0.17 % under its locked value (logic bench,
model). vi and vp then stay on the filter. Only gates sit on them (the varactors are controlled from
their gates), so their drift over 10 µs comes from the pumps' and the filter's leakage: 0.29 ppm at
tt, 0.66 ppm at ss and 0.05 ppm at ff against the project's 100 ppm (holdover bench, extracted PFD and
pumps, tank held at its DC point, CI run of section 4).

When ref returns, the controller re-closes the loop from hold without a band search when the vi
flags are clear, and claims lock after two good windows: 2.67 to 3.19 µs after the return at every one
of 20 return phases, for gaps of 1 µs and 20 µs (logic bench, model, tt parameter set, CI run of section 4). A gap in the
band search restarts the search from its first window, and a gap in the retry wait restarts the
wait.

A reference that drops single edges is handled one edge at a time. Each dropped edge is found one
div_out pulse after the divided edge that finds no reference (0.43 of a reference period of pump
current in the tt parameter set). The loop enters hold with the lock pin low and the ref-lost sticky
bit set, and re-closes from holdover about 10 cycles later without a band search. cal_fail is not
set and no retry is spent. In the logic bench (tt parameter set, model), one edge in 50 dropped for
10 µs, from lock or from loop close, left lock 2.66 µs after the last drop. A drop while the phase
error lies outside the lock window is seen only as a cycle slip.

## 4. Performance

The rows of the specification are listed below from the CI run of 816bbfa (2026-12-24, named in the
README's Results section). Figures elsewhere in this datasheet that cite "the CI run of section 4"
come from the CI run of 6e36541 (given again by that of 9927a26) unless they name another. The PFD and
both pumps are simulated from their extracted layouts in every bench that loads them; the other
blocks from their schematics.

| parameter | limit | tt | ss | ff | source | bench |
|---|---|---|---|---|---|---|
| oscillator, lowest band's lowest frequency | ≤ 2.34 GHz | 2.218 | 2.141 | 2.276 | schematic | vco |
| oscillator, highest band's highest frequency | ≥ 2.46 GHz | 2.668 | 2.607 | 2.709 | schematic | vco |
| least overlap of adjacent bands | ≥ 30 % | 54.43 | 47.39 | 58.19 | schematic | vco |
| reference spur at 100 MHz, at the lock offset (stretch −45 dBc) | ≤ −40 dBc | -69.81 | -74.22 | -58.05 | extracted PFD and pumps | pump |
| static phase error, 10 mismatch samples, window's ends and middle and the lock vi of the calibration's band and its neighbours, ref at 150 ps | ≤ 25 ps | 4.493 to 14.09 | 4.761 to 17.75 | 3.933 to 15.4 (samples 5 and 6 by hand) | extracted PFD and pumps, schematic dividers | spe |
| loop bandwidth, unity gain, worst of three vi, each pump's gain at the lock point | 1.5 to 2.5 MHz | 3.446 (missed) | 3.885 (missed) | 4.602 (missed) | model | blocks |
| phase margin, least of three vi, the same gains | ≥ 55° | 58.01 | 51.45 (missed) | 54.1 (missed) | model | blocks |
| cold lock, band search included | ≤ 20 µs | 9.13 | 9.48 | 9.13 | model and RTL | blocks |
| random jitter, 10 kHz to 50 MHz (stretch 1.2 ps) | ≤ 1.5 ps at ss | 0.5561 | 0.6138 | 0.4373 | model estimate | blocks |
| power, every analog block in lock | ≤ 36 mW at tt | 20.01 | 19.42 | 21.61 | extracted PFD and pumps, the rest schematic | loop |
| settling run, largest error over the last 20 cycles | ≤ 25 ps | 1.697 | 2.078 | 4.103 | extracted PFD and pumps, schematic filter and bias; fitted oscillator and dividers | loop |
| ten-cycle runs, departure from 24 cycles | 0 | 0 | 0 | 0 | extracted PFD and pumps, the rest schematic | loop |
| ten-cycle runs, share of a 20 ps step removed | ≥ 10 % | 106.2 | 101.9 | 79.19 | extracted PFD and pumps, the rest schematic | loop |
| model against the settling run, 1 ns step | ≤ 20 % of the step | 3.05 | 10.27 | 2.704 | model against transistors | loop |
| logic cases, failed checks, unknown bits after reset | ≥ 6, 0, 0 | 17, 0, 0 | – | – | RTL in Icarus | logic |
| logic flow, violations after routing | 0 | 0 | – | – | OpenROAD | flow |
| logic flow, setup and hold slack at ss_100C_1v60 and ff_n40C_1v95 | ≥ 0 ns | – | 0.1724, 0.3236 | 1.0058, 0.1136 | OpenROAD and OpenSTA, routed and extracted | flow |

The static phase error's rows are from the spe and spe_ends benches in the CI run of 816bbfa. ref comes
from the kit's sky130_fd_sc_hd__clkbuf_16, extracted with its junction areas, loaded so that its rising
edge takes 150 ps from 20 to 80 % at the PFD's pin in every sample, and 150 and 250 ps in the
spe_ends bench (no mismatch): the two ends of the range in the pin table. Each sample is read at the
window's two ends and middle and at the lock vi of the band nearest 2.4 GHz at vpre and of each
neighbour band that runs at 2.4 GHz inside the flagged window (vp at vcm), with vi held, vp on the
filter and div and divb from retime after the prescaler and counters on the oscillator's sine. The
PFD takes ref and div through an input buffer each (section 6), yet the zero still follows ref's
edge, by about 0.13 ps a ps at ss, so the rows hold for the named range only
(`doc/notes/spe-ref-edge.md`, review Y3). In that run ff samples 5 and 6 stopped on an ngspice
overflow at band 1's lock point; the ff cell includes their reruns by hand on the next commit, which
starts pump_p's replica nodes at mid-supply (15.4 and 6.636 ps).

The bandwidth and phase-margin rows are missed. Near lock each pump's net charge a cycle grows
faster with the ref-to-div offset than its static current, because the PFD's short pulses do not
pass its output pair whole (section 6 and review Y1), and the model takes each pump's current times
that gain. The gains are listed below (pump bench, same run, PFD and pumps extracted, vp and vi
held at vdd/2, the slope taken at pump_i's zero).

| figure | tt | ss | ff |
|---|---|---|---|
| pump_p's slope at the lock point, its static current (µA) | 522.4, 289 | 510.8, 237.5 | 896.7, 351.3 |
| pump_i's slope at the lock point, its static current (µA) | 67.43, 48.16 | 81.49, 39.58 | 111.2, 58.53 |
| gain of pump_p, of pump_i | 1.808, 1.4 | 2.151, 2.059 | 2.553, 1.899 |
| pump_i's zero, div after ref (ps) | 7.317 | 5.728 | -1.309 |
| bandwidth and phase margin with the static currents (MHz, °, blocks) | 2.031, 63.31 | 1.94, 63.53 | 1.927, 62.13 |

The project's own rows, kept from the design reviews, are listed below from the same run.

| parameter | limit | tt | ss | ff | source | bench |
|---|---|---|---|---|---|---|
| divider, departure from 24 cycles, 2.1 to 3.0 GHz | 0 | 0 | 0 | 0 | schematic | divider |
| modulus-control loop | ≤ 0.65 ns | 0.437 | 0.562 | 0.338 | schematic | divider |
| lock window, early edge | ≥ −1 ns | -0.402 | -0.681 | -0.274 | schematic, extracted PFD on div | divider |
| lock window, late edge | ≤ 1 ns | 0.661 | 0.914 | 0.497 | schematic, extracted PFD on div | divider |
| oscillator start-up from a supply ramp, band 0, vi at the window's high end | ≤ 200 ns | 86.05 | 118.8 | 63.36 | schematic | vco |
| vi_lo trip above the match window's low end | ≥ 0 mV | 153 | 76.65 | 203.9 | schematic, extracted pumps | vimon |
| vi_hi trip below the match window's high end | ≥ 0 mV | 167 | 128.9 | 195.2 | schematic, extracted pumps | vimon |
| vi_lo trip against 0.265 vdd | ±3 mV | -0.411 | -0.1483 | -0.3777 | schematic | vimon |
| vi_hi trip against 0.735 vdd | ±3 mV | 0.7062 | 0.4645 | 0.7442 | schematic | vimon |
| vimon's capacitance on vi | ≤ 20 fF | 9.758 | 10.28 | 9.155 | schematic | vimon |
| vimon's DC current from vi | ≤ 1 nA | 0 | 0 | 0 | schematic | vimon |
| settling run, cycle slips (PFD cleared by clr) | 0 | 0 | 0 | 0 | extracted PFD and pumps | loop |
| ten-cycle runs, start frequency | 2.3952 to 2.4048 GHz | 2.39954 | 2.3993 | 2.4004 | schematic oscillator | loop |
| ten-cycle runs, first cycle's step | 18 to 22 ps | 20 | 20 | 20 | extracted PFD and pumps | loop |
| ten-cycle runs, pump_i's net charge, positive when it corrects the step | ≥ 1 fC | 8.427 | 6.361 | 9.679 | extracted PFD and pumps | loop |
| model against the settling run, 40 ps step from lock, each error less its settled value | ≤ 20 % | 11.33 | 20.2 | 9.54 | model against transistors | loop |
| static phase error, no mismatch, the lock points with ref at 150 and 250 ps | ≤ 25 ps |  SPE_ENDS_ROW  |  extracted PFD and pumps, schematic dividers  |  spe_ends  |
| holdover drift over 10 µs, PFD held clear | ≤ 100 ppm | 0.2952 | 3.249 | 0.04631 | extracted PFD and pumps, tank at its DC point | holdover |
| filter's proportional pole, C_P with the oscillator's vp port | ≥ 6 MHz | 9.228 | 7.672 | 11.09 | schematic filter, extracted pumps | lpf |
| spur relation, model against the paired-pulse term | ≤ 1 dB | 0.0135 |  –  |  –  | model | blocks |
| spur relation, model against the net-charge term | ≤ 2 dB | 0.03868 |  –  |  –  | model | blocks |

The oscillator's vi and vp ports draw no DC current at any window point or corner (spe bench, same
run): only the varactors' gates sit on them.

### 4.1 Jitter and phase noise

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in a transient. The blocks bench takes each source at the lock point of the band that search
picked and carries it to the output through the loop fitted in the same run
(`doc/notes/jitter-estimate.md`). The sources are listed below.

| source | how it is measured |
|---|---|
| pumps, R_P and bias into vp and vi | `.noise` of both pumps, the filter and the bias cell at the lock point, with the switches on and off, averaged over the reset pulse's share of the period |
| oscillator | impulse sensitivity from 20 to 50 small charge kicks in one transient of the transistor oscillator, with every device's noise from `.noise` at the cycle's bias points |
| edges | each gate's noise current at its crossing in the reference path, the PFD, the prescaler's last stage and the retime, held on its node by its own conductance |

The shares in ps rms from 10 kHz to 50 MHz are listed below (blocks bench, CI run of section 4;
pumps and PFD extracted, the rest schematic, loop model). The sources are taken as independent and
add in power.

| source | tt | ss | ff |
|---|---|---|---|
| pump_p into vp | 0.144 | 0.188 | 0.109 |
| pump_i into vi | 0.105 | 0.107 | 0.083 |
| pumps together | 0.178 | 0.217 | 0.137 |
| pumps, flicker held over the on-time | 0.143 | 0.189 | 0.106 |
| R_P | 0.058 | 0.071 | 0.041 |
| bias cell into vp and vi | 0.171 | 0.207 | 0.124 |
| oscillator, all its devices | 0.325 | 0.282 | 0.250 |
| of which the bias cell (vsb and ib) | 0.313 | 0.268 | 0.236 |
| of which the tail and its filter | 0.066 | 0.063 | 0.067 |
| edges: reference, PFD, prescaler, retime | 0.337 | 0.452 | 0.296 |
| of which the retime | 0.308 | 0.409 | 0.263 |
| total (jitter_ps) | 0.532 | 0.615 | 0.432 |

The shares come through the loop as the model now reads it, with each pump's gain at the lock point
(4.0 to 4.7 MHz of bandwidth, section 4), so the oscillator's share is lower and the edges' higher
than a 2 MHz loop would give: the same sources through the static-current loop of the CI run of
1074a5d gave 0.732 / 0.811 / 0.630 ps in all, with the oscillator at 0.564 / 0.551 / 0.492 ps and
the pumps at 0.280 / 0.364 / 0.256 ps. The oscillator's tail is fed through a 3 MΩ gate filter with
a fast-settle switch (section 6), so the bias cell's noise no longer reaches the tail; before it the
oscillator gave 1.49 ps at ss and the total was 1.62 ps (`doc/notes/vco-tail-noise.md`). What
remains of the oscillator's share comes mostly from the bias cell's vsb path through the varactors.
Through the 2 MHz loop the pumps' share at ss was over the 0.3 ps the plan gives them: the matching
amplifier copies the noise of pump_p's replica branch onto its 60 units
(`doc/notes/pfd-reset-bias.md`). The output phase noise by source at ss is plotted below
(`doc/plots/phase_noise.py` from the same run's noise.json).

![phase noise](plots/phase_noise.png)

### 4.2 Reference spur

The pump bench reads the spur from the ripple on vp and vi in lock, with K_P and K_I of the
oscillator measured in the same run. In lock the integral path holds the divided edge where pump_i
leaves no net charge a cycle, so the bench runs ref and div aligned and 10 ps apart, finds that
offset on the secant of pump_i's charge, and runs a third time there; pump_i's charge must then be
under I_I × 2 ps. The spur at that offset is the row, and the aligned figure is printed beside it,
as listed below (pump bench, CI run of section 4, PFD and pumps extracted).

| figure | tt | ss | ff |
|---|---|---|---|
| spur at the lock offset (dBc) | -69.45 | -75.85 | -58.47 |
| spur with ref and div aligned (dBc) | -64.53 | -67.8 | -62.87 |
| lock offset, div after ref (ps) | 5.702 | 5.318 | -6.388 |
| pump_i's net charge there (fC a cycle) | 0.01181 | -0.0116 | -0.05958 |
| pump_p's net charge there, aligned (fC a cycle) | 3.623, 6.947 | 1.764, 4.982 | 15.21, 9.331 |
| ripple on vp at 100 MHz there (µV) | 739.1 | 330.3 | 2792 |
| K_P, K_I (MHz/V) | -85.35, -131.3 | -88.05, -136.8 | -82.84, -125.9 |

Note that the pump bench's own gain runs read K_P 11 to 16 % under the vco bench's since the
oscillator's tail is filtered, so the spur figures above read up to 1.6 dB low
(`doc/notes/pump-k-tail-filter.md`).

The published relation of spur to delay mismatch, turn-on time, N, bandwidth and filter pole
("Integer-N frequency synthesizer in 0.35 µm SiGe BiCMOS", section 3.1, equation 2) is product
code in `model/cusp_model/spur.py`, with the net-charge term that the dual-path loop adds: a net
charge Q a cycle into C_P gives a sideband of K_P Q / (2π f_ref C_P). The blocks bench checks both
against the spectrum of the fitted model at tt, as the project rows listed below.

| check | limit | model (dBc) | relation (dBc) | difference (dB) |
|---|---|---|---|---|
| paired pulses, 20 ps delay mismatch on both pumps | ≤ 1 dB | -87.68 | -87.69 | 0.009319 |
| net charge, pump_p's up and dn 5 % apart | ≤ 2 dB | -76.06 | -76.02 | 0.03878 |

## 5. Crossings

Each block's shortest bench was run once outside CI at the crossings of the corners, by the
`signoff sim` commands of `make crossings` (`crossings/cusp_crossings.toml`; the vco, divider, pump
and vimon benches in one command a crossing, runs of 2026-12-22 on the tree of commit 1f38cfc,
before the PFD and pumps were drawn, schematic; not run again with the drawn blocks): slow and cold (ss, −40 °C), fast and hot at low
supply (ff, 125 °C, 1.71 V), and typical transistors with resistors and capacitors high and low. The
results are listed below. The blocks and loop benches, which hold every block, were not run at the
crossings.

| row | ss, −40 °C | ff, 125 °C, 1.71 V | tt, R/C high | tt, R/C low |
|---|---|---|---|---|
| osc_low (GHz, ≤ 2.34) | 2.157 | 2.235 | 2.152 | 2.263 |
| osc_high (GHz, ≥ 2.46) | 2.677 | 2.619 | 2.652 | 2.663 |
| band_overlap (%, ≥ 30) | 52.1 | 53.7 | 51.8 | 55.6 |
| vco_startup (ns, ≤ 200) | 109.6 | 83.6 | 81.1 | 76.2 |
| divider_count (cycles, 0) | not measured | 0 | 0 | 0 |
| divider_mc_loop (ns, ≤ 0.65) | not measured | 0.419 | 0.450 | 0.424 |
| lock window (ns, ±1) | not measured | −0.568, 0.594 | −0.470, 0.561 | −0.486, 0.580 |
| vimon margins (mV, ≥ 0) | 181.8, 171.7 | 64.6, 97.8 | 164.5, 178.9 | 125.9, 139.7 |
| vimon taps (mV, ±3) | −0.80, 0.39 | 1.53, 0.30 | −0.61, 0.85 | −0.37, 0.56 |
| ref_spur (dBc, ≤ −40) | −66.3 | −70.8 | −67.0 | −63.4 |

Every measured row holds at every crossing. At ss and −40 °C the divider bench stopped in that run:
its lkw probes landed 1.5 to 2.8 ns after ref and read 0, so the lock window was not bracketed. The
cause was the bench, which placed every probe on the first divided edge plus whole periods, while at
that crossing the first divided edge after reset comes early, because the retime's latches are
undecided under reset (`doc/notes/retime-first-edge.md`). Each probe now sits on its own divided edge
from the main run (`doc/notes/divider-probe-first-edge.md`). Run by hand at ss, −40 °C on commit
5fd9b45 (drawn PFD), the divider bench reads no count error, a modulus-control loop of 0.544 ns and a
lock window of −0.533 to +0.724 ns. The crossings were not run again after the PFD's reset and the
oscillator's tail filter changed. In the crossing run the pump bench read an up/dn skew of
−0.4 / 2.5 / 0.4 / 0.5 ps and pump_p's net charge 2.8 / −4.2 / −3.4 / −5.4 fC a cycle (the order
of the table). The PFD's reset timed from ib_pfd was run alone at two crossings (pfd_skew bench,
extracted, `--at temp=`, commit 8f073c8): 105.4 ps at ff, 125 °C, 1.89 V, the shortest, and 160.3 ps
at ss, −40 °C, 1.71 V, where slow gates meet the constant-gm core's lowest current.

## 6. Blocks

Each block is one xschem schematic in `xschem/`, with the reason for each size beside the device;
the PFD and both pumps are also drawn (section 8). Figures come from the CI run of section 4 where a
bench is named (extracted for the PFD and pumps, schematic for the rest), else from the unit deck
named, run by hand at tt, ss and ff.

**pfd** (DCVSL). ref and div each pass a two-inverter input buffer (5.04 / 5.04 µm into 0.84 / 1.68
µm) into identical DCVSL input gates, so the gates see an edge of the PFD's own and the static phase
error depends less on ref's edge: 0.08 / 0.13 / −0.01 ps of the PFD's delay for each ps of ref's 20
to 80 % time at tt / ss / ff, against 0.24 at ff and 0.36 at ss when ref drove the input gate itself
(scratch decks, extracted PFD alone, `doc/notes/spe-ref-edge.md`); divb drives a copy of the first
inverter. There are arm and state latches on each side, a reset by a NOR whose pull-up is fed by a current mirror, and two inverters. clr and the reset share one NOR into
the single reset net, so clr clears both sides through the same devices. Each state pair drives a
cross-coupled buffer pair, a pulse trimmer, a NAND and a NOR and two cross-coupled inverter stages onto
up and upb (dn and dnb), so each complement crosses its true output within 4.1 ps at every pulse
width from −30 to +30 ps of offset, and its low time follows the true output's high time within
0.71 ps per 10 ps of offset (hand-run deck into the pumps, no mismatch, `doc/notes/pfd-output-pair.md`).
After the polarity swap every stage ahead of the drivers was widened to three times its width
(attempt 8 in `doc/notes/spe-attempts.md`). For the drawing, the reset loop, the state latch, the
input gates and DCVSL pairs, the state-pair buffers and the trimmer were widened again, so that 5 fF
of wire on every internal net moves the reset by 35 ps at tt instead of 155 ps
(`doc/notes/pfd-wire-sizing.md`). The reset is timed from the bias cell's ib_pfd (review V6): the
NOR's two pfet stacks hang from MRS, a 1:55 mirror of ib_pfd, and r1 ramps into MI1's threshold at a
rate set by that current. The constant-gm current rises with temperature, so the ramp shortens at ss
(125 °C) and lengthens at ff (−40 °C) against the gates of the loop (`doc/notes/pfd-reset-bias.md`).
Into the drawn pumps the reset is 115.7 / 139.3 / 123.2 ps extracted at tt / ss / ff, the latency
from ref to the steering crossing 572.0 / 724.8 / 434.8 ps, and the PFD draws 0.70 / 0.65 / 0.79 mW
(pfd_skew bench in `signoff/pfd.toml`, CI run of section 4), against the 0.5 mW planned. The shortest
reset, 105.4 ps, comes at ff, 125 °C (section 5). On the schematic alone, with no wire, the reset is
38.9 ps at tt and 89.8 ps at ff, and at ss the pulse is lost in the output pair, so the drawn wire on
the reset nets is part of the design and only the extracted figures hold. The reset never fires
without the ib_pfd current, so clr must hold the PFD clear while the bias is down. The shorter reset
widened the static phase error's spread at tt, from 9.6 to 19.1 ps at worst
(`doc/notes/spe-after-pfd-reset.md`). The same short reset leaves the pulses at the switch gates
115 to 139 ps long with 70 ps differential edges at tt, so the output pair takes more off the shorter
pulse and neither pulse steers its pump's whole current: the pumps' gain at the lock point is 1.6 to
2.6 times their static current (section 4). In the runs so far the spe bench's static phase error
stayed within 25 ps only with on-times near 140 ps, and no output stage tried so far passes a pulse
that short whole with its true and complement crossing together (three attempts,
`doc/notes/pfd-pulse-gain.md`).

**pfd_pumps** (`spice/pfd_pumps.spice`): the one subcircuit that joins the PFD to both pumps, used by
`cusp_pll` and by every bench deck that joins them. Frequency falls with vp and vi, so the PFD's up and
upb drive both pumps' dn and dnb ports and its dn and dnb their up and upb ports. Each PFD output
carries a dummy gate of the type its pumps lack (3 µm pfet on up and upb, 4 µm nfet on dn and dnb),
so up and dn rise and fall alike: in lock their crossings with their complements lie −1.13 / −1.04 /
−0.71 ps apart at the switches at tt / ss / ff, and their mid-supply points −3.84 / −2.41 / −3.37 ps
(pump bench, extracted PFD and pumps, CI run of section 4).

**pump_p, pump_i** (current steering, cascoded source and sink, a shared replica matching amplifier;
pump_i has 10 source and sink units, 50 µA against pump_p's 300 µA at trim code 5, and the replica branch is built at pump_i's
10 units). pump_i's dummy followers run at 40 µA tails with W = 20 µm input pairs, so the followers
hold the dummy node within a few mV of vi and a 1 % up/down mismatch moves the static phase error by
1.8 to 3.3 ps (`doc/notes/pump_i-50u.md`). Drawn, pump_i's switch node carries 35 fF of wire, so its
up switch's nmos halves are 3 µm wide and its dn switch's pmos halves 4 µm, and pump_p's replica
copies them: with the narrower halves the node lagged vi by up to 227 mV at the window's low end at
ss and moved the static phase error there by about −20 ps (`doc/notes/pump-drawn-switch-node.md`). The dn
switch's pmos halves have their wells on vi (MSDP) and vx (MSDDP), and pump_p's replica copy on vr:
on vdd wells their body effect left the pair weakest near vi 1 V, where the static phase error
peaked (19.54 ps at nominal ss at 1.0 V, against 12.69 ps with the wells moved; scratch decks,
extracted PFD and pumps, `doc/notes/pump-sink-switch-well.md`). The matching amplifier's loop is compensated by a 30 kΩ resistor in series
with 0.2 pF on the replica node and settles within 71 ns of an 80 mV step of vp at every corner
(hand-run decks, schematic, `doc/notes/pump_p-matching-ring.md`). Each pump's dummy node, held at its output by a follower,
carries 3.6 pF of MIM, so a long pulse leaves the output's charge where it belongs: pump_p delivers
289 to 308 fC a cycle with div held 1 ns late at ff, against 142 fC without it, and pump_i passes at
most 1.24 fC after a 1 ns pulse (hand-run decks, schematic) (`doc/notes/pump_i-dummy-follower.md`). From the bias cell: I_P
288.9 / 237.5 / 351.1 µA and I_I 48.2 / 39.6 / 58.5 µA at tt / ss / ff (pump bench, CI run of section 4); up and down match within 2 %
from 0.32 to 1.49 V at tt, 0.38 to 1.39 V at ss and 0.30 to 1.59 V at ff; the two pumps take 1.21 /
0.94 / 1.55 mW in lock (pump bench, extracted, CI run of section 4).

**lpf**: R_P 10 kΩ of res_high_po to vcm, C_P 0.64 pF and C_I 8 pF of MIM, transmission-gate presets
while loop_en = 0. R_P 9.99 / 11.97 / 8.36 kΩ, C_P 0.68 / 0.75 / 0.61 pF with the drawn pumps'
outputs and the wires, the oscillator's vp port 1.05 / 0.98 / 1.11 pF beside it, and C_I of the
filter alone 8.13 / 9.22 / 7.19 pF at tt / ss / ff; the proportional pole 1/(2π R_P C_P), C_P with
the vp port, is 9.23 / 7.67 / 11.09 MHz (lpf bench, CI run of section 4). The port is fitted as
G + jωC with one lagging branch beside it (capacitance to nodes that follow vp through a pole, pump_p's
dummy follower node and vcm), within 0.16 / 0.29 / 0.13 % of the response from 0.1 to 20 MHz (blocks
bench, same run; `doc/notes/fault-pump_p-ss-lpf-fit.md`). The varactors' gates on vp carry about
0.35 pF more than the earlier pair's drains and sources did, so the pole is lower than the plan's
10 MHz, and the phase margin row holds at 62.0° or more.

**vimon**: two comparators on vi, a pfet pair for the low flag and an nfet pair for the high one, with
thresholds from one ladder of 41.5 identical res_high_po units (taps 0.2651 and 0.7349 of vdd) and
22 mV of hysteresis turned inward. 10 fF and no DC current on vi, 0.065 mW (vimon bench, CI run).

**vco**: complementary cross-coupled core, tail 3 mA mirrored 60:1 from ib. The tail's gate (tg) and
the output buffer's follow ib through a 3 MΩ res_xhigh_po filter, its corner near 12 kHz with the
gates' 5 pF, so the bias cell's noise no longer reaches the tail; a comparator with a low-V_th switch
shorts the filter while tg lags ib at power-up (`doc/notes/vco-tail-noise.md`). Note that after
power-up or a band change tg keeps an offset of up to 7 mV that decays through the filter in about
16 µs at ss, up to 5 MHz of frequency at first, which the loop absorbs. The bands come from a 3-bit
binary MIM bank. Two nfet_01v8 varactor pairs are controlled from their gates (vi on 49 units a side,
vp on 32), each array in an isolated p-well with its body on its drain/source node, AC-coupled to
the tank and biased at vsb, so no junction sits on vi or vp. A CML buffer drives the output. Frequency falls with vi and vp. Note that with vi or vp
at vdd the varactors' gate oxide sees up to 2.26 V at ff, 1.76 V inside the window
(`doc/notes/vco-oxide-at-rail.md`); a control reaches a rail only while an attempt fails. K_I
varies 34.8 / 35.4 / 31.5 % over the window at tt / ss / ff (vco bench, CI run of section 4; R2 asks ±25 %,
`doc/notes/vco-ki-spread.md`); the core device's C–V step is steeper than the native device's was.

**coil** (`spice/coil.spice`): 2.0 nH, 2.7 Ω (Q 11.2 at 2.4 GHz) with the met5 temperature
coefficient, 50 fF and 500 Ω at each end; assumed, not extracted.

**prescaler and counters**: CML 4/5 with the gates folded into the master latches, reset, and mc
retimed in a CML latch; TSPC counters (M = 5, S = 4), self-starting from all 8 states, mc a cycle
early. 24 cycles in every divided period from 2.1 to 3.0 GHz (divider bench, CI run).

**retime** (DCVSL flop clocked by the prescaler): lkw samples a pulse one prescaler cycle wide around
the divided edge with ref delayed, so the lock window is −0.48 to +0.59 ns at tt (divider bench). At
ss the first divided edge after reset comes one prescaler cycle early, because the AC-coupled clock
converters start at their trip point (`doc/notes/retime-first-edge.md`). div can rise only after
divb has fallen through the cross-coupled pfets, so at the PFD's pins divb falls about 90 / 105 / 125 to 139 ps
ahead of div's rise at ff / tt / ss (spe bench, CI run of 294daf9), and the PFD takes the divided
edge 10 to 19 ps later than from two equal drivers (scratch decks, schematic dividers). With the
pumps of 294daf9, a pair aligned to 3 ps raised every sample's static phase error by 7 to 11 ps
(`doc/notes/spe-retime-feed.md`).

**bias** (constant-gm, start-up and power-down): ib_pp and ib_pi = (vdd/2)/R of res_high_po, so
I_P R_P holds over temperature; vcm buffer; vsb = vcm − V_th of a varactor unit (nfet_01v8 5/0.5, body on its source) as a source follower, 0.27 V at tt; ib_mon
12.5 µA for vimon (`benches/unit/bias_tb.sp`); ib_pfd, a constant-gm sink of 12.5 µA nominal (11.4 µA
at tt, 12.8 µA at ss, 11.1 µA at ff) for the PFD's reset mirror.

**outbuf** (CML stage, self-biased inverters, matched drivers) into 100 fF: duty 49.3 to 51.9 % at
2.4 and 2.68 GHz (`benches/unit/outbuf_tb.sp`).

## 7. Changes from the SiGe BiCMOS original

The starting point is the integer-N synthesizer of "Integer-N frequency synthesizer in 0.35 um SiGe
BiCMOS" (journal paper), which runs from 2.39 to 2.72 GHz from 3 V with an off-chip loop filter and a
bond-wire tank. Five things changed, for the reasons below.

- The off-chip passive filter became an on-chip dual path. A switch ASIC has no pins to spare for a
  filter and must not pick up board noise, and splitting the proportional path (R_P with C_P into its
  own varactor pair) from the integral path (C_I into another pair) sets the zero with 8 pF of MIM.
- The bond-wire tank became an on-chip coil, because a bond wire's inductance moves with assembly and
  the bands must land in the same place on every die.
- The BJT core became CMOS. SKY130's bipolars are slow vertical parasitics, and a complementary
  cross-coupled pair doubles the swing for its current at 1.8 V.
- The supply went from 3 V to 1.8 V, the ASIC's core supply. The pumps' compliance window shrinks
  with it, which sets the varactor gains and the eight-band plan.
- A 2 MHz reference with ratios of 128 to 255 became 100 MHz with N of 24. The loop can then run at a
  2 MHz bandwidth with a small N, which lowers the pumps' and PFD's in-band noise by 14 to 20 dB and
  puts the reference spur at 100 MHz, far outside the loop.

A fractional mode can follow later (the fractional-N sigma-delta synthesizer in the references).

## 8. Area and layout

The PFD and both pumps are drawn in Magic, each by a short script that places the kit's own devices
and draws the wires by coordinates (`layout/`). Each passes Magic's and KLayout's DRC, LVS against
its schematic, extraction and its LEF check in an analog configuration of its own, with one row on
the block alone at tt, ss and ff. The figures below come from those runs in the CI run of section 4
(extracted) and from the same benches run by hand on the schematics (`--schematic`). The area is
signoff's LVS figure and the wiring the total capacitance of the extraction (capacitance only).

| cell | size (µm) | area (µm²) | wiring (fF) | row | limit | schematic tt / ss / ff | extracted tt / ss / ff |
|---|---|---|---|---|---|---|---|
| pfd | 68.0 × 49.0 | 3333 | 556 | up/dn skew at the pump switches (ps) | ≤ 5 | 1.15 / no pulse / not run | 1.06 / 1.21 / 0.80 |
| pump_p | 173.9 × 239.1 | 41576 | 4275 | worst up/down mismatch, 0.45 V to vdd − 0.45 V (%) | ≤ 2 | 0.28 / 0.23 / 0.34 | 0.28 / 0.21 / 0.35 |
| pump_i | 115.1 × 121.6 | 14001 | 911 | worst up/down mismatch, 0.45 V to vdd − 0.45 V (%) | ≤ 2 | 0.68 / 0.76 / 0.83 | 0.72 / 0.67 / 0.90 |

The PFD's two halves mirror each other about the reset, in two strips (latches facing the divider,
output buffers facing the pumps), with taps in strips and no ring round each device; its twin nets
extract within 0.2 fF of each other (`doc/notes/pfd-layout-compact.md`). The pumps' source and sink
arrays are interdigitated with a dummy finger at each end, the switches of each pair alternate ABBA
side by side, and the replica and matching amplifier sit beside the arrays; pump_p's MIM capacitors
and pump_i's are squares along the bottom edge. Each block has up, upb, dn and dnb on the
edge that faces the other in `cusp_pll`, and its supplies as rails. The wires between the blocks stay
estimates in `spice/pfd_pumps.spice` and `spice/cusp_pll.spice`, since the top level is not drawn.

The three drawn cells take 58 910 µm². The blocks not drawn are estimated from their devices,
as listed below (`doc/area_estimate.py`, run on the netlists and layouts built from commit 1074a5d). Each
device's footprint (gate fingers, MIM plates, resistor bodies with their heads) is summed and
multiplied by the ratio of drawn area to device footprint of the drawn cells, 5.77 (pump_i) to
14.45 (pump_p); the coil is taken as a 200 µm two-turn spiral with a quarter of its size kept out
(90 000 µm²). These are estimates, not layouts.

| block | device footprint (µm²) | estimate (µm²) |
|---|---|---|
| vco | 18 305 | 105 541 to 264 421 |
| prescaler | 860 | 4 959 to 12 425 |
| counters | 239 | 1 375 to 3 446 |
| retime | 694 | 4 000 to 10 021 |
| lpf | 4 800 | 27 675 to 69 336 |
| bias | 10 090 | 58 176 to 145 754 |
| vimon | 942 | 5 429 to 13 603 |
| outbuf | 386 | 2 223 to 5 570 |
| coil | – | 90 000 |
| blocks not drawn and coil | – | 299 379 to 614 576 |
| logic, placed and routed (flow bench, CI run) | 14 342 of cells | 31 412 (die) |
| whole IP, estimate | – | 389 701 to 704 898 |

![pfd](plots/layout_pfd.png)
![pump_p](plots/layout_pump_p.png)
![pump_i](plots/layout_pump_i.png)

## 9. Plots

The plots are made by `doc/plots/make_plots.py` from the CI run's folder: tuning bands over the
flagged window at three corners (vco bench, schematic), the settling run at tt (loop bench,
transistor PFD, pumps, filter and bias with the fitted behavioural oscillator and dividers), and the
cold start at tt (blocks bench, the RTL in Icarus around the fitted model: phase error, vi and vp,
and the band through the search). The phase noise by source at ss is in section 4.1
(`doc/plots/phase_noise.py`), and the layouts of section 8 are drawn from build/layout by
`doc/plots/layout_plots.py` (KLayout, run with `$PYTHON_EXE`).

![bands](plots/tuning_bands.png)
![lock](plots/lock_transient.png)
![cold start](plots/cold_start.png)
