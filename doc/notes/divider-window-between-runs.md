# divider bench: a lock-window edge between two probe runs

- Failed: CI run of ee1f770, divider bench at ss (drawn PFD on div and divb): "lock window not
  bracketed after 3 probe runs". The late probes of one run read lkw 0 from 873.9 ps, those of the
  next run (moved inwards by the probes' span) read 1 up to 871.6 ps, and the third moved out again.
- Cause: each run's probes were judged alone, so an edge in the 2 ps gap between two runs' probes
  was never bracketed.
- Fix: every probe of a side is kept, and the edge is taken from all of them (union_edge); a run
  that reads alike still moves that side's centre. Divider bench at ss: lock window -0.714 to
  +0.873 ns, every row met.
