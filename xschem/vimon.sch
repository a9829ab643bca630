v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
vimon.sch   Window comparators on vi with hysteresis
------------------------------------------------------------------------} 40 -400 0 0 0.3 0.3 {}
T {The hysteresis is set inward: each reference moves to its inner tap once its flag is set, so the outer
trip points stay on the 0.265 and 0.735 taps. 0.012 vdd (22 mV at tt) is well above vi's ripple in lock.
With ib at zero (bias pdn) the flags are undefined and the ladder still draws 7 uA.} 40 -250 0 0 0.2 0.2 {}
T {---- bias from ib} 40 -100 0 0 0.3 0.3 {}
T {ib diode, 5 units: 2.5 uA a unit from 12.5 uA; L=2 for matching} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MB0 W=1 L=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
T {one unit into the pmos diode} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MBN W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {pmos unit W=2 L=2 at 2.5 uA; lvt, since the standard pfet needs 1.26 V of Vsg here} 640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MBP W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 720 30 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 720 0 0 0 {name=l12 lab=vdd}
T {---- low comparator: pmos pair, inputs near 0.27 vdd} 40 150 0 0 0.3 0.3 {}
T {tail 5 uA, at least 0.4 V across it at vi = 0.265 vdd} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 250 0 0 {name=MLT W=2 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 80 250 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 120 280 0 0 {name=l15 lab=tl}
C {lab_pin.sym} 120 250 0 0 {name=l16 lab=vdd}
T {W=1 L=1 lvt: a small gate on vi, 10 fF at most with MH1 and the wire} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=ML1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l17 lab=tl}
C {lab_pin.sym} 380 250 0 0 {name=l18 lab=vi}
C {lab_pin.sym} 420 280 0 0 {name=l19 lab=al}
C {lab_pin.sym} 420 250 0 0 {name=l20 lab=tl}
T {reference side, body on the tail} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 250 0 0 {name=ML2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l21 lab=tl}
C {lab_pin.sym} 680 250 0 0 {name=l22 lab=rlo}
C {lab_pin.sym} 720 280 0 0 {name=l23 lab=ol1}
C {lab_pin.sym} 720 250 0 0 {name=l24 lab=tl}
T {mirror diode on the vi side, so vi sees no Miller gain} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=ML3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l25 lab=al}
C {lab_pin.sym} 980 250 0 0 {name=l26 lab=al}
C {lab_pin.sym} 1020 280 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1020 250 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=ML4 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 220 0 0 {name=l29 lab=ol1}
C {lab_pin.sym} 1280 250 0 0 {name=l30 lab=al}
C {lab_pin.sym} 1320 280 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1320 250 0 0 {name=l32 lab=vss}
T {as ML3 at ML6's current, so no systematic offset} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=ML5 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l33 lab=ol2}
C {lab_pin.sym} 1580 250 0 0 {name=l34 lab=ol1}
C {lab_pin.sym} 1620 280 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1620 250 0 0 {name=l36 lab=vss}
T {load 2.5 uA} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 500 0 0 {name=ML6 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 80 500 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 120 530 0 0 {name=l39 lab=ol2}
C {lab_pin.sym} 120 500 0 0 {name=l40 lab=vdd}
T {flag buffers} 340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MLI1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l41 lab=lob}
C {lab_pin.sym} 380 500 0 0 {name=l42 lab=ol2}
C {lab_pin.sym} 420 530 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MLI1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 680 500 0 0 {name=l46 lab=ol2}
C {lab_pin.sym} 720 530 0 0 {name=l47 lab=lob}
C {lab_pin.sym} 720 500 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MLI2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l49 lab=vi_lo}
C {lab_pin.sym} 980 500 0 0 {name=l50 lab=lob}
C {lab_pin.sym} 1020 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MLI2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1280 500 0 0 {name=l54 lab=lob}
C {lab_pin.sym} 1320 530 0 0 {name=l55 lab=vi_lo}
C {lab_pin.sym} 1320 500 0 0 {name=l56 lab=vdd}
T {outer tap 0.265 vdd while vi_lo = 0} 1540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MLS0N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l57 lab=rlo}
C {lab_pin.sym} 1580 500 0 0 {name=l58 lab=lob}
C {lab_pin.sym} 1620 530 0 0 {name=l59 lab=tap_l0}
C {lab_pin.sym} 1620 500 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 750 0 0 {name=MLS0P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 720 0 0 {name=l61 lab=tap_l0}
C {lab_pin.sym} 80 750 0 0 {name=l62 lab=vi_lo}
C {lab_pin.sym} 120 780 0 0 {name=l63 lab=rlo}
C {lab_pin.sym} 120 750 0 0 {name=l64 lab=vdd}
T {inner tap 0.277 vdd while vi_lo = 1} 340 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MLS1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l65 lab=rlo}
C {lab_pin.sym} 380 750 0 0 {name=l66 lab=vi_lo}
C {lab_pin.sym} 420 780 0 0 {name=l67 lab=tap_l1}
C {lab_pin.sym} 420 750 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 750 0 0 {name=MLS1P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 720 0 0 {name=l69 lab=tap_l1}
C {lab_pin.sym} 680 750 0 0 {name=l70 lab=lob}
C {lab_pin.sym} 720 780 0 0 {name=l71 lab=rlo}
C {lab_pin.sym} 720 750 0 0 {name=l72 lab=vdd}
T {0.1 pF holds rlo while both switches are off mid-flip; left floating, vi dragged it along and the flag stalled 0.7 us at ff} 940 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 750 0 0 {name=CHL model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 720 0 0 {name=l73 lab=rlo}
C {lab_pin.sym} 1000 780 0 0 {name=l74 lab=vss}
T {---- high comparator: nmos pair, inputs near 0.73 vdd} 40 900 0 0 0.3 0.3 {}
T {tail 5 uA} 40 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MHT W=1 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l75 lab=th}
C {lab_pin.sym} 80 1000 0 0 {name=l76 lab=ib}
C {lab_pin.sym} 120 1030 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 120 1000 0 0 {name=l78 lab=vss}
T {W=1 L=1: a small gate on vi} 340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MH1 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l79 lab=ah}
C {lab_pin.sym} 380 1000 0 0 {name=l80 lab=vi}
C {lab_pin.sym} 420 1030 0 0 {name=l81 lab=th}
C {lab_pin.sym} 420 1000 0 0 {name=l82 lab=vss}
T {reference side} 640 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MH2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l83 lab=oh1}
C {lab_pin.sym} 680 1000 0 0 {name=l84 lab=rhi}
C {lab_pin.sym} 720 1030 0 0 {name=l85 lab=th}
C {lab_pin.sym} 720 1000 0 0 {name=l86 lab=vss}
T {mirror diode on the vi side, lvt for the pair's headroom} 940 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=MH3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l88 lab=ah}
C {lab_pin.sym} 1020 1030 0 0 {name=l89 lab=ah}
C {lab_pin.sym} 1020 1000 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1000 0 0 {name=MH4 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1280 1000 0 0 {name=l92 lab=ah}
C {lab_pin.sym} 1320 1030 0 0 {name=l93 lab=oh1}
C {lab_pin.sym} 1320 1000 0 0 {name=l94 lab=vdd}
T {as MH3 at MH6's current, so no systematic offset} 1540 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=MH5 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l96 lab=oh1}
C {lab_pin.sym} 1620 1030 0 0 {name=l97 lab=oh2}
C {lab_pin.sym} 1620 1000 0 0 {name=l98 lab=vdd}
T {load 2.5 uA} 40 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1250 0 0 {name=MH6 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1220 0 0 {name=l99 lab=oh2}
C {lab_pin.sym} 80 1250 0 0 {name=l100 lab=ib}
C {lab_pin.sym} 120 1280 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 120 1250 0 0 {name=l102 lab=vss}
T {flag buffers} 340 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=MHI1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l103 lab=vi_hi}
C {lab_pin.sym} 380 1250 0 0 {name=l104 lab=oh2}
C {lab_pin.sym} 420 1280 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 420 1250 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1250 0 0 {name=MHI1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1220 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 680 1250 0 0 {name=l108 lab=oh2}
C {lab_pin.sym} 720 1280 0 0 {name=l109 lab=vi_hi}
C {lab_pin.sym} 720 1250 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1250 0 0 {name=MHI2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l111 lab=hib}
C {lab_pin.sym} 980 1250 0 0 {name=l112 lab=vi_hi}
C {lab_pin.sym} 1020 1280 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1020 1250 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1250 0 0 {name=MHI2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1220 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1280 1250 0 0 {name=l116 lab=vi_hi}
C {lab_pin.sym} 1320 1280 0 0 {name=l117 lab=hib}
C {lab_pin.sym} 1320 1250 0 0 {name=l118 lab=vdd}
T {outer tap 0.735 vdd while vi_hi = 0} 1540 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1250 0 0 {name=MHS0N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 0 {name=l119 lab=rhi}
C {lab_pin.sym} 1580 1250 0 0 {name=l120 lab=hib}
C {lab_pin.sym} 1620 1280 0 0 {name=l121 lab=tap_h0}
C {lab_pin.sym} 1620 1250 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1500 0 0 {name=MHS0P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1470 0 0 {name=l123 lab=tap_h0}
C {lab_pin.sym} 80 1500 0 0 {name=l124 lab=vi_hi}
C {lab_pin.sym} 120 1530 0 0 {name=l125 lab=rhi}
C {lab_pin.sym} 120 1500 0 0 {name=l126 lab=vdd}
T {inner tap 0.723 vdd while vi_hi = 1} 340 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MHS1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l127 lab=rhi}
C {lab_pin.sym} 380 1500 0 0 {name=l128 lab=vi_hi}
C {lab_pin.sym} 420 1530 0 0 {name=l129 lab=tap_h1}
C {lab_pin.sym} 420 1500 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1500 0 0 {name=MHS1P W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l131 lab=tap_h1}
C {lab_pin.sym} 680 1500 0 0 {name=l132 lab=hib}
C {lab_pin.sym} 720 1530 0 0 {name=l133 lab=rhi}
C {lab_pin.sym} 720 1500 0 0 {name=l134 lab=vdd}
T {0.1 pF, as CHL} 940 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1500 0 0 {name=CHH model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l135 lab=rhi}
C {lab_pin.sym} 1000 1530 0 0 {name=l136 lab=vss}
T {---- threshold ladder, 41.5 identical units} 40 1650 0 0 0.3 0.3 {}
T {bottom, 11 units of L=5: identical units keep the taps exact ratios of vdd (11 of 41.5 is 0.2651); 246 kohm in all, 7 uA} 40 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1750 0 0 {name=RB1 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1720 0 0 {name=l137 lab=lb1}
C {lab_pin.sym} 100 1780 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 80 1750 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1750 0 0 {name=RB2 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1720 0 0 {name=l140 lab=lb2}
C {lab_pin.sym} 400 1780 0 0 {name=l141 lab=lb1}
C {lab_pin.sym} 380 1750 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1750 0 0 {name=RB3 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 1720 0 0 {name=l143 lab=lb3}
C {lab_pin.sym} 700 1780 0 0 {name=l144 lab=lb2}
C {lab_pin.sym} 680 1750 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1750 0 0 {name=RB4 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1720 0 0 {name=l146 lab=lb4}
C {lab_pin.sym} 1000 1780 0 0 {name=l147 lab=lb3}
C {lab_pin.sym} 980 1750 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1750 0 0 {name=RB5 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1720 0 0 {name=l149 lab=lb5}
C {lab_pin.sym} 1300 1780 0 0 {name=l150 lab=lb4}
C {lab_pin.sym} 1280 1750 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1750 0 0 {name=RB6 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1720 0 0 {name=l152 lab=lb6}
C {lab_pin.sym} 1600 1780 0 0 {name=l153 lab=lb5}
C {lab_pin.sym} 1580 1750 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2000 0 0 {name=RB7 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1970 0 0 {name=l155 lab=lb7}
C {lab_pin.sym} 100 2030 0 0 {name=l156 lab=lb6}
C {lab_pin.sym} 80 2000 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2000 0 0 {name=RB8 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1970 0 0 {name=l158 lab=lb8}
C {lab_pin.sym} 400 2030 0 0 {name=l159 lab=lb7}
C {lab_pin.sym} 380 2000 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2000 0 0 {name=RB9 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 1970 0 0 {name=l161 lab=lb9}
C {lab_pin.sym} 700 2030 0 0 {name=l162 lab=lb8}
C {lab_pin.sym} 680 2000 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2000 0 0 {name=RB10 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1970 0 0 {name=l164 lab=lb10}
C {lab_pin.sym} 1000 2030 0 0 {name=l165 lab=lb9}
C {lab_pin.sym} 980 2000 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2000 0 0 {name=RB11 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1970 0 0 {name=l167 lab=tap_l0}
C {lab_pin.sym} 1300 2030 0 0 {name=l168 lab=lb10}
C {lab_pin.sym} 1280 2000 0 0 {name=l169 lab=vss}
T {hysteresis, two units in parallel: 0.0120 vdd} 1540 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2000 0 0 {name=RHL1 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1970 0 0 {name=l170 lab=tap_l1}
C {lab_pin.sym} 1600 2030 0 0 {name=l171 lab=tap_l0}
C {lab_pin.sym} 1580 2000 0 0 {name=l172 lab=vss}
T {the kit's resistor ignores mult} 40 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2250 0 0 {name=RHL2 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 2220 0 0 {name=l173 lab=tap_l1}
C {lab_pin.sym} 100 2280 0 0 {name=l174 lab=tap_l0}
C {lab_pin.sym} 80 2250 0 0 {name=l175 lab=vss}
T {middle, 18.5 units} 340 2300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2250 0 0 {name=RMH1 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2220 0 0 {name=l176 lab=lm1}
C {lab_pin.sym} 400 2280 0 0 {name=l177 lab=tap_l1}
C {lab_pin.sym} 380 2250 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2250 0 0 {name=RMH2 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 2220 0 0 {name=l179 lab=lm1}
C {lab_pin.sym} 700 2280 0 0 {name=l180 lab=tap_l1}
C {lab_pin.sym} 680 2250 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2250 0 0 {name=RM1 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2220 0 0 {name=l182 lab=lm2}
C {lab_pin.sym} 1000 2280 0 0 {name=l183 lab=lm1}
C {lab_pin.sym} 980 2250 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2250 0 0 {name=RM2 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2220 0 0 {name=l185 lab=lm3}
C {lab_pin.sym} 1300 2280 0 0 {name=l186 lab=lm2}
C {lab_pin.sym} 1280 2250 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2250 0 0 {name=RM3 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2220 0 0 {name=l188 lab=lm4}
C {lab_pin.sym} 1600 2280 0 0 {name=l189 lab=lm3}
C {lab_pin.sym} 1580 2250 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2500 0 0 {name=RM4 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 2470 0 0 {name=l191 lab=lm5}
C {lab_pin.sym} 100 2530 0 0 {name=l192 lab=lm4}
C {lab_pin.sym} 80 2500 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2500 0 0 {name=RM5 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2470 0 0 {name=l194 lab=lm6}
C {lab_pin.sym} 400 2530 0 0 {name=l195 lab=lm5}
C {lab_pin.sym} 380 2500 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2500 0 0 {name=RM6 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 2470 0 0 {name=l197 lab=lm7}
C {lab_pin.sym} 700 2530 0 0 {name=l198 lab=lm6}
C {lab_pin.sym} 680 2500 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2500 0 0 {name=RM7 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2470 0 0 {name=l200 lab=lm8}
C {lab_pin.sym} 1000 2530 0 0 {name=l201 lab=lm7}
C {lab_pin.sym} 980 2500 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2500 0 0 {name=RM8 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2470 0 0 {name=l203 lab=lm9}
C {lab_pin.sym} 1300 2530 0 0 {name=l204 lab=lm8}
C {lab_pin.sym} 1280 2500 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2500 0 0 {name=RM9 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2470 0 0 {name=l206 lab=lm10}
C {lab_pin.sym} 1600 2530 0 0 {name=l207 lab=lm9}
C {lab_pin.sym} 1580 2500 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2750 0 0 {name=RM10 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 2720 0 0 {name=l209 lab=lm11}
C {lab_pin.sym} 100 2780 0 0 {name=l210 lab=lm10}
C {lab_pin.sym} 80 2750 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2750 0 0 {name=RM11 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2720 0 0 {name=l212 lab=lm12}
C {lab_pin.sym} 400 2780 0 0 {name=l213 lab=lm11}
C {lab_pin.sym} 380 2750 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2750 0 0 {name=RM12 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 2720 0 0 {name=l215 lab=lm13}
C {lab_pin.sym} 700 2780 0 0 {name=l216 lab=lm12}
C {lab_pin.sym} 680 2750 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2750 0 0 {name=RM13 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2720 0 0 {name=l218 lab=lm14}
C {lab_pin.sym} 1000 2780 0 0 {name=l219 lab=lm13}
C {lab_pin.sym} 980 2750 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2750 0 0 {name=RM14 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2720 0 0 {name=l221 lab=lm15}
C {lab_pin.sym} 1300 2780 0 0 {name=l222 lab=lm14}
C {lab_pin.sym} 1280 2750 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2750 0 0 {name=RM15 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2720 0 0 {name=l224 lab=lm16}
C {lab_pin.sym} 1600 2780 0 0 {name=l225 lab=lm15}
C {lab_pin.sym} 1580 2750 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 3000 0 0 {name=RM16 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 2970 0 0 {name=l227 lab=lm17}
C {lab_pin.sym} 100 3030 0 0 {name=l228 lab=lm16}
C {lab_pin.sym} 80 3000 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3000 0 0 {name=RM17 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2970 0 0 {name=l230 lab=lm18}
C {lab_pin.sym} 400 3030 0 0 {name=l231 lab=lm17}
C {lab_pin.sym} 380 3000 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 3000 0 0 {name=RM18 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 2970 0 0 {name=l233 lab=tap_h1}
C {lab_pin.sym} 700 3030 0 0 {name=l234 lab=lm18}
C {lab_pin.sym} 680 3000 0 0 {name=l235 lab=vss}
T {hysteresis, two units in parallel} 940 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 3000 0 0 {name=RHH1 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2970 0 0 {name=l236 lab=tap_h0}
C {lab_pin.sym} 1000 3030 0 0 {name=l237 lab=tap_h1}
C {lab_pin.sym} 980 3000 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 3000 0 0 {name=RHH2 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2970 0 0 {name=l239 lab=tap_h0}
C {lab_pin.sym} 1300 3030 0 0 {name=l240 lab=tap_h1}
C {lab_pin.sym} 1280 3000 0 0 {name=l241 lab=vss}
T {top, 11 units} 1540 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 3000 0 0 {name=RT1 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2970 0 0 {name=l242 lab=lt1}
C {lab_pin.sym} 1600 3030 0 0 {name=l243 lab=tap_h0}
C {lab_pin.sym} 1580 3000 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 3250 0 0 {name=RT2 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 3220 0 0 {name=l245 lab=lt2}
C {lab_pin.sym} 100 3280 0 0 {name=l246 lab=lt1}
C {lab_pin.sym} 80 3250 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3250 0 0 {name=RT3 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3220 0 0 {name=l248 lab=lt3}
C {lab_pin.sym} 400 3280 0 0 {name=l249 lab=lt2}
C {lab_pin.sym} 380 3250 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 3250 0 0 {name=RT4 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 3220 0 0 {name=l251 lab=lt4}
C {lab_pin.sym} 700 3280 0 0 {name=l252 lab=lt3}
C {lab_pin.sym} 680 3250 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 3250 0 0 {name=RT5 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 3220 0 0 {name=l254 lab=lt5}
C {lab_pin.sym} 1000 3280 0 0 {name=l255 lab=lt4}
C {lab_pin.sym} 980 3250 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 3250 0 0 {name=RT6 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 3220 0 0 {name=l257 lab=lt6}
C {lab_pin.sym} 1300 3280 0 0 {name=l258 lab=lt5}
C {lab_pin.sym} 1280 3250 0 0 {name=l259 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 3250 0 0 {name=RT7 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 3220 0 0 {name=l260 lab=lt7}
C {lab_pin.sym} 1600 3280 0 0 {name=l261 lab=lt6}
C {lab_pin.sym} 1580 3250 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 3500 0 0 {name=RT8 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 3470 0 0 {name=l263 lab=lt8}
C {lab_pin.sym} 100 3530 0 0 {name=l264 lab=lt7}
C {lab_pin.sym} 80 3500 0 0 {name=l265 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3500 0 0 {name=RT9 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 3470 0 0 {name=l266 lab=lt9}
C {lab_pin.sym} 400 3530 0 0 {name=l267 lab=lt8}
C {lab_pin.sym} 380 3500 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 3500 0 0 {name=RT10 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 3470 0 0 {name=l269 lab=lt10}
C {lab_pin.sym} 700 3530 0 0 {name=l270 lab=lt9}
C {lab_pin.sym} 680 3500 0 0 {name=l271 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 3500 0 0 {name=RT11 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 3470 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 1000 3530 0 0 {name=l273 lab=lt10}
C {lab_pin.sym} 980 3500 0 0 {name=l274 lab=vss}
T {wire estimate: 30 um from the pin to both gates} 1240 3550 0 0 0.2 0.2 {}
C {capa.sym} 1300 3500 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 3470 0 0 {name=l275 lab=vi}
C {lab_pin.sym} 1300 3530 0 0 {name=l276 lab=vss}
T {---- ports} 40 3650 0 0 0.3 0.3 {}
C {iopin.sym} 100 3900 0 0 {name=p1 lab=vdd}
C {iopin.sym} 200 3900 0 0 {name=p2 lab=vss}
C {ipin.sym} 300 3900 0 0 {name=p3 lab=vi}
C {ipin.sym} 400 3900 0 0 {name=p4 lab=ib}
C {opin.sym} 500 3900 0 0 {name=p5 lab=vi_lo}
C {opin.sym} 600 3900 0 0 {name=p6 lab=vi_hi}
