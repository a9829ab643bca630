# cusp-fabric datasheet

Integer-N charge-pump PLL, 100 MHz in, 2.4 GHz out (N = 24), SKY130, 1.8 V ±5 %, −40 to 125 °C.
Every figure names the run that made it and whether it is **schematic** (transistors from the xschem
netlists with estimated wire loads), **extracted** (none yet: nothing is drawn), or **model**.
Figures not yet measured say so.

## Pins (cusp_pll)

| pin | type | direction | description | allowed voltage |
|---|---|---|---|---|
| vdd, vss | supply | – | 1.8 V ±5 % | 1.71–1.89 V |
| ref | digital | in | 100 MHz CMOS reference | 0–vdd |
| b0, b1, b2 | digital | in | band code (higher code, higher frequency) | 0–vdd |
| t0..t3 | digital | in | proportional pump trim: I_P = 5 µA × (30 + 6·code), code = t3 t2 t1 t0; 0.5× to 2×, nominal code 5 | 0–vdd |
| loop_en | digital | in | 1 closes the loop; 0 holds vi at vpre and vp at vcm | 0–vdd |
| cp_en | digital | in | 1 enables both pumps; set with the bias, before loop_en (the matching amplifier settles in about 0.8 µs) | 0–vdd |
| pdn | digital | in | 1 powers the bias down | 0–vdd |
| div_rst, div_rstb | digital | in | prescaler reset (high) and counters' reset (low) | 0–vdd |
| clk_out | clock | out | 2.4 GHz CMOS into the spine's input (100 fF estimated) | 0–vdd |
| div_out | digital | out | divided clock (CMOS) for the logic | 0–vdd |
| lkw | digital | out | div_out sampled about 1 ns after ref's rising edge | 0–vdd |

## Parameters

All from the CI run of 2026-12-20 (`signoff run`, clean clone), schematic, corners tt (1.8 V, 25 °C),
ss (1.71 V, 125 °C, R/C high), ff (1.89 V, −40 °C, R/C low), except where a unit deck is named.

| parameter | limit | min / typ / max over tt, ss, ff | conditions | bench |
|---|---|---|---|---|
| lowest frequency, band 0 | ≤ 2.34 GHz | 2.062 (ss) / 2.156 (tt) / 2.229 (ff) | vi over 0.45 V … vdd − 0.45 V, vp at vcm, bias cell | vco |
| highest frequency, band 7 | ≥ 2.46 GHz | 2.592 (ss) / 2.680 (tt) / 2.747 (ff) | as above | vco |
| band overlap, least | ≥ 30 % | 45.1 (ss) / 55.2 (tt) / 60.4 (ff) | share of the narrower band | vco |
| K_P at vcm | plan 100 MHz/V | 93.4 (ff) / 102.6 (tt) / 102.3 (ss) | band nearest 2.4 GHz | vco |
| reference spur | ≤ −40 dBc | −67.4 (ss) / −56.9 (tt) / −55.0 (ff) | PFD, pumps, filter and oscillator in lock; K from the same run | pump |
| up/dn skew at the pump switches | plan ≤ 5 ps | 1.2 (ff) / 1.7 (tt) / 2.9 (ss) | in lock | pump |
| static phase error | ≤ 25 ps | 3.5–18.3 ps where measured; 12 of 30 runs refused | 10 mismatch samples, vi at the window's ends and middle | spe (open) |
| settling-run error, last 20 cycles | ≤ 25 ps | 4.1 (tt) / 6.6 (ss) / 12.4 (ff) | from vpre, vcm and a 1 ns error; 300 cycles | loop |
| ten-cycle count error | 0 | 0 / 0 / 0 | all transistors | loop |
| ten-cycle correction of a 20 ps step | ≥ 10 % | 73.8 (ss) / 85.3 (tt) / 77.5 (ff) | ±20 ps runs, half-difference | loop |
| supply power, analog | ≤ 36 mW at tt | 18.3 (ss) / 18.7 (tt) / 20.0 (ff) | in lock, ten-cycle run | loop |
| divider count, 2.1–3.2 GHz | project: 0 | 0 / 0 / 0 | prescaler, counters, retime | divider |
| mc loop delay | project: ≤ 0.65 ns | 0.335 (ff) / 0.433 (tt) / 0.560 (ss) | top of the tested range | divider |
| loop bandwidth, phase margin, cold lock, jitter | spec | not built | model rows | – |


## What changed from the SiGe BiCMOS original, and why

The starting point is the integer-N synthesizer in 0.35 µm SiGe BiCMOS (see the references: "Integer-N
frequency synthesizer in 0.35 um SiGe BiCMOS", journal paper), which runs from 2.39 to 2.72 GHz from 3 V
with an off-chip loop filter and a bond-wire tank.

- **Off-chip passive filter → on-chip dual path.** A switch-ASIC clock has no pins to spare for a filter
  and must not pick up board noise. An on-chip single-path filter at a 2 MHz bandwidth would need a
  large integrating capacitor; splitting the proportional path (R_P ∥ C_P into its own varactor pair)
  from the integral path (C_I into another pair) sets the zero with 4 pF of MIM instead of hundreds.
- **Bond-wire tank → on-chip coil.** A bond wire's inductance moves with assembly; the clock must
  land in the same bands on every die. The coil is a pi model with Q = 11 (spice/coil.spice), kept
  outside the drawn oscillator.
- **BJT core → CMOS.** SKY130's bipolars are slow vertical parasitics; the core is a complementary
  cross-coupled pair, which doubles the swing per unit current against an NMOS-only core at 1.8 V.
- **3 V → 1.8 V.** The ASIC's core supply; headroom is the cost: the pumps' compliance window shrinks
  to about 0.45 V–(vdd − 0.45 V), which sets the varactor gains and the band plan (eight bands).
- **2 MHz reference, N 128–255 → 100 MHz, N 24.** A 100 MHz reference lets the loop run at a 2 MHz
  bandwidth with a small N, which lowers the in-band noise that the pumps and PFD contribute (20 log N:
  about 14–20 dB less than at N 128–255) and moves the reference spur to 100 MHz, far outside the loop,
  where the filter pole and the low-skew DCVSL PFD keep it down.

A fractional mode can follow later (the fractional-N sigma-delta synthesizer in the references).

## Area

Nothing is drawn yet; the PFD and both pumps are the first blocks to be drawn (spur lives in their
skew). Area is reported from the drawn cells once they exist.

## Blocks

Each block is one xschem schematic in `xschem/` (sizes explained beside the devices). Every figure
here is schematic (netlists with estimated wire loads), from the CI run of 2026-12-20 where a bench is
named, else from the unit deck named, run by hand at tt, ss and ff during design.

**pfd** (DCVSL, 116 devices). ref and div enter through identical DCVSL input gates; arm and state
latches per side; reset by a NOR, a res_high_po RC and two inverters; matched true/complement output
stages. Unit deck `benches/unit/pfd_tb.sp` into the real pumps: reset delay 135 ps (tt), 180–184 ps
(ss, over the plan's 100–150 ps), 107 ps (ff); turn-on skew −0.8 / 1.1 / −1.2 ps; no dead zone at 0
and ±5 ps; 0.17 mW at tt.

**pump_p, pump_i** (current steering, cascoded source and sink, shared replica matching amplifier;
pump_i a 1:12 replica). I_P 288.9 µA and I_I 24.1 µA at nominal trim; up/down match within 0.33 %
(pump_p) and 0.69 % (pump_i) over 0.45 V to vdd − 0.45 V at tt (pump bench in the CI run, schematic;
ib from a 50 µA bench source, not the bias cell). Power
1.0 mW at tt.

**lpf**: R_P 10 kΩ res_high_po to vcm; C_P 0.64 pF of MIM plus the oscillator's vp port (about 0.7–1.0
pF measured by .ac in the loop bench); C_I 4 pF of MIM plus the vi port (about 1.3–1.7 pF);
transmission-gate presets while loop_en = 0.

**vco**: complementary cross-coupled core, tail 3 mA from ib; 3-bit binary MIM bank with nfet
switches; two AC-coupled nfet varactor pairs (unit 5/0.5 µm; integral 40 units a side, proportional 22);
CML output buffer. 7.1 mW at tt. Start-up loop gain 2.6–3.1 at tt and 1.9–2.35 at ss, short of the
plan's 3 (doc/notes/vco-loop-gain-ss.md); K_I spread over the window 41–49 % (R2 asks ±25 %).

**coil** (`spice/coil.spice`): 2.0 nH, 2.7 Ω (Q 11.2 at 2.4 GHz) with the met5 temperature coefficient,
50 fF and 500 Ω at each end; assumed, not extracted.

**prescaler** (CML 4/5, three flip-flops, the gates folded into the master latches, reset; mc retimed
in a CML latch) and **counters** (CML-to-CMOS, TSPC mod-5 program counter with the swallow decoded from
it, mc registered a cycle early, self-starting from all 8 states): 24 cycles in every divided period
from 2.1 to 3.2 GHz at tt, ss, ff (divider bench in the CI run) and at the crossings ss −40 °C and ff
125 °C at 1.71 V (`signoff sim` runs outside CI, before the real retime joined the bench); mc loop 0.43 ns (tt), 0.56 ns
(ss) against 0.65 ns; 7.0 mW at tt.

**retime** (DCVSL flop clocked by the prescaler): clock edge to div 519 ps (tt), 693 (ss), 373 (ff);
ref and div paths through the PFD matched within 2.8 ps (tt), 6.0 ps (ss), 1.7 ps (ff); lkw samples
div_out 1.15 ns after ref's edge at tt (unit deck `benches/unit/retime_tb.sp`).

**bias** (constant-gm with start-up and power-down): ib_pp and ib_pi = (vdd/2)/R of res_high_po, so
I_P·R_P holds within 0.12 % over temperature at each corner (the ±5 % between corners is the supply);
other outputs from the constant-gm core (38.7–67.3 µA over −40 to 125 °C at tt); vcm 0.90 V with
10 Ω output resistance; vgb = vcm + V_th of a varactor-unit replica within ±14 mV at DC at every
corner and temperature crossing run (`benches/unit/bias_tb.sp`); 1.04 mW at tt.

**outbuf** (CML stage, self-biased inverters, matched drivers) into 100 fF: duty 49.3–51.9 % at 2.4
and 2.68 GHz over tt, ss, ff; 3.3 mW at tt (`benches/unit/outbuf_tb.sp`).

