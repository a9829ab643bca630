# vimon: a .dc sweep moves the trip points

What failed: a .dc sweep of vi (0.5 mV steps, up then down) flipped vi_lo at 0.4775 V on the way up
with its reference still on the inner tap (0.4988 V), and vi_hi at 1.3085 V with its reference on
1.3229 V, 14 and 21 mV early.
Why: inside a hysteresis band the cell has two stable states, and the solver's Newton step from the
previous point can land on the other one, so a DC sweep does not keep the state a slow input would.
Change: the trip points come from a transient ramp of 5 mV/us through the filter's preset switch
(benches/vimon.py). At that rate the comparators' delay moves a trip by less than 1 mV at tt; at
60 mV/us it moved them by 2 to 4 mV.
