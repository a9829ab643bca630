# Logic bench: S1 at 2.376 GHz alone did not catch the old threshold

With band 7 at 2.376 GHz (126.7 counts) the search's window read 127 in the tt parameter set, a miss of
one count. The old threshold (half-range less 2 counts, here 3 − 2 = 1) does not exceed one count, so a
sequencer with the old rule also passed the case.

Fix: the case keeps the 2.376 GHz part and adds a part two counts short (band 7 at 2.3625 GHz), which
the old rule rejects and the measured half-range accepts. The sequencer with the old rule now fails
the second part.
