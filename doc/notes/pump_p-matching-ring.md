# pump_p: the matching loop settled slowly and rang in the spe bench

## 1. Design

The matching loop holds pump_p's sink equal to its source. The replica branch (5 source and 5 sink
units, switches held on) drives the node vr, the amplifier (MA1 to MA4, tail MAT) compares vr with vp
and steers current into the sink reference vbn, and vbn drives every sink gate of pump_p (125 units
with the replica and the trim segments), the reference diode and pump_i's sink. The loop has two
poles and one zero:

- vr: the replica's output resistance on CR (0.2 pF), the dominant pole.
- vbn: 1/gm of the reference diode on 2.3 pF of sink gates, 30 MHz (ss) to 47 MHz (ff).
- RZ (30 kohm) in series with CR: a zero near 25 MHz, which holds the phase margin where the loop's
  unity gain comes close to vbn's pole.

The reference branch (MPD, MPDC, MNDC, MND, 100 uA) is built as the pump branches are, with its
cascodes at vbpc and vbnc. MND then sees the sinks' Vds and MPD the sources' Vsd, so the amplifier's
pair rests balanced and vr sits 8 to 18 mV below vp at every corner and window point.

## 2. Failure

The spe bench (ss, sample 9) showed vr moving 0.901, 0.860, 0.877 V over 40 cycles after each close,
and pump_i's net charge per cycle following it. The static phase error read at cycles 13 to 15 was
over 200 ps against 32 ps at cycles 19 to 21.

Causes:

- The loop was slow. CR was 1 pF, so the unity gain was 1.6 MHz (ss, vp at the window's low end) to
  6.8 MHz (ff, high end). An 80 mV step of vp took 90 to 130 ns to settle within 1 mV at tt and up
  to 330 ns at ss.
- The diode MND ran at Vds 0.85 V, and the sinks at 0.18 to 0.26 V, just below their Vdsat (0.22 to
  0.28 V). The diode branch was about 10 % short of what the sinks needed, so the amplifier supplied
  3 to 7 uA of a tail of 4 to 12 uA. The pair rested unbalanced, vr sat 24 to 142 mV above vp, and
  at the window's low end MA2 carried 0.1 to 0.5 uA (gm 10 uS at ss), so large steps slewed.
- The tail MAT (Vdsat 0.23 to 0.27 V) left saturation for vp below about 0.75 V.
- In the spe bench pump_p's own sink closes a second path: a change of vbn changes pump_p's net
  charge, and R_P moves vp again. With the slow matching loop the two rang with a period of about
  240 ns.

Fix, with each device's reason beside it in xschem/pump_p.sch:

| device | before | after |
|---|---|---|
| XCR | 22 x 22 um (1 pF) on vr | 10 x 10 um (0.2 pF) behind RZ |
| RZ | none | res_xhigh_po_0p69, L = 9.5 um (30 kohm at tt) |
| MPD, MND | 10 units, 50 uA | 20 units, 100 uA |
| MPDC, MNDC | none | cascodes, 20 units, gates vbpc and vbnc |
| MA1, MA2 | W = 10 | W = 20 |
| MAT | 2 units from ib (10 uA) | W = 24, L = 2 from its own diode MTD (20 uA) |
| MTD, MPT | none | tail diode W = 24, L = 2, fed by 4 source units |

## 3. Loop figures

The loop gain was found with the loop broken at MA1's gate by a series AC source, the pumps idle and
vp held by a source. The step was found with the pumps switching at 100 MHz (130 ps up and dn pulses),
vp stepped by +80 mV and back, and vr and vbn read once a cycle, 1 ns before each pulse. Settling is to
within 1 mV of the final value, to the next 10 ns read. The deck held the bias cell, pump_p and
pump_i.

The table gives the unity-gain frequency and phase margin before and after.

| corner | vp | before fc, PM | after fc, PM |
|---|---|---|---|
| ss | 0.265 vdd | 1.6 MHz, 84 deg | 8.8 MHz, 93 deg |
| ss | vdd/2 | 3.3 MHz, 78 deg | 19.9 MHz, 86 deg |
| ss | 0.735 vdd | 3.3 MHz, 79 deg | 18.9 MHz, 82 deg |
| tt | 0.265 vdd | 2.1 MHz, 82 deg | 11.6 MHz, 88 deg |
| tt | vdd/2 | 4.7 MHz, 76 deg | 29.9 MHz, 80 deg |
| tt | 0.735 vdd | 5.0 MHz, 76 deg | 29.6 MHz, 76 deg |
| ff | 0.265 vdd | 2.5 MHz, 83 deg | 16.6 MHz, 80 deg |
| ff | vdd/2 | 6.1 MHz, 75 deg | 39.7 MHz, 71 deg |
| ff | 0.735 vdd | 6.8 MHz, 75 deg | 41.5 MHz, 71 deg |

The table gives vr's settling time (step up, step down) and largest overshoot after the change. vbn
settled within 61 ns everywhere.

| corner | 0.265 vdd | vdd/2 | 0.735 vdd |
|---|---|---|---|
| ss | 61, 71 ns, 0 % | 51, 51 ns, 0 % | 61, 51 ns, 0 % |
| tt | 31, 51 ns, 2 % | 21, 31 ns, 2 % | 41, 41 ns, 3 % |
| ff | 51, 71 ns, 10 % | 31, 21 ns, 8 % | 31, 31 ns, 11 % |

Before the change the same steps took 251 and 331 ns at ss and 0.265 vdd (vr moved only 48 mV),
91 and 131 ns at tt and vdd/2, and 51 and 91 ns at ff and 0.735 vdd.

## 4. Side effects

vr now carries 0.4 to 1.8 mV of ripple at f_ref, because RZ lifts CR off the node at 100 MHz (0.05 mV
before). vbn's ripple is unchanged at ss and vdd/2 (0.4 mV) and reaches 1.1 mV at ff and 0.265 vdd.
In the pump bench, run before and after with the same pump_i and PFD, the spur improved by 0.1 to
0.9 dB and match_p and match_i by 0.03 to 0.08 percentage points at every corner. vi's ripple at f_ref rose
from 57.5 to 61.6 uV at ff and fell at tt and ss. The match window's high end moved down by 2 mV.
The reference branch and the tail add about 80 uA, so pump_p takes 0.10 (ss) to 0.16 mW (ff) more,
1.12 mW at ff.

At the window's low end the tail still leaves saturation (Vds 20 to 40 mV, 7 uA of 20 uA), and the
loop's DC gain there is 22 dB at ss, because the replica's sink cascode (MNRC, Vds 0.17 V against
Vdsat 0.13 V) loses most of its output resistance. Both set the 71 ns worst case.

## 5. Effect in the spe bench

With the change the step of vi over the last ten cycles of each part of a segment was flat within 0.1
to 9 uV (ss, ten mismatch samples), against 3 to 57 uV before. Reading the error at cycles 7 to 9 and
29 to 31 instead of 19 to 21 and 41 to 43 moved the worst of the three window points by at most 2.4 ps,
against up to 79 ps before, so the bench's segments can be shortened.

## 6. Failure after the change: the loop bench's model row

With the faster matching loop the loop bench's model row missed at every corner: 40.4 % at tt,
29.7 % at ss and 39.6 % at ff (loop bench, `signoff sim`, one run a corner, with the new PFD and
pump_i). The settling run's phase error stalled near 1 ns for the first cycles while the model's fell.

Cause: in a long up pulse the dummy node vx takes the whole 300 uA sink current, and its follower
(20 uA tail, no capacitor) lets it fall from 1.02 V to 0.19 V within the pulse (hand-run deck, ff,
div held 1 ns late, PFD, both pumps, filter and bias). When dn then closes at the reset, the sink's
switch node, at vx's level, takes about 150 fC from vp. pump_p so delivered 142 fC a cycle instead of
about 300. The old, slow matching loop hid most of this while it lagged: with the old pump_p the same
deck gave 150 to 350 fC over the first eight cycles and 124 fC once the loop had caught up, which is
the plateau the CI run's settling run shows at ff.

Fix: CXP (3.6 pF, two 30 um MIM squares) on vx and the follower's tail raised from 20 to 60 uA
(MBT 12 units). In the same deck vx now falls by about 0.1 V and recovers within about 5 ns, and
pump_p delivers 289 to 308 fC every cycle from the first. The tail adds 40 uA (0.07 mW at 1.8 V).
