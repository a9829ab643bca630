v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
pump_p.sch   Proportional charge pump and shared matching amplifier
------------------------------------------------------------------------} -560 -420 0 0 0.3 0.3 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=up}
C {ipin.sym} -600 120 0 0 {name=p4 lab=upb}
C {ipin.sym} -600 160 0 0 {name=p5 lab=dn}
C {ipin.sym} -600 200 0 0 {name=p6 lab=dnb}
C {ipin.sym} -600 240 0 0 {name=p7 lab=ib}
C {ipin.sym} -600 280 0 0 {name=p8 lab=t0}
C {ipin.sym} -600 320 0 0 {name=p9 lab=t1}
C {ipin.sym} -600 360 0 0 {name=p10 lab=t2}
C {ipin.sym} -600 400 0 0 {name=p11 lab=t3}
C {ipin.sym} -600 440 0 0 {name=p12 lab=en}
C {iopin.sym} -600 480 0 0 {name=p13 lab=vp}
C {opin.sym} -600 520 0 0 {name=p14 lab=vbn}
C {opin.sym} -600 560 0 0 {name=p15 lab=vbnc}
C {opin.sym} -600 600 0 0 {name=p16 lab=vbp}
C {opin.sym} -600 640 0 0 {name=p17 lab=vbpc}
T {---- bias: ib (50 uA in) -> pmos reference vbp -> sink reference vbn; cascode gates vbnc, vbpc; all four exported to pump_i} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 W=1.2 L=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ib diode: 10 units of W=1.2/L=2 (5 uA each, Vov 0.2 V); L=2 for matching} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 W=1.2 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {2 units: 10 uA into the pmos reference} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPB W=8 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {pmos reference diode: unit W=8/L=2 gives 5 uA at Vsg 1.21 V (Vov 0.2 V: the source mirrors fit in 0.28 V)} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPD W=8 L=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=pd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {100 uA into the sink diode: 1/gm on 2.3 pF of sink gates puts vbn's pole at 30 (ss) to 47 MHz (ff)} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MND W=1.2 L=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=nd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {sink reference diode, 20 units; drain at the sinks' Vds through MNDC} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPC W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vbnc}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {5 uA for the nmos cascode gate} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MNCD W=0.42 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=vbnc}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=vbnc}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {W/L 0.28: vbnc 0.96 V, sink mirrors at Vds 0.25 V (sink stack works from vp 0.35 V)} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MNC W=1.2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=vbpc}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vss}
T {5 uA for the pmos cascode gate} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MPCD W=1.6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 3220 30 0 0 {name=l35 lab=vbpc}
C {lab_pin.sym} 3220 0 0 0 {name=l36 lab=vdd}
T {W/L 0.8: vbpc 0.39 V, source mirrors at Vsd 0.28 V, source cascode saturated to vp 1.4 V} 3240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MPDC W=6 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l400 lab=pd}
C {lab_pin.sym} 3580 0 0 0 {name=l401 lab=vbpc}
C {lab_pin.sym} 3620 30 0 0 {name=l402 lab=vbn}
C {lab_pin.sym} 3620 0 0 0 {name=l403 lab=vdd}
T {cascode as the sources': MPD at their Vsd, so the diode carries 20 source units} 3640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MNDC W=2 L=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l404 lab=vbn}
C {lab_pin.sym} 3980 0 0 0 {name=l405 lab=vbnc}
C {lab_pin.sym} 4020 30 0 0 {name=l406 lab=nd}
C {lab_pin.sym} 4020 0 0 0 {name=l407 lab=vss}
T {cascode as the sinks': MND at their Vds, so the amplifier's pair rests balanced} 4040 -60 0 0 0.2 0.2 {}
T {---- enable: en = 0 pulls ib and vbn to vss and vbp to vdd (every branch off)} 0 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MEI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l37 lab=enb}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l40 lab=vss}
T {minimum inverter: static control} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MEIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=en}
C {lab_pin.sym} 420 430 0 0 {name=l43 lab=enb}
C {lab_pin.sym} 420 400 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=ME1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l45 lab=ib}
C {lab_pin.sym} 780 400 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 820 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l48 lab=vss}
T {takes ib when off} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=ME2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 1180 400 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 1220 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=ME3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l54 lab=en}
C {lab_pin.sym} 1620 430 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 1620 400 0 0 {name=l56 lab=vdd}
T {---- replica branch: 10 units (50 uA), switches held on; the same devices as pump_i} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPR W=8 L=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 20 830 0 0 {name=l59 lab=rp1}
C {lab_pin.sym} 20 800 0 0 {name=l60 lab=vdd}
T {10 units, 160 um2: as pump_i's source} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPRC W=6 L=0.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l61 lab=rp1}
C {lab_pin.sym} 380 800 0 0 {name=l62 lab=vbpc}
C {lab_pin.sym} 420 830 0 0 {name=l63 lab=rp2}
C {lab_pin.sym} 420 800 0 0 {name=l64 lab=vdd}
T {cascode W=6/L=0.5 a unit: Vdsat 0.14 V} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPRS W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l65 lab=rp2}
C {lab_pin.sym} 780 800 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 820 830 0 0 {name=l67 lab=vr}
C {lab_pin.sym} 820 800 0 0 {name=l68 lab=rp2}
T {on: copy of pump_i's up switch (W=4, well on its source)} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNRS W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l69 lab=vr}
C {lab_pin.sym} 1180 800 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1220 830 0 0 {name=l71 lab=rn2}
C {lab_pin.sym} 1220 800 0 0 {name=l72 lab=vss}
T {on: copy of pump_i's dn switch (W=2)} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MNRC W=2 L=0.5 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l73 lab=rn2}
C {lab_pin.sym} 1580 800 0 0 {name=l74 lab=vbnc}
C {lab_pin.sym} 1620 830 0 0 {name=l75 lab=rn1}
C {lab_pin.sym} 1620 800 0 0 {name=l76 lab=vss}
T {cascode W=2/L=0.5 a unit} 1640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MNR W=1.2 L=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l77 lab=rn1}
C {lab_pin.sym} 1980 800 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 2020 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l80 lab=vss}
T {10 units, 24 um2: as pump_i's sink; its mismatch sets pump_i's up/dn balance through vbn} 2040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 800 0 0 {name=CR model=cap_mim_m3_1 W=14.1 L=14.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l81 lab=vrz}
C {lab_pin.sym} 2400 830 0 0 {name=l82 lab=vss}
T {0.4 pF: dominant pole; twice the 5-unit replica's 0.2 pF, because its output resistance halved, so the pole and unity gain stay put} 2440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2800 800 0 0 {name=RZ L=4.75 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 770 0 0 {name=l408 lab=vr}
C {lab_pin.sym} 2800 830 0 0 {name=l409 lab=vrz}
C {lab_pin.sym} 2780 800 0 0 {name=l410 lab=vss}
T {15 kOhm (L=4.75): zero at 25 MHz with CR, the phase margin against vbn's pole} 2840 740 0 0 0.2 0.2 {}
T {---- matching amplifier: vr above vp (source above sink) -> more current into the vbn diode} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MA1 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l83 lab=a1}
C {lab_pin.sym} -20 1200 0 0 {name=l84 lab=vr}
C {lab_pin.sym} 20 1230 0 0 {name=l85 lab=at}
C {lab_pin.sym} 20 1200 0 0 {name=l86 lab=vss}
T {lvt pair, W=20: weak inversion, the lowest Vgs for the window's low end} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MA2 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l87 lab=vbn}
C {lab_pin.sym} 380 1200 0 0 {name=l88 lab=vp}
C {lab_pin.sym} 420 1230 0 0 {name=l89 lab=at}
C {lab_pin.sym} 420 1200 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MA3 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l92 lab=a1}
C {lab_pin.sym} 820 1230 0 0 {name=l93 lab=a1}
C {lab_pin.sym} 820 1200 0 0 {name=l94 lab=vdd}
T {lvt mirror load: keeps vbn's output device in saturation} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MA4 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l96 lab=a1}
C {lab_pin.sym} 1220 1230 0 0 {name=l97 lab=vbn}
C {lab_pin.sym} 1220 1200 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MAT W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l99 lab=at}
C {lab_pin.sym} 1580 1200 0 0 {name=l100 lab=tg}
C {lab_pin.sym} 1620 1230 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l102 lab=vss}
T {tail 20 uA at Vdsat 0.1-0.14 V: still 7 uA at vp 0.45 V, where it leaves saturation} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MTD W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l411 lab=tg}
C {lab_pin.sym} 1980 1200 0 0 {name=l412 lab=tg}
C {lab_pin.sym} 2020 1230 0 0 {name=l413 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l414 lab=vss}
T {tail diode W=24/L=2 at 20 uA: a fifth of the unit's current density} 2040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MPT W=8 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l415 lab=vdd}
C {lab_pin.sym} 2380 1200 0 0 {name=l416 lab=vbp}
C {lab_pin.sym} 2420 1230 0 0 {name=l417 lab=tg}
C {lab_pin.sym} 2420 1200 0 0 {name=l418 lab=vdd}
T {4 source units, 20 uA} 2440 1140 0 0 0.2 0.2 {}
T {---- dummy buffer: 5T unity-gain follower, vx = vp} 0 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=MB1 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l103 lab=b1}
C {lab_pin.sym} -20 1600 0 0 {name=l104 lab=vp}
C {lab_pin.sym} 20 1630 0 0 {name=l105 lab=bt}
C {lab_pin.sym} 20 1600 0 0 {name=l106 lab=vss}
T {W=20: offset sigma ~2 mV; vp stays near vcm in lock} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MB2 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l107 lab=vx}
C {lab_pin.sym} 380 1600 0 0 {name=l108 lab=vx}
C {lab_pin.sym} 420 1630 0 0 {name=l109 lab=bt}
C {lab_pin.sym} 420 1600 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=MB3 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=l112 lab=b1}
C {lab_pin.sym} 820 1630 0 0 {name=l113 lab=b1}
C {lab_pin.sym} 820 1600 0 0 {name=l114 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1600 0 0 {name=MB4 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1180 1600 0 0 {name=l116 lab=b1}
C {lab_pin.sym} 1220 1630 0 0 {name=l117 lab=vx}
C {lab_pin.sym} 1220 1600 0 0 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MBT W=1.2 L=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l119 lab=bt}
C {lab_pin.sym} 1580 1600 0 0 {name=l120 lab=ib}
C {lab_pin.sym} 1620 1630 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1620 1600 0 0 {name=l122 lab=vss}
T {tail 60 uA: restores vx within about 5 ns after a 1 ns pulse} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1600 0 0 {name=CXP model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l419 lab=vx}
C {lab_pin.sym} 2000 1630 0 0 {name=l420 lab=vss}
T {3.6 pF on vx: in a long up or dn pulse vx takes the whole 300 uA; held here it moves about 0.1 V instead of 0.8 V, and the switch nodes no longer take charge from vp when the other switch closes} 2040 1540 0 0 0.2 0.2 {}
T {---- main source and sink, fixed part: 30 units (150 uA); steering switches} 0 1880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP0 W=8 L=2 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l124 lab=vbp}
C {lab_pin.sym} 20 2030 0 0 {name=l125 lab=s0}
C {lab_pin.sym} 20 2000 0 0 {name=l126 lab=vdd}
T {30 source units} 40 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MPC0 W=6 L=0.5 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l127 lab=s0}
C {lab_pin.sym} 380 2000 0 0 {name=l128 lab=vbpc}
C {lab_pin.sym} 420 2030 0 0 {name=l129 lab=sp}
C {lab_pin.sym} 420 2000 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MNS0 W=1.2 L=2 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l131 lab=n0}
C {lab_pin.sym} 780 2000 0 0 {name=l132 lab=vbn}
C {lab_pin.sym} 820 2030 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 820 2000 0 0 {name=l134 lab=vss}
T {30 sink units} 840 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MNC0 W=2 L=0.5 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l135 lab=sn}
C {lab_pin.sym} 1180 2000 0 0 {name=l136 lab=vbnc}
C {lab_pin.sym} 1220 2030 0 0 {name=l137 lab=n0}
C {lab_pin.sym} 1220 2000 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2000 0 0 {name=MSU W=24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l139 lab=sp}
C {lab_pin.sym} 1580 2000 0 0 {name=l140 lab=upb}
C {lab_pin.sym} 1620 2030 0 0 {name=l141 lab=vp}
C {lab_pin.sym} 1620 2000 0 0 {name=l142 lab=sp}
T {W=24, well on sp (no body effect): 0.1 V drop at 600 uA, source cascode saturated to vp 1.35 V} 1640 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=MSUD W=24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l143 lab=sp}
C {lab_pin.sym} 1980 2000 0 0 {name=l144 lab=up}
C {lab_pin.sym} 2020 2030 0 0 {name=l145 lab=vx}
C {lab_pin.sym} 2020 2000 0 0 {name=l146 lab=sp}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2000 0 0 {name=MSD W=24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 0 {name=l147 lab=vp}
C {lab_pin.sym} 2380 2000 0 0 {name=l148 lab=dn}
C {lab_pin.sym} 2420 2030 0 0 {name=l149 lab=sn}
C {lab_pin.sym} 2420 2000 0 0 {name=l150 lab=vss}
T {W=24: the gate load of dn/dnb is within 3 % of that of up/upb (4.5 and 4.65 um2 of gate, with pump_i's transmission gates), so the PFD sees almost no load skew} 2440 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2000 0 0 {name=MSDD W=24 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 0 {name=l151 lab=vx}
C {lab_pin.sym} 2780 2000 0 0 {name=l152 lab=dnb}
C {lab_pin.sym} 2820 2030 0 0 {name=l153 lab=sn}
C {lab_pin.sym} 2820 2000 0 0 {name=l154 lab=vss}
T {---- trim segments: bit k adds 6*2^k units (30 uA * 2^k) to source and sink; t_k = 0 parks the cascode gates at the rails} 0 2280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MTI0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l157 lab=t0b}
C {lab_pin.sym} -20 2400 0 0 {name=l158 lab=t0}
C {lab_pin.sym} 20 2430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l160 lab=vss}
T {static inverter} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MTIP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 380 2400 0 0 {name=l162 lab=t0}
C {lab_pin.sym} 420 2430 0 0 {name=l163 lab=t0b}
C {lab_pin.sym} 420 2400 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MGN10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l165 lab=gn0}
C {lab_pin.sym} 780 2400 0 0 {name=l166 lab=t0}
C {lab_pin.sym} 820 2430 0 0 {name=l167 lab=vbnc}
C {lab_pin.sym} 820 2400 0 0 {name=l168 lab=vss}
T {passes vbnc (no DC current)} 840 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=MGN20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l169 lab=gn0}
C {lab_pin.sym} 1180 2400 0 0 {name=l170 lab=t0b}
C {lab_pin.sym} 1220 2430 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MGP10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l173 lab=gp0}
C {lab_pin.sym} 1580 2400 0 0 {name=l174 lab=t0}
C {lab_pin.sym} 1620 2430 0 0 {name=l175 lab=vbpc}
C {lab_pin.sym} 1620 2400 0 0 {name=l176 lab=vss}
T {nfet passes vbpc (0.34 V), a pfet would not} 1640 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MGP20 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1980 2400 0 0 {name=l178 lab=t0}
C {lab_pin.sym} 2020 2430 0 0 {name=l179 lab=gp0}
C {lab_pin.sym} 2020 2400 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2400 0 0 {name=MP1 W=8 L=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 2380 2400 0 0 {name=l182 lab=vbp}
C {lab_pin.sym} 2420 2430 0 0 {name=l183 lab=ps0}
C {lab_pin.sym} 2420 2400 0 0 {name=l184 lab=vdd}
T {6 units} 2440 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2400 0 0 {name=MPC1 W=6 L=0.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 0 {name=l185 lab=ps0}
C {lab_pin.sym} 2780 2400 0 0 {name=l186 lab=gp0}
C {lab_pin.sym} 2820 2430 0 0 {name=l187 lab=sp}
C {lab_pin.sym} 2820 2400 0 0 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2400 0 0 {name=MNS1 W=1.2 L=2 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2370 0 0 {name=l189 lab=nn0}
C {lab_pin.sym} 3180 2400 0 0 {name=l190 lab=vbn}
C {lab_pin.sym} 3220 2430 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 3220 2400 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2400 0 0 {name=MNC1 W=2 L=0.5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2370 0 0 {name=l193 lab=sn}
C {lab_pin.sym} 3580 2400 0 0 {name=l194 lab=gn0}
C {lab_pin.sym} 3620 2430 0 0 {name=l195 lab=nn0}
C {lab_pin.sym} 3620 2400 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MTI1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l197 lab=t1b}
C {lab_pin.sym} -20 2800 0 0 {name=l198 lab=t1}
C {lab_pin.sym} 20 2830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2800 0 0 {name=MTIP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 380 2800 0 0 {name=l202 lab=t1}
C {lab_pin.sym} 420 2830 0 0 {name=l203 lab=t1b}
C {lab_pin.sym} 420 2800 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2800 0 0 {name=MGN11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=l205 lab=gn1}
C {lab_pin.sym} 780 2800 0 0 {name=l206 lab=t1}
C {lab_pin.sym} 820 2830 0 0 {name=l207 lab=vbnc}
C {lab_pin.sym} 820 2800 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MGN21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l209 lab=gn1}
C {lab_pin.sym} 1180 2800 0 0 {name=l210 lab=t1b}
C {lab_pin.sym} 1220 2830 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1220 2800 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2800 0 0 {name=MGP11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 0 {name=l213 lab=gp1}
C {lab_pin.sym} 1580 2800 0 0 {name=l214 lab=t1}
C {lab_pin.sym} 1620 2830 0 0 {name=l215 lab=vbpc}
C {lab_pin.sym} 1620 2800 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2800 0 0 {name=MGP21 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1980 2800 0 0 {name=l218 lab=t1}
C {lab_pin.sym} 2020 2830 0 0 {name=l219 lab=gp1}
C {lab_pin.sym} 2020 2800 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2800 0 0 {name=MP2 W=8 L=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2770 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 2380 2800 0 0 {name=l222 lab=vbp}
C {lab_pin.sym} 2420 2830 0 0 {name=l223 lab=ps1}
C {lab_pin.sym} 2420 2800 0 0 {name=l224 lab=vdd}
T {12 units} 2440 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2800 0 0 {name=MPC2 W=6 L=0.5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2770 0 0 {name=l225 lab=ps1}
C {lab_pin.sym} 2780 2800 0 0 {name=l226 lab=gp1}
C {lab_pin.sym} 2820 2830 0 0 {name=l227 lab=sp}
C {lab_pin.sym} 2820 2800 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2800 0 0 {name=MNS2 W=1.2 L=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2770 0 0 {name=l229 lab=nn1}
C {lab_pin.sym} 3180 2800 0 0 {name=l230 lab=vbn}
C {lab_pin.sym} 3220 2830 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 3220 2800 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2800 0 0 {name=MNC2 W=2 L=0.5 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 2770 0 0 {name=l233 lab=sn}
C {lab_pin.sym} 3580 2800 0 0 {name=l234 lab=gn1}
C {lab_pin.sym} 3620 2830 0 0 {name=l235 lab=nn1}
C {lab_pin.sym} 3620 2800 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MTI2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l237 lab=t2b}
C {lab_pin.sym} -20 3200 0 0 {name=l238 lab=t2}
C {lab_pin.sym} 20 3230 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3200 0 0 {name=MTIP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 380 3200 0 0 {name=l242 lab=t2}
C {lab_pin.sym} 420 3230 0 0 {name=l243 lab=t2b}
C {lab_pin.sym} 420 3200 0 0 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 3200 0 0 {name=MGN12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=l245 lab=gn2}
C {lab_pin.sym} 780 3200 0 0 {name=l246 lab=t2}
C {lab_pin.sym} 820 3230 0 0 {name=l247 lab=vbnc}
C {lab_pin.sym} 820 3200 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3200 0 0 {name=MGN22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l249 lab=gn2}
C {lab_pin.sym} 1180 3200 0 0 {name=l250 lab=t2b}
C {lab_pin.sym} 1220 3230 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 1220 3200 0 0 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3200 0 0 {name=MGP12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 0 {name=l253 lab=gp2}
C {lab_pin.sym} 1580 3200 0 0 {name=l254 lab=t2}
C {lab_pin.sym} 1620 3230 0 0 {name=l255 lab=vbpc}
C {lab_pin.sym} 1620 3200 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3200 0 0 {name=MGP22 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1980 3200 0 0 {name=l258 lab=t2}
C {lab_pin.sym} 2020 3230 0 0 {name=l259 lab=gp2}
C {lab_pin.sym} 2020 3200 0 0 {name=l260 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3200 0 0 {name=MP3 W=8 L=2 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3170 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 2380 3200 0 0 {name=l262 lab=vbp}
C {lab_pin.sym} 2420 3230 0 0 {name=l263 lab=ps2}
C {lab_pin.sym} 2420 3200 0 0 {name=l264 lab=vdd}
T {24 units} 2440 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3200 0 0 {name=MPC3 W=6 L=0.5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 3170 0 0 {name=l265 lab=ps2}
C {lab_pin.sym} 2780 3200 0 0 {name=l266 lab=gp2}
C {lab_pin.sym} 2820 3230 0 0 {name=l267 lab=sp}
C {lab_pin.sym} 2820 3200 0 0 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 3200 0 0 {name=MNS3 W=1.2 L=2 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 3170 0 0 {name=l269 lab=nn2}
C {lab_pin.sym} 3180 3200 0 0 {name=l270 lab=vbn}
C {lab_pin.sym} 3220 3230 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 3220 3200 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3200 0 0 {name=MNC3 W=2 L=0.5 nf=1 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 3170 0 0 {name=l273 lab=sn}
C {lab_pin.sym} 3580 3200 0 0 {name=l274 lab=gn2}
C {lab_pin.sym} 3620 3230 0 0 {name=l275 lab=nn2}
C {lab_pin.sym} 3620 3200 0 0 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MTI3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l277 lab=t3b}
C {lab_pin.sym} -20 3600 0 0 {name=l278 lab=t3}
C {lab_pin.sym} 20 3630 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3600 0 0 {name=MTIP3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l281 lab=vdd}
C {lab_pin.sym} 380 3600 0 0 {name=l282 lab=t3}
C {lab_pin.sym} 420 3630 0 0 {name=l283 lab=t3b}
C {lab_pin.sym} 420 3600 0 0 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 3600 0 0 {name=MGN13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3570 0 0 {name=l285 lab=gn3}
C {lab_pin.sym} 780 3600 0 0 {name=l286 lab=t3}
C {lab_pin.sym} 820 3630 0 0 {name=l287 lab=vbnc}
C {lab_pin.sym} 820 3600 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3600 0 0 {name=MGN23 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 0 {name=l289 lab=gn3}
C {lab_pin.sym} 1180 3600 0 0 {name=l290 lab=t3b}
C {lab_pin.sym} 1220 3630 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 1220 3600 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3600 0 0 {name=MGP13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3570 0 0 {name=l293 lab=gp3}
C {lab_pin.sym} 1580 3600 0 0 {name=l294 lab=t3}
C {lab_pin.sym} 1620 3630 0 0 {name=l295 lab=vbpc}
C {lab_pin.sym} 1620 3600 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3600 0 0 {name=MGP23 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1980 3600 0 0 {name=l298 lab=t3}
C {lab_pin.sym} 2020 3630 0 0 {name=l299 lab=gp3}
C {lab_pin.sym} 2020 3600 0 0 {name=l300 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3600 0 0 {name=MP4 W=8 L=2 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 3570 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 2380 3600 0 0 {name=l302 lab=vbp}
C {lab_pin.sym} 2420 3630 0 0 {name=l303 lab=ps3}
C {lab_pin.sym} 2420 3600 0 0 {name=l304 lab=vdd}
T {48 units} 2440 3540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3600 0 0 {name=MPC4 W=6 L=0.5 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 3570 0 0 {name=l305 lab=ps3}
C {lab_pin.sym} 2780 3600 0 0 {name=l306 lab=gp3}
C {lab_pin.sym} 2820 3630 0 0 {name=l307 lab=sp}
C {lab_pin.sym} 2820 3600 0 0 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 3600 0 0 {name=MNS4 W=1.2 L=2 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 3570 0 0 {name=l309 lab=nn3}
C {lab_pin.sym} 3180 3600 0 0 {name=l310 lab=vbn}
C {lab_pin.sym} 3220 3630 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 3220 3600 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3600 0 0 {name=MNC4 W=2 L=0.5 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 3570 0 0 {name=l313 lab=sn}
C {lab_pin.sym} 3580 3600 0 0 {name=l314 lab=gn3}
C {lab_pin.sym} 3620 3630 0 0 {name=l315 lab=nn3}
C {lab_pin.sym} 3620 3600 0 0 {name=l316 lab=vss}
T {---- replica's complementary switch halves, held on (as pump_i's transmission gates)} 0 4000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4100 0 0 {name=MPRSN W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4070 0 0 {name=lt1_0 lab=vr}
C {lab_pin.sym} -20 4100 0 0 {name=lt1_1 lab=vdd}
C {lab_pin.sym} 20 4130 0 0 {name=lt1_2 lab=rp2}
C {lab_pin.sym} 20 4100 0 0 {name=lt1_3 lab=vss}
T {as pump_i's MSUN} 40 4040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 4100 0 0 {name=MNRSP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 4070 0 0 {name=lt2_0 lab=rn2}
C {lab_pin.sym} 380 4100 0 0 {name=lt2_1 lab=vss}
C {lab_pin.sym} 420 4130 0 0 {name=lt2_2 lab=vr}
C {lab_pin.sym} 420 4100 0 0 {name=lt2_3 lab=vr}
T {as pump_i's MSDP} 440 4040 0 0 0.2 0.2 {}
