# Fault on the lpf: an R_P slip stopped the blocks bench instead of failing a row

- Failed: a planted R_P length of 24.2 um (for 42.2) made the blocks bench exit at tt with "Y = G +
  jwC misses the response by 5.1 % rms" before it printed bw_mhz, so the fault would have crashed
  rather than failed the bandwidth row (a crash is no catch).
- Cause: the filter fit refuses a lumped fit worse than 5 % rms; the shorter res_high_po moves the
  vp node's response that far from G + jwC (3.5 % with the right length).
- Fix: the fit's bound stays. The model-row fault is a C_P slip instead (L typed as 178 for 17.8 um),
  which the fit follows and which the phase margin catches (37.8 degrees at tt, blocks bench run by
  hand on a patched copy).
