# pfd: the dn sample for the reference watch, and loads on the complements

dns is dn through two inverters (0.42/0.84 um, then 0.84/1.68 um) into 100 um of wire (10 fF) and
the watch flop's D. An identical buffer hangs on up, so up and dn carry the same gate. The question
was whether upb and dnb need the same gate as well, to keep each pair crossing together.

- Tried (benches/unit/pfd_tb.sp, tt, hand-run): the sample and its dummy on up and dn only, and a
  second copy with the same two buffers also on upb and dnb (a patched copy of the netlist).
- Seen: at zero offset the complement lags its true output at turn-on. The added gate on the true
  outputs alone slows them by about 1 ps and so brings each pair closer. Loading the complements
  too gives back the lag of the cell without the sample.

The table gives the complement's timing against its true output at zero offset, in ps (the deck's
columns upb_lag_on, upb_lead_off, dnb_lag_on and dnb_lead_off), and the deck's reset and skew.

| netlist | upb lag at on | upb lead at off | dnb lag at on | dnb lead at off | reset | skew |
|---|---|---|---|---|---|---|
| without the sample | 2.42 | -0.87 | 5.37 | -0.50 | 143.9 | 2.87 |
| sample, dummy on up | 1.48 | -0.31 | 4.42 | 0.07 | 143.5 | 2.91 |
| the same on upb and dnb too | 2.10 | -1.18 | 5.02 | -0.74 | 143.4 | 2.88 |

Over the offsets of the deck (-1000 to +1000 ps), the worst dnb lag at turn-on is 4.47 ps with the
dummy on up alone and 5.42 ps without the sample. The complements were therefore left unloaded.
dns rises about 108 ps after dn and falls 88 to 102 ps after it at tt. The watch reads it about 2 ns
after the divided edge, so the delay does not matter. The PFD's power at tt went from 0.226 to
0.235 mW.
