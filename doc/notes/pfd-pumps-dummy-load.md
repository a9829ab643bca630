# pfd_pumps: dummy gates for the swapped PFD load

- Failed, first try: every PFD output given at least today's gate of each type. After the swap up
  and upb carry the pumps' dn ports (26 um of nfet and 2 of pfet gate) and dn and dnb their up ports
  (28 of pfet and 1 of nfet), so up and upb took 26 um of pfet and dn and dnb 25 um of nfet: 54 um on
  every output where there had been 28 or 29. In the blocks bench's PFD deck (tt, schematic,
  hand-run, build/char) the outputs' 20-80 % rise went from 48 and 53 ps to 75 and 81 ps, up peaked
  at 1.59 V inside the 135 ps reset pulse, and the true outputs (-9.3 ps of skew) and the
  complements (-1.1 ps) split apart.
- Failed, second try: 4 um of nfet on dn and dnb only, sized so that dn rose as it did before the
  swap. The pump bench at tt (schematic, build/signoff/pump_tt) read 3.06 ps of skew at the switches,
  against 1.70 ps before the swap and -1.67 ps for the swap with no dummies.
- Cause: the PFD is symmetric. With ref and div together the swap alone mirrors the skew (0.58 and
  1.70 ps at the rising and falling edges before, -0.62 and -1.67 ps after, hand-run lock decks at
  tt, build/hand), so the skew comes only from the difference between the two sides' loads, and
  the two gate types weigh on the two edges differently: a um of dummy on up delayed its rising edge
  by 0.91 ps (nfet) or 0.94 ps (pfet) and its falling edge by 0.62 or 0.36 ps. One dummy on one side
  balances one edge, not both.
- Fix: each side takes the type its pumps lack, 3 um of pfet on up and upb and 4 um of nfet on dn
  and dnb, so each side carries both types and at least today's gate width (31 and 33 um against 29
  and 28). The pump bench's lock deck at tt then reads 0.23 ps at the rising edges and -0.10 ps at
  the falling ones, 0.22 and 0.23 ps where true and complement cross (build/hand/u3p).
