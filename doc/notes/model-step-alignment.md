# model: edge model and small-signal step response one period apart

- Failed: the linear loop's phase-step response from edges.py ran about one reference period ahead
  of LoopParams.phase_step_error when both started at the first ref edge: 9.7 % of the step apart.
- Cause: the edge model's step is already there at the ref edge that first sees it, while the
  small-signal step starts T_d (half a period plus the divider delay) before any pump acts. A step
  lands on average half a period before that ref edge.
- Change: tests/test_edges.py compares at t + T/2. The two then agree within 4.5 % of the step in the
  first cycles and 0.05 % after 100 cycles. The rest comes from averaging the pump current over a
  period while R_P C_P (14.9 ns) is about one period: the edge model moves vp at once.
