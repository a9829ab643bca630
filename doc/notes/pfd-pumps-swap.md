# PFD into the pumps: the loop's polarity swap

With both varactor pairs controlled from their gates the oscillator's frequency falls with vp and vi
(K_P -96.6 and K_I -142.8 MHz/V at tt, band 4, pump bench). For negative feedback both pumps take the
PFD's dn on their up ports and its up on their dn ports. The swap is made once, in
`spice/pfd_pumps.spice`: `cusp_pll` and every bench deck that joins the PFD to the pumps instantiate
its one subcircuit, and a test (`tests/test_wiring.py`) checks that none of them instantiates pfd,
pump_p or pump_i itself. Both pumps swap together, so their switch types stay alike and the tracking
of their net charges (R8) holds. The leaf schematics are unchanged.

## 1. Ports and wiring

The subcircuit's ports are listed below. The PFD and each pump have their own supply pin, so the pump
bench measures them apart; `cusp_pll` ties all three to vdd.

| port | meaning |
|---|---|
| vdd, vddp, vddi, vss | PFD supply, pump_p supply, pump_i supply, ground |
| ref, div, divb, clr, dns | the PFD's inputs and its dn sample for the reference watch |
| ib_pp, ib_pi, t0..t3, en | the pumps' bias currents, pump_p's trim, both pumps' enable (cp_en) |
| vp, vi | pump_p's and pump_i's outputs |

The PFD's outputs, the pumps' shared matching-amplifier nodes (vbn, vbnc, vbp, vbpc), the dummy gates
and the four 5 fF wire loads of the PFD-to-pump route stay inside. Each PFD output drives the ports
given in the next table.

| PFD output | pump ports | pump gate (um of pfet, nfet) | dummy | total gate (um) | before the swap (um) |
|---|---|---|---|---|---|
| up, upb | dn, dnb | 2, 26 | 3 pfet | 31 | 29 (28 pfet, 1 nfet) |
| dn, dnb | up, upb | 28, 1 | 4 nfet | 33 | 28 (2 pfet, 26 nfet) |

## 2. Dummy gates

The dummies are kit devices with drain, source and body on their own rail (pfet on vdd, nfet on
vss), so they only load the PFD. No dummy can take gate away, so each output keeps at least its
earlier gate width, true and complement equal, and each side takes the gate type that its pumps lack
(pfd-pumps-dummy-load.md). The PFD is symmetric, and with ref and div together its skew at the
switches comes only from the difference between the two sides' loads. The pump bench's lock deck at
tt (schematic) gives the skew in the next table, the later of dn minus up at mid-supply (true) and
where each output crosses its complement (crossing).

| wiring | true, rising (ps) | true, falling (ps) | crossing, rising (ps) | crossing, falling (ps) | run |
|---|---|---|---|---|---|
| before the swap (earlier oscillator) | 0.58 | 1.70 | 1.28 | 0.94 | build/signoff/cusp_fabric.sim.pump |
| swapped, no dummies | -0.62 | -1.67 | -1.29 | -0.92 | build/hand/w0 |
| swapped, 4 um nfet on dn and dnb only | 3.06 | 0.97 | 2.30 | 1.89 | build/signoff/pump_tt |
| swapped, as built | 0.23 | -0.10 | 0.22 | 0.23 | build/signoff/pump_tt_final |

The blocks bench's PFD deck (hand-run, schematic, build/char) times each output from its own input
where true and complement cross: its skew reads -7.3, -8.9 and -7.1 ps at tt, ss and ff against
-6.3, -8.3 and -6.1 ps before the swap, and the reset pulse 142, 204 and 101 ps as before.

## 3. Figures

The pump bench's figures for the swapped loop are in the next table (schematic, `signoff sim`, run
folders build/signoff/pump_{tt_final,ss,ff}). The spur takes K_P and K_I by magnitude. The last
column holds the figures of the CI run of 9aac24e, before the swap.

| figure | tt | ss | ff | before (tt, ss, ff) |
|---|---|---|---|---|
| skew at the switches, worst edge (ps) | 0.23 | 1.66 | 0.38 | 1.7, 2.8, 1.0 |
| skew where true and complement cross (ps) | 0.23 | 0.45 | 0.40 | – |
| pump_p's net charge a cycle (fC) | -6.84 | -4.16 | -9.66 | -5.7, -3.6, -6.1 |
| pump_i's net charge a cycle (fC) | -0.99 | -0.61 | -1.22 | – |
| reference spur (dBc) | -62.5 | -69.4 | -58.6 | -64.2, -69.9, -62.0 |
| K_P, K_I (MHz/V) | -96.6, -142.8 | -90.6, -134.2 | -98.3, -144.6 | – |
| wall and CPU time (s) | 214, 214 | 186, 186 | 274, 273 | 866, 672, 951 wall |

The spe bench over 10 mismatch samples (schematic, build/signoff/spe_{tt_final,ss,ff}) gives the
static phase errors below: the worst of the window's low end, middle and high end for each sample, in
sample order. A later divided edge now lowers vi, and the bench refuses a charge that rises with the
offset.

| corner | worst of each sample (ps) | worst (ps) | CPU a sample (s) |
|---|---|---|---|
| tt | 18.3, 23.0, 19.4, 15.6, 14.3, 20.1, 13.0, 14.5, 15.7, 9.5 | 23.0 | 46 to 54 |
| ss | 12.2, 30.5, 26.8, 17.3, 8.0, 18.6, 8.2, 12.9, 9.1, 15.7 | 30.5 (2 over 25) | 43 to 49 |
| ff | 13.1, 23.5, 13.6, 10.6, 9.8, 11.8, 9.6, 8.4, 10.8, 5.8 | 23.5 | 48 to 55 |

The oscillator's vi and vp ports draw no DC current at any window point or corner (the varactors'
gates alone are on them, and the kit's fets carry no gate leakage), so the spe deck's current
sources are 0 nA. ss misses the row (spe-swap-ss.md).

The loop closes with the swap: the loop bench's settling deck with a behavioural oscillator whose
frequency falls with vi and vp (K_P -100 MHz/V, hand-run at tt with the 4 um nfet dummies only,
build/char/decks) took a 1 ns step through zero at the 17th cycle, to -108.6 ps at the 29th and
-59.4 ps at the 60th.

## 4. Decks

Decks that join the PFD to the pumps take the wiring from `spice/pfd_pumps.spice`: the pump bench's
lock deck, the spe deck, the holdover deck, the blocks bench's PFD deck, the loop bench's settling
deck, and through `cusp_pll` the ten-cycle and divider decks. Decks that set the pumps' switches
from fixed sources or run the PFD alone are left as they were: the pump bench's match sweep, the
blocks bench's pump and filter decks, the vimon ramp, the divider bench's PFD, and the unit decks in
`benches/unit/`, where `pfd_tb.sp` still joins the PFD to the pumps unswapped.
