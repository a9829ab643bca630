# Logic bench: R5 held by the vi flags, not by lkw

The first R5 case held the oscillator by flattening its tuning curve. The pumps still ran, so vi went
to a rail soon after loop close and the vi flags kept lock from being claimed. With lkw removed from
the lock test, both "lock never claimed" checks still passed, so the case did not show what R5 asks.

Fix: the case turns both pumps off instead (zero current in the parameter set's pump tables), so vi
and vp stay at their presets and only the phase moves. The case checks that no vi flag is ever set,
and the sequencer without lkw in its lock test now claims lock in both halves of the case.
