# pfd: plain DCVSL gates too slow for a 100-150 ps reset

- Failed: the first cut (DCVSL input gates, arm and state latches, DCVSL AND of the states, two DCVSL buffers as
  the reset delay, DCVSL output buffers) gave 474 ps from ref to up and a 364 ps minimum pulse at tt (scratch deck).
- Why: a DCVSL output rises only through its cross-coupled pfet after the other side has fallen; each stage took
  60-130 ps on its rising side, and the reset loop went through three such rises.
- Changed: the state latch got pfet assists (set: rn and armub in series raise ui; reset: rstb raises uib), rstb in
  series in the set tree so reset always wins, and the reset starts from the state's fast falling node (static
  NOR of uib and dib) through res_high_po and two inverters. The pulse came down to about 200 ps at tt.
