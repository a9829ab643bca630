# spe bench: offset steps must be small and settled

What failed: the first spe bench stepped the divided edge by +-20 ps for two cycles each. pump_p then
moves vp by about 4 mV a cycle, the matching amplifier (unity gain near 8 MHz) follows it with a lag, and
pump_i's up/dn balance moved with it: the measured slope of charge against offset came out 0.038 fC/ps
against the 0.025 fC/ps of a 25 uA pump, and the zero charge offset depended on the step history.
Change: steps of -6, 0, +6 ps, three cycles each (the last measured), after five settling cycles;
the result moved by under 0.5 ps when the settling grew from two to five cycles.
