v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
pump_i.sch   Integral-path current-steering charge pump
------------------------------------------------------------------------} -560 -540 0 0 0.3 0.3 {}
T {pump_i: integral charge pump, I_I = 50 uA: 10 of pump_p's units against its nominal 60, twice the replica branch's 5,
on pump_p's gates vbn, vbnc, vbp, vbpc, so the matching amplifier in pump_p holds this pump too and the mismatches track.
Each steering switch is a transmission gate on the PFD's true and complementary outputs (the pmos alone saturates near vi 0.45 V).
Dummy node vx held at vi over the whole window by two 5T followers in parallel (nmos pair above ~0.6 V, pmos pair below ~1.1 V).
ib (50 uA in) biases only the followers. en = 0 parks the cascode gates at the rails and takes ib.} -560 -420 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=up}
C {ipin.sym} -600 120 0 0 {name=p4 lab=upb}
C {ipin.sym} -600 160 0 0 {name=p5 lab=dn}
C {ipin.sym} -600 200 0 0 {name=p6 lab=dnb}
C {ipin.sym} -600 240 0 0 {name=p7 lab=ib}
C {ipin.sym} -600 280 0 0 {name=p8 lab=en}
C {iopin.sym} -600 320 0 0 {name=p9 lab=vi}
C {ipin.sym} -600 360 0 0 {name=p10 lab=vbn}
C {ipin.sym} -600 400 0 0 {name=p11 lab=vbnc}
C {ipin.sym} -600 440 0 0 {name=p12 lab=vbp}
C {ipin.sym} -600 480 0 0 {name=p13 lab=vbpc}
T {---- bias and enable} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=1.2 L=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib diode, 10 units (5 uA each): 8 units of tail for the nmos follower} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MEI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {static inverter} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MEIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=ME1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {takes ib when off} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MGN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=gn}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=en}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vbnc}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {passes vbnc (no DC current)} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MGN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=gn}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MGP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=gp}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=vbpc}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {nfet passes vbpc (0.34 V)} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MGP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=en}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=gp}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {---- source and sink, 10 units each (50 uA); steering switches those of the 25 uA cell} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP W=8 L=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=s}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vdd}
T {10 units W=8/L=2 (50 uA, I_I doubled by the mirror, not the bias): a fC of switching charge costs 20 ps of phase error instead of 40} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPC W=6 L=0.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=s}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=sp}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vdd}
T {cascode: output resistance for the 2 % window} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN W=1.2 L=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l41 lab=n}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 820 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=vss}
T {10 units, 24 um2 of gate: sigma(I) ~0.5 % against the replica} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNC W=2 L=0.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l45 lab=sn}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 1220 430 0 0 {name=l47 lab=n}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MSU W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l49 lab=sp}
C {lab_pin.sym} 1580 400 0 0 {name=l50 lab=upb}
C {lab_pin.sym} 1620 430 0 0 {name=l51 lab=vi}
C {lab_pin.sym} 1620 400 0 0 {name=l52 lab=sp}
T {W=4, well on sp: no body effect, so triode over most of the window (sp barely moves when steering)} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MSUD W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l53 lab=sp}
C {lab_pin.sym} 1980 400 0 0 {name=l54 lab=up}
C {lab_pin.sym} 2020 430 0 0 {name=l55 lab=vx}
C {lab_pin.sym} 2020 400 0 0 {name=l56 lab=sp}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MSD W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l57 lab=vi}
C {lab_pin.sym} 2380 400 0 0 {name=l58 lab=dn}
C {lab_pin.sym} 2420 430 0 0 {name=l59 lab=sn}
C {lab_pin.sym} 2420 400 0 0 {name=l60 lab=vss}
T {W=2: triode to vi 1.35 V} 2440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MSDD W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l61 lab=vx}
C {lab_pin.sym} 2780 400 0 0 {name=l62 lab=dnb}
C {lab_pin.sym} 2820 430 0 0 {name=l63 lab=sn}
C {lab_pin.sym} 2820 400 0 0 {name=l64 lab=vss}
T {---- dummy follower, nmos half: vx = vi for vi above ~0.6 V} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MB1 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l67 lab=b1}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=vi}
C {lab_pin.sym} 20 830 0 0 {name=l69 lab=bt}
C {lab_pin.sym} 20 800 0 0 {name=l70 lab=vss}
T {lvt W=20/L=2 at 20 uA: in the idle time pump_i's up/dn mismatch flows into vx, and the followers' output conductance turns it into vx - vi, which the switch nodes carry into vi at each pulse (at 10 uA tails, 7 ps a % at the window's low end, ss); CX keeps bt still, so the larger gate returns little charge to vi} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 800 0 0 {name=MB2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l71 lab=vx}
C {lab_pin.sym} 380 800 0 0 {name=l72 lab=vx}
C {lab_pin.sym} 420 830 0 0 {name=l73 lab=bt}
C {lab_pin.sym} 420 800 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MB3 W=16 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l76 lab=b1}
C {lab_pin.sym} 820 830 0 0 {name=l77 lab=b1}
C {lab_pin.sym} 820 800 0 0 {name=l78 lab=vdd}
T {lvt load L=4, 4 in parallel at the 40 uA tail: the pair stays saturated to vi 1.35 V} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MB4 W=16 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l80 lab=b1}
C {lab_pin.sym} 1220 830 0 0 {name=l81 lab=vx}
C {lab_pin.sym} 1220 800 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MBT W=1.2 L=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l83 lab=bt}
C {lab_pin.sym} 1580 800 0 0 {name=l84 lab=ib}
C {lab_pin.sym} 1620 830 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l86 lab=vss}
T {tail 40 uA} 1640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=CX model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l107 lab=vx}
C {lab_pin.sym} 2000 830 0 0 {name=l108 lab=vss}
T {3.6 pF on vx (two 30 um squares): takes the unpaired 50 uA of a 1 ns pulse with at most 14 mV of droop, so the followers do not slew} 2040 740 0 0 0.2 0.2 {}
T {---- dummy follower, pmos half: vx = vi for vi below ~1.1 V; outputs add at vx} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MC1 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l87 lab=ct}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=vi}
C {lab_pin.sym} 20 1230 0 0 {name=l89 lab=c1}
C {lab_pin.sym} 20 1200 0 0 {name=l90 lab=ct}
T {lvt W=20/L=2 as MB1, well on its source: lowest |Vth|, so it works to vi 1.1 V} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=MC2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l91 lab=ct}
C {lab_pin.sym} 380 1200 0 0 {name=l92 lab=vx}
C {lab_pin.sym} 420 1230 0 0 {name=l93 lab=vx}
C {lab_pin.sym} 420 1200 0 0 {name=l94 lab=ct}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MC3 W=4 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l95 lab=c1}
C {lab_pin.sym} 780 1200 0 0 {name=l96 lab=c1}
C {lab_pin.sym} 820 1230 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l98 lab=vss}
T {lvt mirror load L=4, 4 in parallel at the 40 uA tail: c1 sits near vx at the window's low end (small systematic offset)} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MC4 W=4 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l99 lab=vx}
C {lab_pin.sym} 1180 1200 0 0 {name=l100 lab=c1}
C {lab_pin.sym} 1220 1230 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MCT W=8 L=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l104 lab=vbp}
C {lab_pin.sym} 1620 1230 0 0 {name=l105 lab=ct}
C {lab_pin.sym} 1620 1200 0 0 {name=l106 lab=vdd}
T {tail 40 uA from pump_p's pmos reference} 1640 1140 0 0 0.2 0.2 {}
T {---- complementary halves of the steering switches: each switch is a transmission gate on the PFD's true and complementary outputs, so the switch node stays low-impedance over the whole window (the pmos alone runs saturated near vi 0.45 V, the nmos alone near 1.35 V)} 0 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MSUN W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=lt1_0 lab=vi}
C {lab_pin.sym} -20 1600 0 0 {name=lt1_1 lab=up}
C {lab_pin.sym} 20 1630 0 0 {name=lt1_2 lab=sp}
C {lab_pin.sym} 20 1600 0 0 {name=lt1_3 lab=vss}
T {W=3 with MSU: carries the current alone at the window's low end, where MSU is off; at W=1 the drawn sp (33 fF of wiring) moved the static phase error there by about -20 ps at ss} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MSUDN W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=lt2_0 lab=vx}
C {lab_pin.sym} 380 1600 0 0 {name=lt2_1 lab=upb}
C {lab_pin.sym} 420 1630 0 0 {name=lt2_2 lab=sp}
C {lab_pin.sym} 420 1600 0 0 {name=lt2_3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=MSDP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=lt3_0 lab=sn}
C {lab_pin.sym} 780 1600 0 0 {name=lt3_1 lab=dnb}
C {lab_pin.sym} 820 1630 0 0 {name=lt3_2 lab=vi}
C {lab_pin.sym} 820 1600 0 0 {name=lt3_3 lab=vi}
T {W=4 with MSD: carries the current at the window's high end; well on vi (MSDDP's on vx): on a vdd well its body effect left the pair weakest near 1 V, where the static phase error peaked at ss; up/upb and dn/dnb load the PFD within 1 um of gate width of each other, as before} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MSDDP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=lt4_0 lab=sn}
C {lab_pin.sym} 1180 1600 0 0 {name=lt4_1 lab=dn}
C {lab_pin.sym} 1220 1630 0 0 {name=lt4_2 lab=vx}
C {lab_pin.sym} 1220 1600 0 0 {name=lt4_3 lab=vx}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MPK W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l109 lab=vx}
C {lab_pin.sym} 3180 0 0 0 {name=l110 lab=enb}
C {lab_pin.sym} 3220 30 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l112 lab=vss}
T {parks vx at vss while en = 0: vx, sp and sn otherwise float with the pump off, and the transient of one tt mismatch sample failed at its first step} 3240 -60 0 0 0.2 0.2 {}
