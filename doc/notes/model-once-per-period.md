# model: one step per reference period missed band search and acquisition

- Failed: the first time-domain model (timedomain.py) took one divided edge per reference period and
  cleared the PFD every period. With the loop open at ss, band 6's divided edge gains 0.25 ns a period
  and after 40 periods belongs to the next one, so a 128-cycle window read 128 instead of 131–132. A
  −9.5 ns start gave a dn pulse over 10 ns and, with constant currents, a 1.3 V step on vp (review V10).
- Cause: the model paired edges by period instead of by time, and its pumps had no compliance.
- Change: edges.py steps on every reference and divided edge in time order (0, 1 or 2 divided edges a
  period), keeps the three-state PFD across periods, and takes the pump currents from the fitted I(v)
  at the present vp and vi, so both stop where the current falls to zero. timedomain.py is removed.
