# loop: the model misses the settling run by 23 % of the step at ss

- Failed: model against the settling run, same start (band 5, vi and vp at their presets, first
  error 998.9 ps, PFD cleared until the loop closes, divided edges within 0.6 ps before it): the
  largest gap is 23.3 % of the step at ss (row limit 20 %), 18.3 % at tt. At ss the run crosses zero
  at cycle 9 and bottoms out at -257 ps, the model crosses at cycle 12 and stays near -200 ps for
  30 cycles.
- Cause: between its pulses pump_i does not sit idle. A hand-run copy of the ss settling deck with a
  0 V meter in pump_i's output shows it sourcing 1.4 to 2.2 uA into vi for the whole cycle after each
  1 ns up pulse, falling to 0.4 uA as the pulses shorten to 0.2 ns and turning negative once the dn
  pulses grow. Over a cycle that is about as much charge as the pulse itself, so the integral path
  acts nearly twice as strongly while the error is large. The model takes pump_i from DC tables of
  I(vi), which have no such memory.
- Fix: not in the loop bench. pump_i's output must stay quiet between pulses, or the model must carry
  the charge that follows a pulse, measured by the blocks bench. The node inside pump_i that holds
  this charge was not identified. In lock (3.2 ps over the last 20 cycles at ss) the pulses are short.

Fixed, in two steps, both in the circuit:
- pump_i: the dummy follower's input gates carried the after-pulse charge; 3.6 pF on its dummy node
  and smaller input pairs cut it to at most 1.24 fC after a 1 ns pulse (pump_i-dummy-follower.md).
  The ss run then gave 15.8 %, but tt and ff, with pump_p's faster matching loop, missed by more.
- pump_p: in a long pulse its own dummy node fell by 0.8 V and the sink's switch node took about
  150 fC from vp at the reset, so pump_p delivered half its charge; the old, slow matching loop hid
  part of it while it lagged (pump_p-matching-ring.md, section 6). 3.6 pF on that node and a 60 uA
  follower tail restored the charge.
- Result (loop bench, `signoff sim`, one run a corner, 2026-12-20): 7.97 % at tt, 4.49 % at ss,
  5.72 % at ff.
