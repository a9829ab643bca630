# pump_i: the dummy follower's input gates returned charge to vi after each pulse

## Failure

In the loop bench's settling run at ss, pump_i kept sourcing 1.4 to 2.2 uA into vi for the whole
cycle after each 1 ns up pulse, so the integral path acted nearly twice as strongly as the model's
DC tables (loop-model-agreement.md). A hand-run deck (bias cell, pump_p with vp held at vcm, pump_i
with vi held by a source, bench pulses through kit inverters, 1.2 us of settling first) put 0 V
meters on the gates of MB1 and MC1 and on the vi-side switches. After a pulse the charge into vi is
exactly the charge leaving those two gates, and the switches carry none of it. The table gives the
old cell at vi = vdd/2, integrated from 100 ps after the bench's pulse end to the next ref edge.

| corner | pulse | in the pulse | after the pulse | vx, bt, ct (mV p-p) |
|---|---|---|---|---|
| tt | 1 ns up | 8.4 fC | 14.5 fC | 35, 14, 18 |
| tt | 1 ns dn | -7.4 fC | -13.8 fC | 38, 16, 18 |
| tt | third 1 ns up in a row | 9.3 fC | 18.1 fC | 34, 13, 17 |
| ss | 1 ns up | 7.3 fC | 9.4 fC | 32, 13, 16 |
| ss | third 1 ns up in a row | 8.5 fC | 15.0 fC | 32, 12, 16 |
| ff | 1 ns up | 11.5 fC | 17.3 fC | 36, 14, 18 |
| ff | 1 ns dn | -9.0 fC | -20.5 fC | 41, 18, 19 |

## Cause

While up is on, the up source leaves the dummy node vx and only the sink stays on it, so vx takes
the whole 25 uA. The two followers' 10 uA tails cannot supply it, so they slew and vx falls by about
35 mV. The tail nodes bt and ct follow the mean of vi and vx, and the W=40/L=4 input gates on vi
(0.3 to 0.5 pF each, their gate charge over the source's swing) first take charge from vi and then
give it back as bt and ct recover over the next 10 to 20 ns. Most of the pulse charge therefore
reached vi after the pulse had ended.

## Fix

The unpaired current now goes into 3.6 pF on vx (two 30 um MIM squares, CX), so vx moves by 5 to
11 mV and the followers do not slew. The input pairs shrank to W=10/L=2 (20 um2 instead of 160 um2)
to cut the gate charge that follows bt and ct. The table gives the worst after-pulse charge of the
new cell over single and repeated 1 ns up and dn pulses and a 130 ps reset pulse. The first column
starts at the later of up and dn falling through vdd/2 at the pump and includes the switches'
turn-off, and the second starts 100 ps later.

| corner | vi | from the logic edge | from 100 ps after it |
|---|---|---|---|
| tt | 0.265 vdd | 0.29 fC | 0.21 fC |
| tt | 0.5 vdd | 0.23 fC | 0.18 fC |
| tt | 0.735 vdd | 0.84 fC | 0.16 fC |
| ss | 0.265 vdd | 0.58 fC | 0.26 fC |
| ss | 0.5 vdd | 0.49 fC | 0.29 fC |
| ss | 0.735 vdd | 0.48 fC | 0.13 fC |
| ff | 0.265 vdd | 0.35 fC | 0.16 fC |
| ff | 0.5 vdd | 0.35 fC | 0.27 fC |
| ff | 0.735 vdd | 1.24 fC | 0.23 fC |

The limit is 1.25 fC (5 % of 25 fC). The larger figures in the first column come from the switch
nodes as the switches turn off, within 100 ps of the edge.
With the smaller pairs, vx - vi over 0.265 to 0.735 vdd (DC, idle switches) is +7.0/-4.2 mV at ss
and +6.5/-4.2 mV at tt, against +5.0/-3.2 mV and +4.6/-3.3 mV before. Their offset from mismatch is
about 2.8 times the old one, because the gate area is an eighth.
The vi port capacitance of the idle cell (AC, tt, vi = vdd/2) fell from 0.23 pF at 10 MHz and
0.50 pF at 100 MHz to 0.11 and 0.12 pF.

## Results

The following table gives the bench runs made with the new cell.

| run | before | after |
|---|---|---|
| loop, ss: model against the settling run | 23.3 % | 15.8 % |
| loop, ss: ten-cycle correction | 99.2 % | 62 % |
| loop, ss: C_I with the port capacitances | 6.35 pF | 5.92 pF |
| spe, tt, 10 mismatch samples | 8.2 to 36.9 ps | 7.0 to 34.3 ps |

## Open

The ten-cycle correction at ss fell although pump_i's net charge per pulse is unchanged (26.8 fC at
tt for a 1 ns up pulse, before and after). The old follower's delayed gate charge probably added
integral action, but this was not checked.
