# outbuf: not rail to rail at ss, 2.68 GHz

- Failed: at ss (1.71 V, 125 C) and 2.68 GHz clk_out only reached 0.04 V to 1.67 V into 100 fF,
  even after the drivers grew from 7.5/24 um to 9/29 um.
- Why: the self-biased first inverter (W=1.5/3) was too slow: n1a swung 0.41-1.24 V, n2a 0.34-1.51 V,
  so the drivers never switched fully within a half period.
- Changed: first inverter to W=2.5/6, second to 3.5/10. ss 2.68 GHz now -0.01 V to 1.75 V, edges
  ~77 ps; tt power 3.36 mW (2.4 GHz) and 3.59 mW (2.68 GHz).
