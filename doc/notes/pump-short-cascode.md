# pump: short cascodes to cut the switch-node capacitance

What failed: to cut the capacitance on the switch nodes (which turns vx - vi and switch mismatch into
charge), the cascodes went from W=6/L=0.5 (pmos) and W=2/L=0.5 (nmos) to L=0.15 devices of the same
W/L. Their lower |Vth| left the sink cascode in triode below vp = 0.8 V with the same vbnc: the DC
sweep (tt) showed up/dn 7 % apart at 0.45 V, and the matching amplifier ran out of range (vr 1.13 V
against vp 0.9 V).
Change: back to the L=0.5 cascodes; re-biasing both cascode gates for short devices is left undone.
