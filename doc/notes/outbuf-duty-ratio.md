# outbuf: duty cycle low with a small P/N ratio in the driver

- Failed (prototype netlist in the run folder): driver PMOS/NMOS of 10/5 um gave duty 48.8 % at tt,
  2.4 GHz (rise 126 ps, fall 86 ps); 20/8 um gave 48.1 % at tt and 46.1 % at ss, 2.68 GHz (rise
  109 ps, fall 85 ps at ss).
- Why: the AC-coupled self-biased first inverter sets the first crossing at its own trip point, but
  the later stages add their rise/fall delay difference straight to the high time.
- Changed: driver PMOS = 3 x NMOS (27/9 um; 29/9 gave 51.3 % at tt and 52.6 % at ss). Duty is now
  50.6-50.7 % at tt, 51.7-51.9 % at ss and 49.3-49.5 % at ff, 2.4 and 2.68 GHz
  (benches/unit/outbuf_tb.sp and its corner copies).
