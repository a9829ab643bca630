# spe: div and divb from retime, at the lock vi

- Failed (issue 26): the spe bench drove div and divb from two equal drivers switched together and
  read the window's two ends and its middle. In cusp_pll they come from retime's DCVSL output pair,
  where divb falls 90 ps (ff), 106 ps (tt) and 130 ps (ss) before div rises through vdd/2, and the PFD
  takes the divided edge later than from the drivers. On the nominal ff corner at vi 0.916 V (scratch
  decks, PFD and pumps extracted, pump_i's zero from two cycles at -25 and +5 ps) the zero lay at
  -5.94 ps from retime and +5.81 ps from equal drivers, and at -6.97 ps from retime after six cycles
  of settling. The issue gave -17.0 and -6.45 ps: the shift agrees within 1.2 ps, the levels differ
  by 11 ps, which was not traced.
- Bench now (`benches/spe.py`), in every mismatch sample:
  - the band nearest 2.4 GHz at vpre, searched outwards from bands 3 and 4, and the vi where it runs
    at 2.4 GHz with vp at vcm (the vco bench's settled points, secant steps to 1 MHz), with the
    oscillator's output common mode and swing there;
  - a run of the prescaler, counters and retime into the PFD alone, held clear, for the second divided
    edge after the reset release and ref's delay from its source;
  - four runs, at the window's ends, its middle and the lock vi, each from its own operating point
    with vi held and vp on the filter: the chain on the oscillator's sine through 100 ohm as in
    cusp_pll, the PFD's clear released 4 ns before the second divided edge, three cycles at -10, +5
    and +20 ps read at the PFD's pins, and the zero of the parabola through pump_i's net charges;
    a zero more than 20 ps outside them is measured again about it.
- Found on the way:
  - Retime's latches leave the operating point undecided (`retime-first-edge.md`). In 2 of 10 ff
    samples div rested high in one run and the first divided edge was lost. A `.nodeset` on div and
    both latches did not hold (the operating point put s high with m low), so the bench takes its
    edges from the second divided period on, which is also past the clock converters' settling
    (the first period was 33 ps long at nominal ff, the next 3.7 ps).
  - A straight line through two offsets 30 ps apart moved the zero by up to 5 ps with the pair
    (pairs -25/+5 and -10/+20 on ff samples 1, 6, 7 and 8), because near lock the charge falls
    faster the later div comes (`pfd-pulse-gain.md`). Hence three offsets and a parabola.
  - reltol 1e-3 moved the offsets at the pins by 5 ps; 2e-4 moved the zero by 0.25 ps against 1e-4
    (nominal ff, 0.916 V) for 16 % less CPU, 3e-4 by 0.74 ps.
  - The samples pick their own band: at ff all 10 chose band 2 (band 3 ran 37 to 60 MHz above
    2.4 GHz at vpre in them) and locked at 0.91 to 1.04 V, so the nominal loop's 0.916 V in band 3
    is not a sample's lock point.
- Hand runs of the bench on this commit's files (`signoff sim ... spe --samples 2`, tt, ss, ff):
  worst 14.0 / 11.67 (tt), 17.63 / 19.38 (ss, at the lock vi), 3.15 / 4.29 ps (ff), 400 to 523 CPU s
  a sample against about 90 before.
- CI run of 294daf9 (its spe bench; the rest of the run had not ended when this was written): worst
  9.585 to 20.45 ps at tt, 12.97 to 28.21 at ss and 3.827 to 19.63 at ff over 10 samples each; ss
  sample 8 reads 28.21 ps at its lock vi (1.014 V) and 21.7 at vdd/2, so the row is missed at ss.
  The worst point is the lock vi in 15 of the 30 samples. 509 to 906 CPU s a sample, 337.9
  core-minutes in all.
- Mend at retime's output pair, attempt 1 (not landed; branch retime-pair of the project's local
  repository): div and divb each from a matched inverter (n 1.12 / p 2.24 um), fed from one stage on
  sb (1.26 / 2.52) through an inverter (0.84 / 2.52) against a transmission gate (1.68 / 3.36), with
  a weak cross pair (0.42 / 0.84) between the two branches and a dummy load on s equal to sb's. In
  scratch decks (prescaler, counters and retime into the extracted PFD) divb's fall and div's rise
  at the PFD's pins then lie within 3.1 ps at tt, ss and ff (5.3 ps on the falling edge at ff; 90 to
  127 ps before), the PFD answers div within 1.5 ps of the bench drivers (10 to 19 ps later before),
  and the divider bench held every row at each corner, its lock window 25 to 45 ps earlier. On the
  spe bench, ff sample 5 (342ae06's bench, the pair spliced into that sample's cells) read 30.92
  ps at its lock vi (1.041 V) against 19.76 with today's pair, and its other points 7 to 10 ps
  higher. Today's skew in retime pulls the zero back from where the
  PFD and pumps put it at high vi, so aligning the pair alone fails 25 ps. What moves pump_i's zero
  with vi (1.1, 8.3, 19.8 and 3.6 ps at 0.50, 0.945, 1.041 and 1.389 V in that sample) is the part
  to mend next.
- What moves it with vi was traced to pump_i's switches, not retime (`pump-sink-switch-well.md`).
