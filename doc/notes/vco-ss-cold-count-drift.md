# vco: the bench refuses band 1 at ss, −40 °C (count drift 106 ppm)

- Failed: `signoff sim signoff/cusp_fabric.toml vco --corner ss --at temp=-40` (a crossing outside
  CI, schematic, native varactors) stops at its fourth point, band 1 with vi at the window's high
  end: the frequency moves +106 ppm between the count's halves, against the bench's 100 ppm. The
  period falls steadily from 458.68 to 458.60 ps over the count's ten cycles, while the tail node
  rises 2.1 mV and the coupled nodes (sin, spn) 1.2 mV, cycle mean against cycle mean.
- Why: the point is still settling at the count. The coupled nodes relax with 33 ns on the integral
  side (4.1 kohm with 8.1 pF), against 28 ns in the earlier arrangement, and the settling passes
  (6 and 28 ns) leave them and the tail still moving in this slow, cold corner. Whether the earlier
  arrangement passed here was not run.
- Open: the ff crossing (125 °C, 1.71 V) runs through: 2.236 to 2.624 GHz, overlap 54.3 %,
  K_I −112 and K_P −88.1 MHz/V, start-up 84.3 ns, coupled nodes above +0.565 V. A longer second pass
  or a snapshot target for the tail would take the cold point; neither was tried, since either adds
  CPU to every corner.
