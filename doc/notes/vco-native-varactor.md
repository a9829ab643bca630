# vco: the varactors were native 3.3 V nfets, a device the specification does not name

- Failed: both varactor pairs and the bias cell's replica were nfet_03v3_nvt units (5/0.5, 111 and
  76 a side), where the specification names core nfet_01v8 varactor pairs. The native device had been
  chosen only to lift vsb, so that the AC-coupled drains and sources (sip, sin, spp, spn) stayed above
  vss (`vco-coupled-node-junctions.md`).
- Cause: with core units and the body on vss, V_th at V_SB = vsb put vsb near 0.23 V, and the coupled
  nodes, which carry most of the tank's swing, fell to −0.30 V. Their n+ junctions to the substrate
  then forward-biased at every negative peak. The device was changed, where the junctions could have
  been moved off the substrate.
- Fix: nfet_01v8 units again, each array in its own isolated p-well (deep n-well on vdd) with the
  body tied to its drain/source node. The n+ junctions are then shorted, and the swing sits on the
  p-well to deep n-well junction, reverse-biased by vdd less the node (at least 0.9 V). The replica
  MG2 is an nfet_01v8 unit with its body on vsb, so vsb = vcm − V_th at V_SB = 0. The kit's model of
  that junction is sky130_fd_pr__model__parasitic__diode_pw2dn, and of the deep n-well to the
  substrate sky130_fd_pr__model__parasitic__diode_ps2dn. Note that sky130_fd_pr__diode_pw2nd_05v5
  is the n+ diffusion to p-well diode, not the well junction. Sizes and figures are in
  `vco-gate-control.md`.
- Also found: the kit's pw2dn diode cannot sit on a node that swings with the tank in ngspice. A
  coupled node driven like sip (0.6 V at 2.35 GHz through 6.75 pF, 4.1 kohm to 0.28 V, tt) sat
  +54 mV off its bias with the diode at 7 ps steps, −32 mV at 2 ps and +2.9 mV with gear, where the
  same card with rs = 0 gives under 0.1 mV (hand-run decks build/cv/rc_*.sp, not committed, schematic). The offset is a DC current
  of about 13 µA that the model makes out of its series resistance. A 75 ohm resistor ahead of the
  diode did not remove it (+41 mV). In the vco bench the four nodes pushed vsb up and the count
  failed its steadiness check (coupled nodes up to 5 mV off vsb, drift up to 121 ppm). The wells are
  therefore carried in the vco cell as fixed capacitors to vdd of the diode's value at 1.5 V
  reverse (0.16 pF integral, 0.125 pF proportional, tt), and their leakage (0.4 nA at 125 °C,
  1.6 µV across 4.1 kohm) is left out. The replica's well on vsb is a capacitor too (38 fF): with the kit's
  diode there, vsb's ripple left it 3.4 to 3.7 mV below its rest value at ss and the bench's replica
  check failed. The deep n-wells, on the supplies only, keep the kit's ps2dn diodes. signoff copies
  device lines only, so a corrected copy of the card inside the cell is dropped.
