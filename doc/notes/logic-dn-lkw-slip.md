# Reference watch: a fast divided clock at the PFD's range end read as a dropped edge

- Failed: with rule D first written as dn and lkw at div_out's falling edge, in every state, the
  band_override case on the farthest band (band 7, about 9 % fast at vpre) never ended in cal_fail.
  The loop went from acquire to hold about 19 cycles after each loop close, the vi flag sent it to
  a search, the override closed the loop again, and the time-out restarted every time. The
  registers case's retry-limit part failed the same way: 8 failed checks in all (logic bench, tt
  parameter set with f rising with vi, model, RTL of commit 727c8f4 less the dn_before term and
  the first-edge flag).
- Cause: at the end of the PFD's range a fast divided edge lands just after ref. That ref edge has
  reset the long dn of the edge before, the new edge sets dn again, and the divided edge lies inside
  lkw's window, so dn and lkw read 1 a pulse later exactly as after a dropped edge.
- Fix: rule D also asks that dn read 0 at the falling edge before (flop dn_before). At the range end
  dn was still set there, while a dropped edge follows a short pulse. The farthest band then ended
  in cal_fail after three retries, and r5_no_false_lock (0.1 % fast, pumps off) still timed out.
