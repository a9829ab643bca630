# pump_i: the static phase error peaks near vi 1 V, from the switches, not retime

- Failed (issue 26): with div and divb from retime the spe bench's zero of pump_i's charge lies
  highest near vi 1 V, where the loop locks in several samples (ss sample 8: 28.21 ps at 1.014 V in
  the CI run of 294daf9). At the nominal corners, from scratch decks that copy the bench's point
  run (build/runs/i26/proto.py: the bench's own functions, one sample folder's cells, two to six
  vi at once), PFD and pumps extracted:

  | vi (V), nominal ss | 0.6 | 0.855 | 1.0 | 1.1 |
  |---|---|---|---|---|
  | as drawn (ps) | -0.65 | 12.69 | 19.54 | 16.58 |

  | vi (V), nominal ff | 0.95 | 0.965 | 0.98 | 1.0 | 1.02 | 1.06 | 1.389 (bench) |
  |---|---|---|---|---|---|---|---|
  | as drawn (ps) | 1.90 | 5.77 | 8.88 | 12.55 | 15.38 | 18.96 | 0.77 |

- Where it comes from (nominal ss, pump_i from its schematic, vi 0.6 / 1.0 V):

  | pump_i | 0.6 V (ps) | 1.0 V (ps) |
  |---|---|---|
  | schematic | -5.15 | 17.39 |
  | follower replaced by vx = vi | -6.63 | 17.13 |
  | and the switches' gates on ideal copies of the PFD's outputs | -4.29 | 17.81 |
  | and all eight switch devices as ideal 1 kohm switches | 8.00 | 7.55 |
  | up switches MOS, dn switches ideal | -17.08 | -14.46 |
  | dn switches MOS, up switches ideal | 20.92 | 34.89 |
  | every switch half its width | -6.88 | 15.94 |

  The follower and the PFD's load are not it: the MOS switches are, the dn (sink) pair most at ss.
  Idle at vi 1.05 V (DC, ff, schematic) the source pair's nfet half sits below its threshold
  (0.87 V with its body at vss) and the pfet half has 0.29 V of overdrive, so sp stands 134 mV
  above vi (about 2.6 kohm); the sink pair's pfet halves had their well on vdd, and their body
  effect left sn up to 204 mV below vi near 1.1 V (tt). The charge that the switch node takes
  while the switches change over leaves by the dummy side, as at the window's low end before
  (`pump-drawn-switch-node.md`).
- Attempt 2, at the PFD's divided input (not kept): rn's and dm's pull-downs from a second inverter
  (1.26 / 2.52 um) after the input inverter instead of ref and div straight, so that the set stacks
  see sharp edges of their own. Every zero moved by the same +4.5 ps at nominal ss (3.66, 17.49,
  24.10, 21.02 ps at the four vi above): it does not touch the rise with vi.
- Attempt 3, kept: MSDP's well on vi and MSDDP's on vx (were vdd), so the sink pair's pfet halves
  have no body effect, as MSU and MSUD have theirs on sp; pump_p's replica copy MNRSP has its well
  on vr. With the new extraction of pump_i (pump_p's old one), nominal corners:

  | vi (V) | ss 0.6 | ss 0.855 | ss 1.0 | ss 1.1 | ff 0.5 | ff 0.95 | ff 1.06 | ff 1.389 |
  |---|---|---|---|---|---|---|---|---|
  | zero (ps) | 0.55 | 12.08 | 12.69 | 10.38 | 0.52 | 2.04 | 17.56 | -3.53 |

  At ss the peak fell by 6.9 ps; at ff the rise between 0.95 and 1.06 V stays, from the source pair.
- Tried on the new extraction by editing its widths by hand, not kept: source pair's pfet halves
  at W=8 (ff 1.10 / 14.38 ps at 0.95 / 1.06 V, ss 9.55 / 10.46 at 0.855 / 1.0 V) and its nfet
  halves at W=6 (ff -8.54 / 12.12, ss 7.91 / 10.61). Each takes 2 to 5 ps off the peak, the pfet
  widening would need the PFD's dummy gates sized again, and the nfet widening widens the spread
  over vi at ff.
- Hand runs of the bench with both pumps drawn and extracted anew (`signoff sim
  signoff/cusp_fabric.toml spe --samples 10`, tt, ss, ff): worst 6.657 to 21.09 ps at tt, 6.439 to
  21.71 at ss and 1.362 to 18.56 at ff. ss sample 8 reads 20.99 ps at its lock vi (1.014 V), against
  28.21 in the CI run of 294daf9, and 21.71 at vdd/2 (21.7 before); 409 to 612 CPU s a sample.
- CI run of 4a7e377: the spe bench gave the hand runs' figures sample for sample. Elsewhere: the
  phase margin went 54.87 / 50.29 / 53.22 -> 55.68 / 49.16 / 53.38 degrees and the bandwidth
  3.967 / 4.102 / 4.721 -> 3.827 / 4.217 / 4.722 MHz at tt / ss / ff (both rows still missed,
  review Y1); holdover drift at ss 0.6625 -> 3.25 ppm (the new wells on vi, 125 C; limit 100);
  the PFD's skew on the drawn pumps 1.058 / 1.206 / 0.803 -> 1.286 / 1.505 / 0.9896 ps.
- The same run stopped the pump bench's lock-point gain fit at ss (`benches/cusp/gain.py`: the
  quadratic's zero 0.13 ps outside its bracket against about 0.9 ps of fit scatter) in the run of
  bb0d396, and the holdover bench's first time step at ff (`holdover-ff-first-step.md`).
