# vco: varactors controlled from their gates

## 1. Arrangement

Both varactor pairs take their control on the gate: vi drives the gates of the integral pair (XM10,
XM11) and vp those of the proportional pair (XM12, XM13). On each side the drain and source of a pair
are tied together, coupled to the tank (lp or ln) by a cap_mim_m3_1 and biased at vsb through a
res_high_po of 4.1 kohm. Each array sits in its own isolated p-well (deep n-well on vdd) whose body is
tied to the array's drain/source node. No junction sits on vi or vp, and the kit's nfet models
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

The varactors are core nfet_01v8 units. With the body on the drain/source node their n+ junctions
are shorted, and the tank's swing on the coupled nodes, which reaches −0.23 to −0.37 V over the
corners, sits on the p-well to deep n-well junction, reverse-biased by vdd less the node. Each well
is carried in the schematic as a capacitor of the kit's pw2dn value at 1.5 V reverse, and each deep
n-well as the kit's ps2dn diode to vss (`vco-native-varactor.md`). With the body on vss the same
units forward-biased their junctions (`vco-coupled-node-junctions.md`).

The gate oxide sees vi or vp less the lowest coupled-node point. Over the window (vi up to 0.735 of
vdd) the peak is 1.64 V at tt, 1.49 V at ss and 1.76 V at ff. With vi or vp at vdd the peak is
2.11 V (tt), 1.94 V (ss) and 2.26 V (ff) for the part of each cycle near the node's lowest point,
above the device's 1.8 V.

## 2. The bias of vsb

The bias cell makes vsb with a source follower from vcm (MG2), an nfet_01v8 unit of the varactor's
W/L (5/0.5) with its body on its source in its own p-well, as in the varactor. vsb is then
vcm − V_th at V_SB = 0, which puts each pair's C–V step where its gate is at vcm: the middle of vi's
window (0.265 to 0.735 of vdd) and vp's rest point. The follower's current is the V/R current less a
constant-gm current (MG1 less MG3, mirrored by MG4 into MG5), about 4.3 µA a unit at tt. vsb is
0.27 V at tt, 0.29 V at ss (125 °C) and 0.28 V at ff (−40 °C), and 0.16 V at its lowest (ss, −40 °C),
where MG5 is at the edge of saturation.

benches/unit/bias_tb.sp (hand-run, schematic, the circuit of this note) gives vcm − vsb − V_th, with
V_th the kit's BSIM value of a unit at V_SB = 0, in mV:

| corner | −40 °C | 25 °C | 125 °C |
|---|---|---|---|
| tt | −7.7 | +0.4 | +10.5 |
| ss | −11.4 | −2.2 | +12.2 |
| ff | −3.7 | +2.8 | +4.8 |

The measured K_I over the window's five steps peaks in the middle step at every corner (vco bench,
band nearest 2.4 GHz, MHz/V):

| corner | step 1 | step 2 | step 3 | step 4 | step 5 |
|---|---|---|---|---|---|
| tt | −99.3 | −146.0 | −159.6 | −135.9 | −80.4 |
| ss | −108.9 | −149.3 | −156.8 | −126.9 | −79.6 |
| ff | −82.7 | −132.8 | −146.9 | −135.7 | −85.0 |

The core unit's C–V step is steeper than the native one's, so the spread over the window is wider
(28.9 to 35.8 % against 21.2 to 25.6 %).

## 3. Sizes

Each size and its reason are listed below, and the same reasons stand beside the devices.

| device | size | reason |
|---|---|---|
| XM10, XM11 | nfet_01v8 5/0.5, 49 a side, body on sip, sin | K_I −124.2 MHz/V over the window at 2.395 GHz (tt) |
| XC1, XC2 | 26 × 26 µm, MF 5 (6.75 pF) | 5.8 × the array's largest (1.17 pF with its well at vi = vdd, tt, small-signal) |
| XM12, XM13 | nfet_01v8 5/0.5, 32 a side, body on spp, spn | K_P −102.5 MHz/V at 2.395 GHz (tt) |
| XC3, XC4 | 26 × 26 µm, MF 3 (4.05 pF) | 5 × the array's largest (0.80 pF with its well at vp = vdd, tt, small-signal) |
| Cj1, Cj2 | 160 fF to vdd | integral p-well (about 515 µm², 107 µm) to deep n-well, the kit's pw2dn at 1.5 V reverse (tt) |
| Cj3, Cj4 | 125 fF to vdd | proportional p-well (about 374 µm², 110 µm), as Cj1 |
| XD5 to XD8 | ps2dn, 809 µm² and 127 µm (integral), 673 µm² and 130 µm (proportional) | deep n-wells 2.5 µm beyond their p-wells, to vss |
| XR3 to XR6 | res_high_po_0p35, L 3.2 µm (4.1 kohm) | about 2 % of the tank's R_p; the coupled nodes settle with 28 ns |
| XC11 | 16.6 × 16.6 µm (0.56 pF) | centres the bands; makes up for the smaller arrays and coupling capacitors |
| XC5 to XC10 | 10 × 10 µm a side per LSB | 1.9 % band step, so the bands overlap 47.4 % at ss |
| MG2 (bias) | nfet_01v8 5/0.5, mult 8, body on vsb | the varactor's unit |
| CJ1 (bias) | 38 fF to vdd | MG2's p-well (about 106 µm², 42 µm); its deep n-well is XD2 (ps2dn) |

A core unit with its body on its drain and source swings 12.9 fF over the window against 5.5 fF for
a native unit of the same W/L (AC at 2.4 GHz, tt, build/cv/cv.sp), so the arrays hold 49 and 32 units
against 111 and 76.

## 4. Figures

The vco bench (`signoff sim signoff/cusp_fabric.toml vco --corner C`, schematic, the circuit of the
commit that carries this note, run folder build/signoff/cusp_fabric.sim.vco) gives the following.

| figure | tt | ss | ff |
|---|---|---|---|
| lowest band's lowest frequency (GHz) | 2.218 | 2.141 | 2.277 |
| highest band's highest frequency (GHz) | 2.669 | 2.606 | 2.710 |
| least band overlap (%) | 54.49 | 47.40 | 58.26 |
| K_I over the window, band nearest 2.4 GHz (MHz/V) | −124.2 (band 3) | −124.3 (band 4) | −116.7 (band 2) |
| K_I, band 0 to band 7 (MHz/V) | −109.1 to −147.5 | −104.6 to −141.7 | −107.3 to −145.7 |
| K_I spread over the window's steps (%) | 35.20 | 35.76 | 28.87 |
| K_P at vcm ± 0.1 V (MHz/V) | −102.5 at 2.395 GHz | −99.36 at 2.374 GHz | −96.55 at 2.406 GHz |
| start-up, band 0, vi at the high end (ns) | 78.65 | 108.9 | 57.01 |
| lowest voltage on sip, sin, spp, spn (V) | −0.315 | −0.233 | −0.370 |
| vsb at rest (V) | 0.2706 | 0.2892 | 0.2771 |
| oscillator power (mW) | 7.08 | 7.38 | 7.23 |
| bench CPU (s) | 198 | 227 | 292 |

Start-up runs band 0 with vi at the window's high end, band 0's lowest frequency, where the coil's
parallel resistance and the loop gain are lowest. The low end was not run with this circuit.

A kicked tank now settles in three passes (6, 28 and 8 ns), the last at the count's 7 ps step, which
adds CPU to the bench. The steadiness checks at ss first failed with the kit's pw2dn diode on vsb
(`vco-native-varactor.md`); the third pass was added before that cause was found and was kept.

## 5. What others must change

The loop bench's list of varactor gates (`GATES`) must name sip, sin, spp and spn, and its `.ic` sets
them at vsb. The loop, blocks and holdover benches must accept negative gains and read a band's ends
by frequency. The pumps swap up and dn (review X7).
