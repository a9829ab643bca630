# vco: varactors controlled from their gates

## 1. Arrangement

Both varactor pairs take their control on the gate: vi drives the gates of the integral pair (XM10,
XM11) and vp those of the proportional pair (XM12, XM13). On each side the drain and source of a pair
are tied together, coupled to the tank (lp or ln) by a cap_mim_m3_1 and biased at vsb through a
res_high_po of 4.1 kohm. The body is vss. No junction sits on vi or vp, and the kit's nfet models
carry no gate tunnelling or GIDL, so neither control draws DC current from the oscillator.

The AC-coupled nodes are named as follows. The loop bench sets its `.ic` on them (at vsb).

| node | pair | side |
|---|---|---|
| sip | integral | lp |
| sin | integral | ln |
| spp | proportional | lp |
| spn | proportional | ln |

The channel's capacitance rises with the gate voltage, so the frequency falls with both controls:
K_I and K_P are negative. Higher band code still gives higher frequency.

The varactors are native 3.3 V nfets (nfet_03v3_nvt). Their V_th is about −0.1 V at tt (−0.28 to
+0.02 V over the corners and −40 to 125 °C), so vsb sits near 1.03 V and the drains and sources,
which carry most of the tank's swing, never fall below +0.39 V. With core nfets vsb sat at
0.23 V and the nodes swung to −0.30 V (`vco-coupled-node-junctions.md`).

## 2. The bias of vsb

The bias cell makes vsb with a source follower from vcm (MG2), a native unit of the varactor's W/L
(5/0.5) with its body on vss and its source on vsb, as in the varactor. vsb is then vcm − V_th at
V_SB = vsb, which puts each pair's C–V step where its gate is at vcm: the middle of vi's window
(0.265 to 0.735 of vdd) and vp's rest point. The follower's current is the V/R current less a
constant-gm current (MG1 less MG3, mirrored by MG4 into MG5), about 4.3 µA a unit at tt, which falls
with temperature as the current at which the unit's Vgs equals its V_th does. The old replica (a
diode from vcm up to vgb = vcm + V_th) is gone.

benches/unit/bias_tb.sp (hand-run, schematic) gives vcm − vsb − V_th, with V_th the kit's BSIM value
of a unit at V_SB = vsb, in mV:

| corner | −40 °C | 25 °C | 125 °C |
|---|---|---|---|
| tt | −13.4 | −12.7 | −23.0 |
| ss | −20.1 | −17.8 | −22.1 |
| ff | −5.9 | −7.6 | −28.2 |

The measured K_I over the window's five steps peaks in the middle step at every corner (vco bench,
band nearest 2.4 GHz, MHz/V):

| corner | step 1 | step 2 | step 3 | step 4 | step 5 |
|---|---|---|---|---|---|
| tt | −106.4 | −137.1 | −146.0 | −130.6 | −91.0 |
| ss | −108.2 | −137.5 | −148.1 | −133.1 | −98.3 |
| ff | −104.7 | −132.3 | −140.2 | −128.3 | −94.0 |

## 3. Sizes

Each size and its reason are listed below, and the same reasons stand beside the devices.

| device | size | reason |
|---|---|---|
| XM10, XM11 | nfet_03v3_nvt 5/0.5, 111 a side | K_I −122.2 MHz/V over the window at 2.381 GHz (tt); 0.67 to 1.28 pF a side over the window |
| XC1, XC2 | 26 × 26 µm, MF 6 (8.1 pF) | 6.2 × the array's largest (1.31 pF at vi = vdd, tt) |
| XM12, XM13 | nfet_03v3_nvt 5/0.5, 76 a side | K_P −99.3 MHz/V at 2.381 GHz (tt) |
| XC3, XC4 | 26 × 26 µm, MF 4 (5.4 pF) | 6 × the array's largest (0.90 pF at vp = vdd, tt) |
| XR3 to XR6 | res_high_po_0p35, L 3.2 µm (4.1 kohm) | about 2 % of the tank's R_p; the coupled nodes settle with 33 ns |
| XC11 | 15.6 × 15.6 µm (0.49 pF) | centres the bands; the native arrays' junctions and thick-oxide minimum add fixed load |
| XC5 to XC10 | 10 × 10 µm a side per LSB | 1.9 % band step, so the bands overlap 46.5 % at ss (`vco-ss-overlap.md`) |
| MG2 (bias) | nfet_03v3_nvt 5/0.5, mult 8 | the varactor's unit; 1.3 kohm on vsb at tt |

A native unit swings 5.5 fF over the window against 17.9 fF for an lvt unit of the same W/L (thick
oxide; AC at 2.4 GHz, tt), so the arrays hold 3.4 times the units of the lvt design (33 and 22).

## 4. Figures

The vco bench (`signoff sim signoff/cusp_fabric.toml vco --corner C`, schematic, the circuit of commit
7736585, run folder build/signoff/cusp_fabric.sim.vco) gives the following. The start-up check at the
window's low end comes from the bench's own start-up deck run at both ends (same headers and cells).

| figure | tt | ss | ff |
|---|---|---|---|
| lowest band's lowest frequency (GHz) | 2.206 | 2.123 | 2.274 |
| highest band's highest frequency (GHz) | 2.652 | 2.578 | 2.714 |
| least band overlap (%) | 54.71 | 46.52 | 59.96 |
| K_I over the window, band nearest 2.4 GHz (MHz/V) | −122.2 (band 3) | −125.1 (band 5) | −119.9 (band 2) |
| K_I, band 0 to band 7 (MHz/V) | −106.8 to −146.9 | −100.3 to −137.1 | −109.7 to −152.4 |
| K_I spread over the window's steps (%) | 25.6 | 21.4 | 21.2 |
| K_P at vcm ± 0.1 V (MHz/V) | −99.3 at 2.381 GHz | −100.0 at 2.407 GHz | −96.1 at 2.403 GHz |
| start-up, band 0, vi at the high end (ns) | 79.60 | 110.1 | 58.39 |
| start-up, band 0, vi at the low end (ns) | 79.54 | 109.26 | 57.34 |
| lowest voltage on sip, sin, spp, spn (V) | 0.451 | 0.556 | 0.390 |
| vsb at rest (V) | 1.0250 | 1.0621 | 1.0292 |
| oscillator power (mW) | 7.08 | 7.39 | 7.24 |
| bench CPU (s) | 179 | 168 | 245 |

The start-up row now runs band 0 with vi at the window's high end. Frequency falls with vi, so that
end is band 0's lowest frequency, where the coil's parallel resistance and the loop gain are lowest.
It is the slower end at every corner, by 0.06 to 1.05 ns, and its small-signal loop gain is the
lower one at tt, 2.74 against 2.86 (benches/unit/vco_startup.sp, schematic).

The bench measures the same points as before, with no added runs.

## 5. What others must change

The loop bench's list of varactor gates (`GATES`) must name sip, sin, spp and spn, and its `.ic` sets
them at vsb. The loop, blocks and holdover benches must accept negative gains and read a band's ends
by frequency. The pumps swap up and dn (review X7).
