# vimon: the low flag stalled for 0.7 us at ff

What failed: at ff (-40 C, 1.89 V) vi_lo rose 3.4 mV below its 0.265 vdd tap on the falling ramp,
while the other three trips sat within 1.4 mV of theirs. The flag hung at 0.15 V, with lob near
0.97 V, for 0.7 us before it switched.
Why: mid-flip both reference switches of the low comparator were off (each nfet's gate below
tap + V_th, the pfets useless at 0.5 V), so rlo floated. Through ML2's gate capacitance and the pair's
common source it followed vi, which held the pair balanced and the buffers at their threshold.
Change: a 0.1 pF MIM capacitor (7 x 7 um) from each reference to vss (CHL, CHH) holds it through the
gap. The trips now lie within 0.8 mV of their taps at tt, ss and ff, and the flag switches in one step.
