# pump_i: the drawn source switch node moved the error at the window's low end

## Failure

With both pumps simulated from their extraction, the spe bench at ss gave -32.3, -31.2 and -32.5 ps
at the window's low end (vi about 0.45 V) for samples 1 to 3, against -11.7, -13.7 and -14.8 ps from
the schematics. The middle and high end moved little. Seven of ten samples in the lead's run were
over the row's 25 ps.

## Cause

Temporary configurations with one pump extracted and the other from its schematic (ss, samples 1
to 3) gave -31.0, -30.4 and -30.7 ps with pump_i extracted alone and -22.9, -21.7 and -15.4 ps with
pump_p extracted alone, so most of the shift is pump_i's. Sample 1 of the pump_i run was then rerun
through benches/spe.py with pump_i's extracted capacitors or switch widths edited by hand. The table
gives the static phase error at the low end, middle and high end.

| pump_i's extraction, ss sample 1, pump_p from its schematic | low (ps) | middle (ps) | high (ps) |
|---|---|---|---|
| as extracted | -31.0 | -1.5 | 7.4 |
| every capacitor on sp removed | -14.7 | 14.4 | 20.5 |
| every capacitor on sn removed | -34.7 | -19.9 | -0.7 |
| sp's couplings to up, upb, dn and dnb removed (1.7 fF) | -23.8 | 5.3 | 16.3 |
| sp's capacitors to vss, vdd and gp removed (12.3 fF) | -28.3 | 0.7 | 8.6 |
| nmos halves of the up switches (MSUN, MSUDN) at W=2 | -15.1 | -6.6 | 6.8 |
| the same at W=3 | -9.0 | -10.3 | 6.1 |
| W=3, pmos halves of the dn switches (MSDP, MSDDP) at W=4 | -8.0 | -7.2 | -9.4 |

The error at the low end follows sp's wiring (33.4 fF) and the width of the up switch's nmos half.
At vi 0.45 V the pmos half MSU has its gate at 0 V and its source near 0.45 V, so the W=1 nmos half
carried most of the current. sp's waveform in the bench's ss sample 1 deck with both pumps extracted
(hand-run to 0.6 us, one cycle at the low end, 155 ps pulse) shows it. sp sat 118 mV above vi while
idle, rose to 167 mV above vi by the end of the pulse and peaked at 227 mV after it, and was still
6 mV high 1 ns later. The charge that sp took during the pulse left through the dummy switch to vx
afterwards, instead of reaching vi. With the nmos halves at W=3 the same cycle reads 37 mV idle, 44
mV at the end of the pulse and a 97 mV peak, back to within 1 mV after 0.6 ns.
Of sp's couplings, the 0.8 fF to dnb came from the two trunks lying side by side.

## Fix

- MSUN and MSUDN are W=3 (were 1), so the up switch carries its current at the low end with sp's
  drawn load.
- MSDP and MSDDP are W=4 (were 2), so up/upb and dn/dnb still load the PFD within 1 um of gate width
  of each other (31 and 30 um with pump_p's W=24 switches, 29 and 28 before). This moved the high
  end by about -15 ps, which leaves all three points near the same value.
- pump_p's replica copies them (MPRSN W=3, MNRSP W=4).
- vi's trunk now runs between the PFD's trunks and the switch nodes' (sp to dnb 0.08 fF, was 0.8 fF).
  The dn switch's nmos half was left at W=2, because W=3 there gave -12.1 ps at the low end in place
  of -6.8 ps (sample 1, both pumps extracted).

Extracted capacitance after the change (capacitance only, build/pex, each net's sum): pump_i sp
35.0 fF, sn 24.3 fF, vi 56.9 fF, vx 256.8 fF (33.4, 24.9, 53.5 and 255.7 fF before); pump_p sp
200.1 fF, sn 117.4 fF, vx 288.9 fF (unchanged).

## Results

Both pumps extracted, 10 mismatch samples, `signoff sim -j 2 signoff/cusp_fabric.toml spe`:

| corner | low (ps) | middle (ps) | high (ps) | worst (ps) |
|---|---|---|---|---|
| ss | -5.9 to 16.2 | -6.1 to 8.6 | -11.1 to 11.4 | 16.2 (sample 7, low) |
| tt | -9.7 to 2.9 | 0.8 to 15.8 | -3.4 to 9.2 | 15.8 (sample 7, middle) |
| ff | -4.0 to 2.0 | 0.3 to 10.9 | -1.4 to 7.1 | 10.9 (sample 7, middle) |

pump_p's extraction moved the low end by about -6 ps for samples 1 to 3 before the change and by
-1.2, -1.6 and -0.4 ps after it (the same samples with pump_p from its schematic); it was not looked
into further.

The pump bench at tt (nominal, `signoff sim signoff/cusp_fabric.toml pump --corner tt`) read a skew
of -3.47 ps (0.90 ps where true and complement cross), pump_p's net charge 7.22 fC a cycle, pump_i's
0.63 fC and a spur of -63.4 dBc. The same bench on the previous extractions (hand-run through
benches/pump.py with the previous pump_p and pump_i netlists in the cells file) read -3.71 ps, 0.93
ps, 7.97 fC, 1.01 fC and -62.6 dBc.

The PFD's dummy gates in spice/pfd_pumps.spice were sized for the previous switches. Each PFD output
now carries 2 um more of the gate type its dummies add (pfet on up and upb, nfet on dn and dnb).
A hand run of the pump bench at tt with those dummies 2 um narrower (pfet W=1, nfet W=2), so that
every output carries exactly its previous gate of each type, read -3.47 ps of skew, -1.12 ps at the
crossing, 8.36 fC and -62.1 dBc, no better than the dummies as they are.
