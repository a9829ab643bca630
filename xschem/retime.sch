v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------
retime.sch   Divided-edge retiming flop and lock window
------------------------------------------------------------------------} -480 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=d}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=clkp}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=clkn}
C {ipin.sym} -400 -50 0 0 {name=p6 lab=ref}
C {opin.sym} -300 -140 0 0 {name=p7 lab=div}
C {opin.sym} -300 -110 0 0 {name=p8 lab=divb}
C {opin.sym} -300 -80 0 0 {name=p9 lab=div_out}
C {opin.sym} -300 -50 0 0 {name=p10 lab=lkw}
T {--- clock converter, clkp side: ck = cp_o2 follows clkp ---} -20 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=lCCPa lab=cp_in}
C {lab_pin.sym} 0 30 0 0 {name=lCCPb lab=clkp}
T {10x10 um (about 200 fF): 20x the inverter's gate, so 95% of the 0.3 V swing reaches it; bottom plate on clkp} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 140 0 0 {name=RCP L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 110 0 0 {name=lRCPp lab=cp_o1}
C {lab_pin.sym} 0 170 0 0 {name=lRCPm lab=cp_in}
C {lab_pin.sym} -20 140 0 0 {name=lRCPb lab=vss}
T {L=100 (about 93 kohm of body at 325 ohm/sq): self-bias at the trip point; a Miller-reduced input resistance of
about 15 kohm (estimate, gain ~5) with 200 fF puts the high-pass corner near 50 MHz, well below 480 MHz} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MI1PN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=lMI1PNd lab=cp_o1}
C {lab_pin.sym} -20 280 0 0 {name=lMI1PNg lab=cp_in}
C {lab_pin.sym} 20 310 0 0 {name=lMI1PNs lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=lMI1PNb lab=vss}
T {W=0.42/0.84: small self-biased inverter (its standing current sets most of the retime's 113 uW at tt); squares 0.3 V at 480-600 MHz in retime_tb} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MI1PP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=lMI1PPs lab=vdd}
C {lab_pin.sym} -20 420 0 0 {name=lMI1PPg lab=cp_in}
C {lab_pin.sym} 20 450 0 0 {name=lMI1PPd lab=cp_o1}
C {lab_pin.sym} 20 420 0 0 {name=lMI1PPb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MI2PN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=lMI2PNd lab=cp_o2}
C {lab_pin.sym} -20 560 0 0 {name=lMI2PNg lab=cp_o1}
C {lab_pin.sym} 20 590 0 0 {name=lMI2PNs lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=lMI2PNb lab=vss}
T {W=0.84/1.68: squares the edge and drives ck (about 6 um of latch gates)} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MI2PP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=lMI2PPs lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=lMI2PPg lab=cp_o1}
C {lab_pin.sym} 20 730 0 0 {name=lMI2PPd lab=cp_o2}
C {lab_pin.sym} 20 700 0 0 {name=lMI2PPb lab=vdd}
T {--- clock converter, clkn side (copy): ckb = cn_o2 ---} 480 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CCN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=lCCNa lab=cn_in}
C {lab_pin.sym} 500 30 0 0 {name=lCCNb lab=clkn}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 140 0 0 {name=RCN L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 110 0 0 {name=lRCNp lab=cn_o1}
C {lab_pin.sym} 500 170 0 0 {name=lRCNm lab=cn_in}
C {lab_pin.sym} 480 140 0 0 {name=lRCNb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 280 0 0 {name=MI1NN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 250 0 0 {name=lMI1NNd lab=cn_o1}
C {lab_pin.sym} 480 280 0 0 {name=lMI1NNg lab=cn_in}
C {lab_pin.sym} 520 310 0 0 {name=lMI1NNs lab=vss}
C {lab_pin.sym} 520 280 0 0 {name=lMI1NNb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=MI1NP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=lMI1NPs lab=vdd}
C {lab_pin.sym} 480 420 0 0 {name=lMI1NPg lab=cn_in}
C {lab_pin.sym} 520 450 0 0 {name=lMI1NPd lab=cn_o1}
C {lab_pin.sym} 520 420 0 0 {name=lMI1NPb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 560 0 0 {name=MI2NN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=lMI2NNd lab=cn_o2}
C {lab_pin.sym} 480 560 0 0 {name=lMI2NNg lab=cn_o1}
C {lab_pin.sym} 520 590 0 0 {name=lMI2NNs lab=vss}
C {lab_pin.sym} 520 560 0 0 {name=lMI2NNb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 700 0 0 {name=MI2NP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=lMI2NPs lab=vdd}
C {lab_pin.sym} 480 700 0 0 {name=lMI2NPg lab=cn_o1}
C {lab_pin.sym} 520 730 0 0 {name=lMI2NPd lab=cn_o2}
C {lab_pin.sym} 520 700 0 0 {name=lMI2NPb lab=vdd}
T {--- master latch m/mb: transparent while ckb (cn_o2) is high, holds while ck is high ---} 980 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MDBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=lMDBNd lab=db}
C {lab_pin.sym} 980 0 0 0 {name=lMDBNg lab=d}
C {lab_pin.sym} 1020 30 0 0 {name=lMDBNs lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=lMDBNb lab=vss}
T {W=0.42/0.84: d's complement; d is a few ns wide and set up a full clock period ahead} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 140 0 0 {name=MDBP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 110 0 0 {name=lMDBPs lab=vdd}
C {lab_pin.sym} 980 140 0 0 {name=lMDBPg lab=d}
C {lab_pin.sym} 1020 170 0 0 {name=lMDBPd lab=db}
C {lab_pin.sym} 1020 140 0 0 {name=lMDBPb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 280 0 0 {name=MLMPQ W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 250 0 0 {name=lMLMPQs lab=vdd}
C {lab_pin.sym} 980 280 0 0 {name=lMLMPQg lab=mb}
C {lab_pin.sym} 1020 310 0 0 {name=lMLMPQd lab=m}
C {lab_pin.sym} 1020 280 0 0 {name=lMLMPQb lab=vdd}
T {W=0.42: weak cross-coupled load; the master has a whole clock half-period to settle} 1060 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=MLMPQB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 390 0 0 {name=lMLMPQBs lab=vdd}
C {lab_pin.sym} 980 420 0 0 {name=lMLMPQBg lab=m}
C {lab_pin.sym} 1020 450 0 0 {name=lMLMPQBd lab=mb}
C {lab_pin.sym} 1020 420 0 0 {name=lMLMPQBb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=MLMN1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=lMLMN1d lab=mb}
C {lab_pin.sym} 980 560 0 0 {name=lMLMN1g lab=cn_o2}
C {lab_pin.sym} 1020 590 0 0 {name=lMLMN1s lab=lm_a}
C {lab_pin.sym} 1020 560 0 0 {name=lMLMN1b lab=vss}
T {W=0.84 (stacks of two, MLMN1-4): 2:1 over the 0.42 um load when writing d} 1060 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MLMN2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=lMLMN2d lab=lm_a}
C {lab_pin.sym} 980 700 0 0 {name=lMLMN2g lab=d}
C {lab_pin.sym} 1020 730 0 0 {name=lMLMN2s lab=vss}
C {lab_pin.sym} 1020 700 0 0 {name=lMLMN2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=MLMN3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 810 0 0 {name=lMLMN3d lab=m}
C {lab_pin.sym} 980 840 0 0 {name=lMLMN3g lab=cn_o2}
C {lab_pin.sym} 1020 870 0 0 {name=lMLMN3s lab=lm_b}
C {lab_pin.sym} 1020 840 0 0 {name=lMLMN3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 980 0 0 {name=MLMN4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 950 0 0 {name=lMLMN4d lab=lm_b}
C {lab_pin.sym} 980 980 0 0 {name=lMLMN4g lab=db}
C {lab_pin.sym} 1020 1010 0 0 {name=lMLMN4s lab=vss}
C {lab_pin.sym} 1020 980 0 0 {name=lMLMN4b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1120 0 0 {name=MLMN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1090 0 0 {name=lMLMN5d lab=mb}
C {lab_pin.sym} 980 1120 0 0 {name=lMLMN5g lab=cp_o2}
C {lab_pin.sym} 1020 1150 0 0 {name=lMLMN5s lab=lm_c}
C {lab_pin.sym} 1020 1120 0 0 {name=lMLMN5b lab=vss}
T {W=0.42 (hold stacks, MLMN5-8): static hold while ck is high, no dynamic node at 125 C} 1060 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1260 0 0 {name=MLMN6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=lMLMN6d lab=lm_c}
C {lab_pin.sym} 980 1260 0 0 {name=lMLMN6g lab=m}
C {lab_pin.sym} 1020 1290 0 0 {name=lMLMN6s lab=vss}
C {lab_pin.sym} 1020 1260 0 0 {name=lMLMN6b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MLMN7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=lMLMN7d lab=m}
C {lab_pin.sym} 980 1400 0 0 {name=lMLMN7g lab=cp_o2}
C {lab_pin.sym} 1020 1430 0 0 {name=lMLMN7s lab=lm_e}
C {lab_pin.sym} 1020 1400 0 0 {name=lMLMN7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1540 0 0 {name=MLMN8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1510 0 0 {name=lMLMN8d lab=lm_e}
C {lab_pin.sym} 980 1540 0 0 {name=lMLMN8g lab=mb}
C {lab_pin.sym} 1020 1570 0 0 {name=lMLMN8s lab=vss}
C {lab_pin.sym} 1020 1540 0 0 {name=lMLMN8b lab=vss}
T {--- slave latch s/sb: transparent while ck (cp_o2) is high; its edge is the divided edge ---} 1480 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MLSPQ W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=lMLSPQs lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=lMLSPQg lab=sb}
C {lab_pin.sym} 1520 30 0 0 {name=lMLSPQd lab=s}
C {lab_pin.sym} 1520 0 0 0 {name=lMLSPQb lab=vdd}
T {W=0.84: faster rise of s into the output gate} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 140 0 0 {name=MLSPQB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 110 0 0 {name=lMLSPQBs lab=vdd}
C {lab_pin.sym} 1480 140 0 0 {name=lMLSPQBg lab=s}
C {lab_pin.sym} 1520 170 0 0 {name=lMLSPQBd lab=sb}
C {lab_pin.sym} 1520 140 0 0 {name=lMLSPQBb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 280 0 0 {name=MLSN1 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 250 0 0 {name=lMLSN1d lab=sb}
C {lab_pin.sym} 1480 280 0 0 {name=lMLSN1g lab=cp_o2}
C {lab_pin.sym} 1520 310 0 0 {name=lMLSN1s lab=ls_a}
C {lab_pin.sym} 1520 280 0 0 {name=lMLSN1b lab=vss}
T {W=1.26 (stacks of two, MLSN1-4): 1.5:1 over the 0.84 um load; clock on top, next to the output} 1560 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=MLSN2 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 390 0 0 {name=lMLSN2d lab=ls_a}
C {lab_pin.sym} 1480 420 0 0 {name=lMLSN2g lab=m}
C {lab_pin.sym} 1520 450 0 0 {name=lMLSN2s lab=vss}
C {lab_pin.sym} 1520 420 0 0 {name=lMLSN2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 560 0 0 {name=MLSN3 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 530 0 0 {name=lMLSN3d lab=s}
C {lab_pin.sym} 1480 560 0 0 {name=lMLSN3g lab=cp_o2}
C {lab_pin.sym} 1520 590 0 0 {name=lMLSN3s lab=ls_b}
C {lab_pin.sym} 1520 560 0 0 {name=lMLSN3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MLSN4 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=lMLSN4d lab=ls_b}
C {lab_pin.sym} 1480 700 0 0 {name=lMLSN4g lab=mb}
C {lab_pin.sym} 1520 730 0 0 {name=lMLSN4s lab=vss}
C {lab_pin.sym} 1520 700 0 0 {name=lMLSN4b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 840 0 0 {name=MLSN5 W=0.63 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 810 0 0 {name=lMLSN5d lab=sb}
C {lab_pin.sym} 1480 840 0 0 {name=lMLSN5g lab=cn_o2}
C {lab_pin.sym} 1520 870 0 0 {name=lMLSN5s lab=ls_c}
C {lab_pin.sym} 1520 840 0 0 {name=lMLSN5b lab=vss}
T {W=0.63 (hold stacks, MLSN5-8): static hold while ckb is high} 1560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 980 0 0 {name=MLSN6 W=0.63 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 950 0 0 {name=lMLSN6d lab=ls_c}
C {lab_pin.sym} 1480 980 0 0 {name=lMLSN6g lab=s}
C {lab_pin.sym} 1520 1010 0 0 {name=lMLSN6s lab=vss}
C {lab_pin.sym} 1520 980 0 0 {name=lMLSN6b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1120 0 0 {name=MLSN7 W=0.63 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1090 0 0 {name=lMLSN7d lab=s}
C {lab_pin.sym} 1480 1120 0 0 {name=lMLSN7g lab=cn_o2}
C {lab_pin.sym} 1520 1150 0 0 {name=lMLSN7s lab=ls_e}
C {lab_pin.sym} 1520 1120 0 0 {name=lMLSN7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1260 0 0 {name=MLSN8 W=0.63 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 0 {name=lMLSN8d lab=ls_e}
C {lab_pin.sym} 1480 1260 0 0 {name=lMLSN8g lab=sb}
C {lab_pin.sym} 1520 1290 0 0 {name=lMLSN8s lab=vss}
C {lab_pin.sym} 1520 1260 0 0 {name=lMLSN8b lab=vss}
T {--- output gate: the pfd's input gate (xr, xd) in a larger copy: s -> div/divb from one DCVSL pair ---} 1980 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MXIN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=lMXINd lab=x_ab}
C {lab_pin.sym} 1980 0 0 0 {name=lMXINg lab=s}
C {lab_pin.sym} 2020 30 0 0 {name=lMXINs lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=lMXINb lab=vss}
T {W=0.42/0.84: as in the pfd's input gate} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 140 0 0 {name=MXIP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 110 0 0 {name=lMXIPs lab=vdd}
C {lab_pin.sym} 1980 140 0 0 {name=lMXIPg lab=s}
C {lab_pin.sym} 2020 170 0 0 {name=lMXIPd lab=x_ab}
C {lab_pin.sym} 2020 140 0 0 {name=lMXIPb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 280 0 0 {name=MXPZ W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 0 {name=lMXPZs lab=vdd}
C {lab_pin.sym} 1980 280 0 0 {name=lMXPZg lab=divb}
C {lab_pin.sym} 2020 310 0 0 {name=lMXPZd lab=div}
C {lab_pin.sym} 2020 280 0 0 {name=lMXPZb lab=vdd}
T {W=1.68/3.0 (twice the pfd's): div's edge then reaches dn within 3.1 ps (tt), 6.3 ps (ss), 2.2 ps (ff) of ref's kit-inverter edge reaching up (retime_tb)} 2060 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 420 0 0 {name=MXPZB W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 390 0 0 {name=lMXPZBs lab=vdd}
C {lab_pin.sym} 1980 420 0 0 {name=lMXPZBg lab=div}
C {lab_pin.sym} 2020 450 0 0 {name=lMXPZBd lab=divb}
C {lab_pin.sym} 2020 420 0 0 {name=lMXPZBb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 560 0 0 {name=MXNZB W=3.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=lMXNZBd lab=divb}
C {lab_pin.sym} 1980 560 0 0 {name=lMXNZBg lab=s}
C {lab_pin.sym} 2020 590 0 0 {name=lMXNZBs lab=vss}
C {lab_pin.sym} 2020 560 0 0 {name=lMXNZBb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MXNZ W=3.0 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 0 {name=lMXNZd lab=div}
C {lab_pin.sym} 1980 700 0 0 {name=lMXNZg lab=x_ab}
C {lab_pin.sym} 2020 730 0 0 {name=lMXNZs lab=vss}
C {lab_pin.sym} 2020 700 0 0 {name=lMXNZb lab=vss}
T {--- div_out: sb through three inverters (= s), a CMOS copy for the logic ---} 1980 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 860 0 0 {name=MSDUM W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 830 0 0 {name=lMSDUMd lab=vss}
C {lab_pin.sym} 1980 860 0 0 {name=lMSDUMg lab=sb}
C {lab_pin.sym} 2020 890 0 0 {name=lMSDUMs lab=vss}
C {lab_pin.sym} 2020 860 0 0 {name=lMSDUMb lab=vss}
T {W=1.5: gate load on sb so s and sb see about the same capacitance} 2060 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MO1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=lMO1Nd lab=o1}
C {lab_pin.sym} 1980 1000 0 0 {name=lMO1Ng lab=sb}
C {lab_pin.sym} 2020 1030 0 0 {name=lMO1Ns lab=vss}
C {lab_pin.sym} 2020 1000 0 0 {name=lMO1Nb lab=vss}
T {W=0.42/0.84 twice, then 0.84/1.68 into 10 fF (logic input plus wire)} 2060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1140 0 0 {name=MO1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1110 0 0 {name=lMO1Ps lab=vdd}
C {lab_pin.sym} 1980 1140 0 0 {name=lMO1Pg lab=sb}
C {lab_pin.sym} 2020 1170 0 0 {name=lMO1Pd lab=o1}
C {lab_pin.sym} 2020 1140 0 0 {name=lMO1Pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1280 0 0 {name=MO2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 0 {name=lMO2Nd lab=o2}
C {lab_pin.sym} 1980 1280 0 0 {name=lMO2Ng lab=o1}
C {lab_pin.sym} 2020 1310 0 0 {name=lMO2Ns lab=vss}
C {lab_pin.sym} 2020 1280 0 0 {name=lMO2Nb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1420 0 0 {name=MO2P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1390 0 0 {name=lMO2Ps lab=vdd}
C {lab_pin.sym} 1980 1420 0 0 {name=lMO2Pg lab=o1}
C {lab_pin.sym} 2020 1450 0 0 {name=lMO2Pd lab=o2}
C {lab_pin.sym} 2020 1420 0 0 {name=lMO2Pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1560 0 0 {name=MO3N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=lMO3Nd lab=div_out}
C {lab_pin.sym} 1980 1560 0 0 {name=lMO3Ng lab=o2}
C {lab_pin.sym} 2020 1590 0 0 {name=lMO3Ns lab=vss}
C {lab_pin.sym} 2020 1560 0 0 {name=lMO3Nb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1700 0 0 {name=MO3P W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1670 0 0 {name=lMO3Ps lab=vdd}
C {lab_pin.sym} 1980 1700 0 0 {name=lMO3Pg lab=o2}
C {lab_pin.sym} 2020 1730 0 0 {name=lMO3Pd lab=div_out}
C {lab_pin.sym} 2020 1700 0 0 {name=lMO3Pb lab=vdd}
T {--- lkw: ref delayed by two long-channel inverters and two short ones, TSPC flop on lck samples win ---} 2480 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MDL0N W=0.42 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=lMDL0Nd lab=dl0}
C {lab_pin.sym} 2480 0 0 0 {name=lMDL0Ng lab=ref}
C {lab_pin.sym} 2520 30 0 0 {name=lMDL0Ns lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=lMDL0Nb lab=vss}
T {L=1.4 (MDL0), 0.35 (MDL1): ref to lck about 0.45 ns at tt, so lck lands mid-window when div and ref align} 2560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 140 0 0 {name=MDL0P W=0.84 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 110 0 0 {name=lMDL0Ps lab=vdd}
C {lab_pin.sym} 2480 140 0 0 {name=lMDL0Pg lab=ref}
C {lab_pin.sym} 2520 170 0 0 {name=lMDL0Pd lab=dl0}
C {lab_pin.sym} 2520 140 0 0 {name=lMDL0Pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 280 0 0 {name=MDL1N W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 250 0 0 {name=lMDL1Nd lab=dl1}
C {lab_pin.sym} 2480 280 0 0 {name=lMDL1Ng lab=dl0}
C {lab_pin.sym} 2520 310 0 0 {name=lMDL1Ns lab=vss}
C {lab_pin.sym} 2520 280 0 0 {name=lMDL1Nb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 420 0 0 {name=MDL1P W=0.84 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 390 0 0 {name=lMDL1Ps lab=vdd}
C {lab_pin.sym} 2480 420 0 0 {name=lMDL1Pg lab=dl0}
C {lab_pin.sym} 2520 450 0 0 {name=lMDL1Pd lab=dl1}
C {lab_pin.sym} 2520 420 0 0 {name=lMDL1Pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 560 0 0 {name=MDLXN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 530 0 0 {name=lMDLXNd lab=lck0}
C {lab_pin.sym} 2480 560 0 0 {name=lMDLXNg lab=dl1}
C {lab_pin.sym} 2520 590 0 0 {name=lMDLXNs lab=vss}
C {lab_pin.sym} 2520 560 0 0 {name=lMDLXNb lab=vss}
T {W=0.42/0.84 then 0.84/1.68: sharpen the slow edge into a clean clock for the TSPC flop} 2560 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 700 0 0 {name=MDLXP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 670 0 0 {name=lMDLXPs lab=vdd}
C {lab_pin.sym} 2480 700 0 0 {name=lMDLXPg lab=dl1}
C {lab_pin.sym} 2520 730 0 0 {name=lMDLXPd lab=lck0}
C {lab_pin.sym} 2520 700 0 0 {name=lMDLXPb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 840 0 0 {name=MDLYN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 810 0 0 {name=lMDLYNd lab=lck}
C {lab_pin.sym} 2480 840 0 0 {name=lMDLYNg lab=lck0}
C {lab_pin.sym} 2520 870 0 0 {name=lMDLYNs lab=vss}
C {lab_pin.sym} 2520 840 0 0 {name=lMDLYNb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 980 0 0 {name=MDLYP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 950 0 0 {name=lMDLYPs lab=vdd}
C {lab_pin.sym} 2480 980 0 0 {name=lMDLYPg lab=lck0}
C {lab_pin.sym} 2520 1010 0 0 {name=lMDLYPd lab=lck}
C {lab_pin.sym} 2520 980 0 0 {name=lMDLYPb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MT1P1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=lMT1P1s lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=lMT1P1g lab=win}
C {lab_pin.sym} 3020 30 0 0 {name=lMT1P1d lab=t_a}
C {lab_pin.sym} 3020 0 0 0 {name=lMT1P1b lab=vdd}
T {TSPC flop, W=0.84 (0.42 for MT1N1): minimum sizes, one 100 MHz edge; lkw = win at lck's rise} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 140 0 0 {name=MT1P2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 110 0 0 {name=lMT1P2s lab=t_a}
C {lab_pin.sym} 2980 140 0 0 {name=lMT1P2g lab=lck}
C {lab_pin.sym} 3020 170 0 0 {name=lMT1P2d lab=t_x}
C {lab_pin.sym} 3020 140 0 0 {name=lMT1P2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 280 0 0 {name=MT1N1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 250 0 0 {name=lMT1N1d lab=t_x}
C {lab_pin.sym} 2980 280 0 0 {name=lMT1N1g lab=win}
C {lab_pin.sym} 3020 310 0 0 {name=lMT1N1s lab=vss}
C {lab_pin.sym} 3020 280 0 0 {name=lMT1N1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 420 0 0 {name=MT2P1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 390 0 0 {name=lMT2P1s lab=vdd}
C {lab_pin.sym} 2980 420 0 0 {name=lMT2P1g lab=lck}
C {lab_pin.sym} 3020 450 0 0 {name=lMT2P1d lab=t_y}
C {lab_pin.sym} 3020 420 0 0 {name=lMT2P1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 560 0 0 {name=MT2N1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 530 0 0 {name=lMT2N1d lab=t_y}
C {lab_pin.sym} 2980 560 0 0 {name=lMT2N1g lab=t_x}
C {lab_pin.sym} 3020 590 0 0 {name=lMT2N1s lab=t_b}
C {lab_pin.sym} 3020 560 0 0 {name=lMT2N1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=MT2N2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=lMT2N2d lab=t_b}
C {lab_pin.sym} 2980 700 0 0 {name=lMT2N2g lab=lck}
C {lab_pin.sym} 3020 730 0 0 {name=lMT2N2s lab=vss}
C {lab_pin.sym} 3020 700 0 0 {name=lMT2N2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 840 0 0 {name=MT3P1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 810 0 0 {name=lMT3P1s lab=vdd}
C {lab_pin.sym} 2980 840 0 0 {name=lMT3P1g lab=t_y}
C {lab_pin.sym} 3020 870 0 0 {name=lMT3P1d lab=t_z}
C {lab_pin.sym} 3020 840 0 0 {name=lMT3P1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 980 0 0 {name=MT3N1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 950 0 0 {name=lMT3N1d lab=t_z}
C {lab_pin.sym} 2980 980 0 0 {name=lMT3N1g lab=lck}
C {lab_pin.sym} 3020 1010 0 0 {name=lMT3N1s lab=t_c}
C {lab_pin.sym} 3020 980 0 0 {name=lMT3N1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1120 0 0 {name=MT3N2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1090 0 0 {name=lMT3N2d lab=t_c}
C {lab_pin.sym} 2980 1120 0 0 {name=lMT3N2g lab=t_y}
C {lab_pin.sym} 3020 1150 0 0 {name=lMT3N2s lab=vss}
C {lab_pin.sym} 3020 1120 0 0 {name=lMT3N2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1260 0 0 {name=MT4N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1230 0 0 {name=lMT4Nd lab=lkw}
C {lab_pin.sym} 2980 1260 0 0 {name=lMT4Ng lab=t_z}
C {lab_pin.sym} 3020 1290 0 0 {name=lMT4Ns lab=vss}
C {lab_pin.sym} 3020 1260 0 0 {name=lMT4Nb lab=vss}
T {W=0.42/0.84: lkw into 10 fF, read by the logic a cycle later} 3060 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1400 0 0 {name=MT4P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1370 0 0 {name=lMT4Ps lab=vdd}
C {lab_pin.sym} 2980 1400 0 0 {name=lMT4Pg lab=t_z}
C {lab_pin.sym} 3020 1430 0 0 {name=lMT4Pd lab=lkw}
C {lab_pin.sym} 3020 1400 0 0 {name=lMT4Pb lab=vdd}
T {--- lock window: win = s and not s delayed, one pulse from the divided edge ---} 3480 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MW1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=lMW1Nd lab=w1}
C {lab_pin.sym} 3480 0 0 0 {name=lMW1Ng lab=o2}
C {lab_pin.sym} 3520 30 0 0 {name=lMW1Ns lab=vss}
C {lab_pin.sym} 3520 0 0 0 {name=lMW1Nb lab=vss}
T {W=0.42/0.84: light load on o2, which also drives div_out} 3560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 140 0 0 {name=MW1P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 170 0 0 {name=lMW1Pd lab=w1}
C {lab_pin.sym} 3480 140 0 0 {name=lMW1Pg lab=o2}
C {lab_pin.sym} 3520 110 0 0 {name=lMW1Ps lab=vdd}
C {lab_pin.sym} 3520 140 0 0 {name=lMW1Pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 280 0 0 {name=MW2N W=0.42 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 250 0 0 {name=lMW2Nd lab=w2}
C {lab_pin.sym} 3480 280 0 0 {name=lMW2Ng lab=w1}
C {lab_pin.sym} 3520 310 0 0 {name=lMW2Ns lab=vss}
C {lab_pin.sym} 3520 280 0 0 {name=lMW2Nb lab=vss}
T {L=1.4, 1.0 (MW2, MW3): the window width, long-channel like the ref delay so both track the corner} 3560 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 420 0 0 {name=MW2P W=0.84 L=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 450 0 0 {name=lMW2Pd lab=w2}
C {lab_pin.sym} 3480 420 0 0 {name=lMW2Pg lab=w1}
C {lab_pin.sym} 3520 390 0 0 {name=lMW2Ps lab=vdd}
C {lab_pin.sym} 3520 420 0 0 {name=lMW2Pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 560 0 0 {name=MW3N W=0.42 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 530 0 0 {name=lMW3Nd lab=w3}
C {lab_pin.sym} 3480 560 0 0 {name=lMW3Ng lab=w2}
C {lab_pin.sym} 3520 590 0 0 {name=lMW3Ns lab=vss}
C {lab_pin.sym} 3520 560 0 0 {name=lMW3Nb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 700 0 0 {name=MW3P W=0.84 L=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 730 0 0 {name=lMW3Pd lab=w3}
C {lab_pin.sym} 3480 700 0 0 {name=lMW3Pg lab=w2}
C {lab_pin.sym} 3520 670 0 0 {name=lMW3Ps lab=vdd}
C {lab_pin.sym} 3520 700 0 0 {name=lMW3Pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 840 0 0 {name=MW4N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 810 0 0 {name=lMW4Nd lab=w4}
C {lab_pin.sym} 3480 840 0 0 {name=lMW4Ng lab=w3}
C {lab_pin.sym} 3520 870 0 0 {name=lMW4Ns lab=vss}
C {lab_pin.sym} 3520 840 0 0 {name=lMW4Nb lab=vss}
T {W=0.42/0.84 (MW4, MW5): square the slow edge into the NOR} 3560 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 980 0 0 {name=MW4P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1010 0 0 {name=lMW4Pd lab=w4}
C {lab_pin.sym} 3480 980 0 0 {name=lMW4Pg lab=w3}
C {lab_pin.sym} 3520 950 0 0 {name=lMW4Ps lab=vdd}
C {lab_pin.sym} 3520 980 0 0 {name=lMW4Pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1120 0 0 {name=MW5N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1090 0 0 {name=lMW5Nd lab=w5}
C {lab_pin.sym} 3480 1120 0 0 {name=lMW5Ng lab=w4}
C {lab_pin.sym} 3520 1150 0 0 {name=lMW5Ns lab=vss}
C {lab_pin.sym} 3520 1120 0 0 {name=lMW5Nb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1260 0 0 {name=MW5P W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1290 0 0 {name=lMW5Pd lab=w5}
C {lab_pin.sym} 3480 1260 0 0 {name=lMW5Pg lab=w4}
C {lab_pin.sym} 3520 1230 0 0 {name=lMW5Ps lab=vdd}
C {lab_pin.sym} 3520 1260 0 0 {name=lMW5Pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1400 0 0 {name=MWN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1370 0 0 {name=lMWN1d lab=win}
C {lab_pin.sym} 3480 1400 0 0 {name=lMWN1g lab=o2}
C {lab_pin.sym} 3520 1430 0 0 {name=lMWN1s lab=vss}
C {lab_pin.sym} 3520 1400 0 0 {name=lMWN1b lab=vss}
T {NOR(o2, w5), pfet stack W=1.26: win drives only the TSPC input} 3560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1540 0 0 {name=MWN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1510 0 0 {name=lMWN2d lab=win}
C {lab_pin.sym} 3480 1540 0 0 {name=lMWN2g lab=w5}
C {lab_pin.sym} 3520 1570 0 0 {name=lMWN2s lab=vss}
C {lab_pin.sym} 3520 1540 0 0 {name=lMWN2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1680 0 0 {name=MWP1 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1710 0 0 {name=lMWP1d lab=wx}
C {lab_pin.sym} 3480 1680 0 0 {name=lMWP1g lab=w5}
C {lab_pin.sym} 3520 1650 0 0 {name=lMWP1s lab=vdd}
C {lab_pin.sym} 3520 1680 0 0 {name=lMWP1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1820 0 0 {name=MWP2 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1850 0 0 {name=lMWP2d lab=win}
C {lab_pin.sym} 3480 1820 0 0 {name=lMWP2g lab=o2}
C {lab_pin.sym} 3520 1790 0 0 {name=lMWP2s lab=wx}
C {lab_pin.sym} 3520 1820 0 0 {name=lMWP2b lab=vdd}
