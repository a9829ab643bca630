# vco: band overlap 33.5 % at ss with K_I at −125 MHz/V

- Failed: with K_I brought to about −125 MHz/V at 2.4 GHz (lvt units, 33 a side) and the band LSB at
  11 × 11 µm, the vco bench read a least overlap of 45.8 % at tt but 33.5 % at ss, against the plan's
  45 % (the row's limit is 30 %). Band 0 at ss was 73 MHz wide and band 1 started 49 MHz above it.
- Cause: a band's width is K_I times the window. The previous design ran K_I at about −145 MHz/V at
  tt, so its bands were wider for the same LSB. At ss the window is narrower (0.80 V at 1.71 V) and
  the 125 °C C–V step is softer, while the LSB step is 2.4 % of the frequency.
- Fix: LSB 10 × 10 µm (1.9 % step) and the fixed capacitor reduced to keep the plan's centre. With
  10.5 µm the overlap at ss was 39.6 %; with 10 µm 45.4 % (lvt) and 46.5 % with the final native
  units. The price is span: 2.123 to 2.714 GHz over the corners against the plan's 2.06 to 2.75. With
  K_I at −125 MHz/V and eight bands, 45 % overlap at ss and that span cannot both hold; the rows'
  margins stay 118 MHz above 2.46 GHz (ss) and 66 MHz below 2.34 GHz (ff).
