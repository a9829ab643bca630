# vimon: the standard pfet left no headroom in either comparator

What failed: with pfet_01v8 (W=2 L=2) as the high comparator's mirror load, the stage-1 output sat at
0.54 V with vi at the tap (tt), below the pair's tail node (0.46 V source, MH1 out of saturation), the
first stage's gain was 0.9 and the flag tripped 5.2 mV below its tap. The low comparator's pfet pair
needs its source at vi + 1.2 V, which leaves its tail nothing at vi = 0.45 V and vdd = 1.71 V.
Why: the standard pfet needs about 1.26 V of Vsg at 2.5 uA in W/L = 1 (the model's vth is 1.01 V).
Change: every analog pfet of vimon (bias diode, tails, loads, low pair) is pfet_01v8_lvt. Both flags now
trip within 0.1 mV of their taps with the feedback opened (tt), and each tail and pair device keeps at
least 0.35 V across it at tt, ss (125 and -40 C), ff (-40 C) and ff at 125 C and 1.71 V.
