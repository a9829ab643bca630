# divider: first CML latches did not switch

- Failed: first prescaler with res_high_po_0p35 L = 3 loads (3.9 kOhm, measured with an op deck): the
  latches sat stuck with 1.4 V swings. With 1 kOhm loads and W = 2 pairs (0.5 mA tails) the swings
  fell to 0.2 V and nothing regenerated; no division at tt, 2.8 GHz.
- Why: sky130 nfet W/L = 13 needs ~0.5 V overdrive at 0.5 mA (plus body effect at a 0.6 V source), so
  neither the data nor the clock pair steered with a 0.5 V swing and a 0.3 V sine.
- Changed: data, hold and clock pairs to W = 6 (L = 0.15); loads res_high_po_1p41 L = 3.2 (1.0 kOhm),
  later L = 3.9 (note divider-nor-margin).
