v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ota2.sch: second OTA, ota1's topology scaled down
============================================================} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCMREF}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VBP}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -400 360 0 0 {name=p10 lab=P1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=P1B}
C {ipin.sym} -400 440 0 0 {name=p12 lab=P2}
C {ipin.sym} -400 480 0 0 {name=p13 lab=P2B}
C {ipin.sym} -400 520 0 0 {name=p14 lab=PRE}
C {ipin.sym} -400 560 0 0 {name=p15 lab=PREB}
C {ipin.sym} -400 600 0 0 {name=p16 lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT1 W=4 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=TC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {tail: 4 unit stacks 2/2, 10 uA (mult keeps the unit bin)} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MT2 W=4 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 2 0 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=VBPC}
C {lab_pin.sym} 20 130 2 0 {name=l7 lab=TC}
C {lab_pin.sym} 20 160 2 0 {name=l8 lab=VDD}
T {tail cascode 2/0.5} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=M1 W=40 L=1.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 350 2 0 {name=l9 lab=X1}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 290 2 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 320 2 0 {name=l12 lab=VDD}
T {input pair: 60 um2; L 1.5 for gain; weak inversion} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=M2 W=40 L=1.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 510 2 0 {name=l13 lab=X2}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 20 450 2 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 20 480 2 0 {name=l16 lab=VDD}
T {input pair, other half (common-centroid in layout)} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=M3A W=2 L=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 2 0 {name=l17 lab=X1}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=X1}
C {lab_pin.sym} 20 670 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 640 2 0 {name=l20 lab=VSS}
T {load unit 2/4 low-Vt, as ota1's; diode half x5} 60 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M3B W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 2 0 {name=l21 lab=X1}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=X2}
C {lab_pin.sym} 20 830 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 800 2 0 {name=l24 lab=VSS}
T {load, cross half on X1 (mult=4 of the unit)} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=M4A W=2 L=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 2 0 {name=l25 lab=X2}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=X2}
C {lab_pin.sym} 20 990 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 960 2 0 {name=l28 lab=VSS}
T {load, diode half on X2, as M3A} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=M4B W=2 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1090 2 0 {name=l29 lab=X2}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=X1}
C {lab_pin.sym} 20 1150 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1120 2 0 {name=l32 lab=VSS}
T {load, cross half on X2, as M3B} 60 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1280 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1250 2 0 {name=l33 lab=X1}
C {lab_pin.sym} 0 1310 2 0 {name=l34 lab=VSS}
T {estimated wire load} 60 1260 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1440 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1410 2 0 {name=l35 lab=X2}
C {lab_pin.sym} 0 1470 2 0 {name=l36 lab=VSS}
T {estimated wire load} 60 1420 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1600 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1570 2 0 {name=l37 lab=TAIL}
C {lab_pin.sym} 0 1630 2 0 {name=l38 lab=VSS}
T {estimated wire load} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M7A W=4 L=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 2 0 {name=l39 lab=S7A}
C {lab_pin.sym} 400 0 0 0 {name=l40 lab=VBP}
C {lab_pin.sym} 440 -30 2 0 {name=l41 lab=VDD}
C {lab_pin.sym} 440 0 2 0 {name=l42 lab=VDD}
T {2nd stage source: 8 unit stacks, 20 uA a side} 480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 160 0 0 {name=M7CA W=4 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 190 2 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 400 160 0 0 {name=l44 lab=VBPC}
C {lab_pin.sym} 440 130 2 0 {name=l45 lab=S7A}
C {lab_pin.sym} 440 160 2 0 {name=l46 lab=VDD}
T {its cascode 2/0.5} 480 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 320 0 0 {name=M7B W=4 L=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 350 2 0 {name=l47 lab=S7B}
C {lab_pin.sym} 400 320 0 0 {name=l48 lab=VBP}
C {lab_pin.sym} 440 290 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} 440 320 2 0 {name=l50 lab=VDD}
T {2nd stage source, other side} 480 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 480 0 0 {name=M7CB W=4 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 510 2 0 {name=l51 lab=OUTN}
C {lab_pin.sym} 400 480 0 0 {name=l52 lab=VBPC}
C {lab_pin.sym} 440 450 2 0 {name=l53 lab=S7B}
C {lab_pin.sym} 440 480 2 0 {name=l54 lab=VDD}
T {its cascode, other side} 480 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 640 0 0 {name=MQA W=4 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 610 2 0 {name=l55 lab=OUTP}
C {lab_pin.sym} 400 640 0 0 {name=l56 lab=VCN}
C {lab_pin.sym} 440 670 2 0 {name=l57 lab=YA}
C {lab_pin.sym} 440 640 2 0 {name=l58 lab=VSS}
T {2nd stage cascode 4/0.5 x4: M6 and CMFB drains at YA ~0.2 V} 480 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 800 0 0 {name=MQB W=4 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 770 2 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 400 800 0 0 {name=l60 lab=VCN}
C {lab_pin.sym} 440 830 2 0 {name=l61 lab=YB}
C {lab_pin.sym} 440 800 2 0 {name=l62 lab=VSS}
T {2nd stage cascode, other side} 480 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 960 0 0 {name=M6A W=4 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 930 2 0 {name=l63 lab=YA}
C {lab_pin.sym} 400 960 0 0 {name=l64 lab=X1}
C {lab_pin.sym} 440 990 2 0 {name=l65 lab=VSS}
C {lab_pin.sym} 440 960 2 0 {name=l66 lab=VSS}
T {2nd stage 4/1 low-Vt x4, ~11 uA: a third of ota1's} 480 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1120 0 0 {name=M6B W=4 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1090 2 0 {name=l67 lab=YB}
C {lab_pin.sym} 400 1120 0 0 {name=l68 lab=X2}
C {lab_pin.sym} 440 1150 2 0 {name=l69 lab=VSS}
C {lab_pin.sym} 440 1120 2 0 {name=l70 lab=VSS}
T {2nd stage common source, other side} 480 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1280 0 0 {name=M6CA W=2 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1250 2 0 {name=l71 lab=YA}
C {lab_pin.sym} 400 1280 0 0 {name=l72 lab=CMC}
C {lab_pin.sym} 440 1310 2 0 {name=l73 lab=VSS}
C {lab_pin.sym} 440 1280 2 0 {name=l74 lab=VSS}
T {CMFB device 2/2 x4 on CMC} 480 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1440 0 0 {name=M6CB W=2 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1410 2 0 {name=l75 lab=YB}
C {lab_pin.sym} 400 1440 0 0 {name=l76 lab=CMC}
C {lab_pin.sym} 440 1470 2 0 {name=l77 lab=VSS}
C {lab_pin.sym} 440 1440 2 0 {name=l78 lab=VSS}
T {CMFB device, other side} 480 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=MRP1 W=4 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1630 2 0 {name=l79 lab=SRP}
C {lab_pin.sym} 400 1600 0 0 {name=l80 lab=VBP}
C {lab_pin.sym} 440 1570 2 0 {name=l81 lab=VDD}
C {lab_pin.sym} 440 1600 2 0 {name=l82 lab=VDD}
T {CMFB replica, a quarter of the 2nd stage: 4 stacks, 10 uA} 480 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1760 0 0 {name=MRP2 W=4 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1790 2 0 {name=l83 lab=VPR}
C {lab_pin.sym} 400 1760 0 0 {name=l84 lab=VBPC}
C {lab_pin.sym} 440 1730 2 0 {name=l85 lab=SRP}
C {lab_pin.sym} 440 1760 2 0 {name=l86 lab=VDD}
T {replica stack cascode} 480 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1920 0 0 {name=MQR W=4 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1890 2 0 {name=l87 lab=VPR}
C {lab_pin.sym} 400 1920 0 0 {name=l88 lab=VCN}
C {lab_pin.sym} 440 1950 2 0 {name=l89 lab=YR}
C {lab_pin.sym} 440 1920 2 0 {name=l90 lab=VSS}
T {replica cascode: 2 units, a quarter of MQA+MQB, so YR sits at YA} 480 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2080 0 0 {name=M6R1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2050 2 0 {name=l91 lab=YR}
C {lab_pin.sym} 400 2080 0 0 {name=l92 lab=X1}
C {lab_pin.sym} 440 2110 2 0 {name=l93 lab=VSS}
C {lab_pin.sym} 440 2080 2 0 {name=l94 lab=VSS}
T {replica of M6A: 1 M6 unit(s) on X1} 480 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=M6R2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 2 0 {name=l95 lab=YR}
C {lab_pin.sym} 820 0 0 0 {name=l96 lab=X2}
C {lab_pin.sym} 860 30 2 0 {name=l97 lab=VSS}
C {lab_pin.sym} 860 0 2 0 {name=l98 lab=VSS}
T {replica of M6B on X2: X1 and X2 together sense X CM only} 900 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 160 0 0 {name=M6RC W=2 L=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 130 2 0 {name=l99 lab=YR}
C {lab_pin.sym} 820 160 0 0 {name=l100 lab=VPR}
C {lab_pin.sym} 860 190 2 0 {name=l101 lab=VSS}
C {lab_pin.sym} 860 160 2 0 {name=l102 lab=VSS}
T {replica CMFB device, diode on VPR: CMC = VPR gives CM = VCMREF} 900 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 320 0 0 {name=MPD5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 290 2 0 {name=l103 lab=VPR}
C {lab_pin.sym} 820 320 0 0 {name=l104 lab=PD}
C {lab_pin.sym} 860 350 2 0 {name=l105 lab=VSS}
C {lab_pin.sym} 860 320 2 0 {name=l106 lab=VSS}
T {PD: CMFB reference line to VSS} 900 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 480 0 0 {name=MCS1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 510 2 0 {name=l107 lab=SCS}
C {lab_pin.sym} 820 480 0 0 {name=l108 lab=VBP}
C {lab_pin.sym} 860 450 2 0 {name=l109 lab=VDD}
C {lab_pin.sym} 860 480 2 0 {name=l110 lab=VDD}
T {cascode bias: one unit stack, 2.5 uA} 900 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=MCS2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 670 2 0 {name=l111 lab=VCN}
C {lab_pin.sym} 820 640 0 0 {name=l112 lab=VBPC}
C {lab_pin.sym} 860 610 2 0 {name=l113 lab=SCS}
C {lab_pin.sym} 860 640 2 0 {name=l114 lab=VDD}
T {its cascode} 900 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 800 0 0 {name=MCD W=1 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 770 2 0 {name=l115 lab=VCN}
C {lab_pin.sym} 820 800 0 0 {name=l116 lab=VCN}
C {lab_pin.sym} 860 830 2 0 {name=l117 lab=VSS}
C {lab_pin.sym} 860 800 2 0 {name=l118 lab=VSS}
T {cascode bias diode 1/6 low-Vt: YA ~0.2 V at every corner} 900 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=MPD6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 2 0 {name=l119 lab=VCN}
C {lab_pin.sym} 820 960 0 0 {name=l120 lab=PD}
C {lab_pin.sym} 860 990 2 0 {name=l121 lab=VSS}
C {lab_pin.sym} 860 960 2 0 {name=l122 lab=VSS}
T {PD: cascode bias line to VSS} 900 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1120 0 0 {name=CW12 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 1090 2 0 {name=l123 lab=VPR}
C {lab_pin.sym} 840 1150 2 0 {name=l124 lab=VSS}
T {estimated wire load} 900 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1280 0 0 {name=MZA W=0.7 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1250 2 0 {name=l125 lab=X1}
C {lab_pin.sym} 820 1280 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 860 1310 2 0 {name=l127 lab=ZA}
C {lab_pin.sym} 860 1280 2 0 {name=l128 lab=VSS}
T {Miller nulling device 0.7/1 in triode: 1/gm6 ~5 kOhm, so long} 900 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1440 0 0 {name=CCA model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1410 2 0 {name=l129 lab=ZA}
C {lab_pin.sym} 840 1470 2 0 {name=l130 lab=OUTP}
T {Miller cap 0.97 pF: 67 deg in phi1 at ff, -40 C} 900 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=MZB W=0.7 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1570 2 0 {name=l131 lab=X2}
C {lab_pin.sym} 820 1600 0 0 {name=l132 lab=VDD}
C {lab_pin.sym} 860 1630 2 0 {name=l133 lab=ZB}
C {lab_pin.sym} 860 1600 2 0 {name=l134 lab=VSS}
T {nulling device, other side} 900 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1760 0 0 {name=CCB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1730 2 0 {name=l135 lab=ZB}
C {lab_pin.sym} 840 1790 2 0 {name=l136 lab=OUTN}
T {Miller cap, other side} 900 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1920 0 0 {name=CW4 m=1 value=97f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 1890 2 0 {name=l137 lab=OUTP}
C {lab_pin.sym} 840 1950 2 0 {name=l138 lab=VSS}
T {estimated wire load: MIM bottom plate ~10% of Cc + output wiring} 900 1900 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2080 0 0 {name=CW5 m=1 value=97f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 2050 2 0 {name=l139 lab=OUTN}
C {lab_pin.sym} 840 2110 2 0 {name=l140 lab=VSS}
T {estimated wire load: MIM bottom plate ~10% of Cc + output wiring} 900 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 2 0 {name=l141 lab=CMC}
C {lab_pin.sym} 1260 30 2 0 {name=l142 lab=OUTP}
T {CMFB sense cap} 1320 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 160 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 130 2 0 {name=l143 lab=CMC}
C {lab_pin.sym} 1260 190 2 0 {name=l144 lab=OUTN}
T {CMFB sense cap, other side} 1320 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 320 0 0 {name=CRP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 290 2 0 {name=l145 lab=RTP}
C {lab_pin.sym} 1260 350 2 0 {name=l146 lab=RBP}
T {CMFB refresh cap, a fraction of the sense cap: small kick} 1320 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 480 0 0 {name=CRN model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 450 2 0 {name=l147 lab=RTN}
C {lab_pin.sym} 1260 510 2 0 {name=l148 lab=RBN}
T {CMFB refresh cap, other side} 1320 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 640 0 0 {name=SR1N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 610 2 0 {name=l149 lab=RBP}
C {lab_pin.sym} 1240 640 0 0 {name=l150 lab=P2}
C {lab_pin.sym} 1280 670 2 0 {name=l151 lab=VCMREF}
C {lab_pin.sym} 1280 640 2 0 {name=l152 lab=VSS}
T {phi2: refresh cap to VCMREF/VPR; minimum NMOS, least charge injection} 1320 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 800 0 0 {name=SR1P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 830 2 0 {name=l153 lab=RBP}
C {lab_pin.sym} 1240 800 0 0 {name=l154 lab=P2B}
C {lab_pin.sym} 1280 770 2 0 {name=l155 lab=VCMREF}
C {lab_pin.sym} 1280 800 2 0 {name=l156 lab=VDD}
T {PMOS half of the gate above} 1320 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 960 0 0 {name=SR2N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 930 2 0 {name=l157 lab=RTP}
C {lab_pin.sym} 1240 960 0 0 {name=l158 lab=P2}
C {lab_pin.sym} 1280 990 2 0 {name=l159 lab=VPR}
C {lab_pin.sym} 1280 960 2 0 {name=l160 lab=VSS}
T {phi2: control side to VPR} 1320 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1120 0 0 {name=SR2P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1150 2 0 {name=l161 lab=RTP}
C {lab_pin.sym} 1240 1120 0 0 {name=l162 lab=P2B}
C {lab_pin.sym} 1280 1090 2 0 {name=l163 lab=VPR}
C {lab_pin.sym} 1280 1120 2 0 {name=l164 lab=VDD}
T {PMOS half of the gate above} 1320 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1280 0 0 {name=SR3N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1250 2 0 {name=l165 lab=RBN}
C {lab_pin.sym} 1240 1280 0 0 {name=l166 lab=P2}
C {lab_pin.sym} 1280 1310 2 0 {name=l167 lab=VCMREF}
C {lab_pin.sym} 1280 1280 2 0 {name=l168 lab=VSS}
T {phi2, other side} 1320 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1440 0 0 {name=SR3P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1470 2 0 {name=l169 lab=RBN}
C {lab_pin.sym} 1240 1440 0 0 {name=l170 lab=P2B}
C {lab_pin.sym} 1280 1410 2 0 {name=l171 lab=VCMREF}
C {lab_pin.sym} 1280 1440 2 0 {name=l172 lab=VDD}
T {PMOS half of the gate above} 1320 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1600 0 0 {name=SR4N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1570 2 0 {name=l173 lab=RTN}
C {lab_pin.sym} 1240 1600 0 0 {name=l174 lab=P2}
C {lab_pin.sym} 1280 1630 2 0 {name=l175 lab=VPR}
C {lab_pin.sym} 1280 1600 2 0 {name=l176 lab=VSS}
T {phi2, other side} 1320 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1760 0 0 {name=SR4P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1790 2 0 {name=l177 lab=RTN}
C {lab_pin.sym} 1240 1760 0 0 {name=l178 lab=P2B}
C {lab_pin.sym} 1280 1730 2 0 {name=l179 lab=VPR}
C {lab_pin.sym} 1280 1760 2 0 {name=l180 lab=VDD}
T {PMOS half of the gate above} 1320 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1920 0 0 {name=SR5N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1890 2 0 {name=l181 lab=RBP}
C {lab_pin.sym} 1240 1920 0 0 {name=l182 lab=P1}
C {lab_pin.sym} 1280 1950 2 0 {name=l183 lab=OUTP}
C {lab_pin.sym} 1280 1920 2 0 {name=l184 lab=VSS}
T {phi1: refresh cap across the sense cap} 1320 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 2080 0 0 {name=SR5P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 2110 2 0 {name=l185 lab=RBP}
C {lab_pin.sym} 1240 2080 0 0 {name=l186 lab=P1B}
C {lab_pin.sym} 1280 2050 2 0 {name=l187 lab=OUTP}
C {lab_pin.sym} 1280 2080 2 0 {name=l188 lab=VDD}
T {PMOS half of the gate above} 1320 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=SR6N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -30 2 0 {name=l189 lab=RTP}
C {lab_pin.sym} 1660 0 0 0 {name=l190 lab=P1}
C {lab_pin.sym} 1700 30 2 0 {name=l191 lab=CMC}
C {lab_pin.sym} 1700 0 2 0 {name=l192 lab=VSS}
T {phi1: control side to CMC} 1740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 160 0 0 {name=SR6P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 190 2 0 {name=l193 lab=RTP}
C {lab_pin.sym} 1660 160 0 0 {name=l194 lab=P1B}
C {lab_pin.sym} 1700 130 2 0 {name=l195 lab=CMC}
C {lab_pin.sym} 1700 160 2 0 {name=l196 lab=VDD}
T {PMOS half of the gate above} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 320 0 0 {name=SR7N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 290 2 0 {name=l197 lab=RBN}
C {lab_pin.sym} 1660 320 0 0 {name=l198 lab=P1}
C {lab_pin.sym} 1700 350 2 0 {name=l199 lab=OUTN}
C {lab_pin.sym} 1700 320 2 0 {name=l200 lab=VSS}
T {phi1, other side} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 480 0 0 {name=SR7P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 510 2 0 {name=l201 lab=RBN}
C {lab_pin.sym} 1660 480 0 0 {name=l202 lab=P1B}
C {lab_pin.sym} 1700 450 2 0 {name=l203 lab=OUTN}
C {lab_pin.sym} 1700 480 2 0 {name=l204 lab=VDD}
T {PMOS half of the gate above} 1740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 640 0 0 {name=SR8N W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 610 2 0 {name=l205 lab=RTN}
C {lab_pin.sym} 1660 640 0 0 {name=l206 lab=P1}
C {lab_pin.sym} 1700 670 2 0 {name=l207 lab=CMC}
C {lab_pin.sym} 1700 640 2 0 {name=l208 lab=VSS}
T {phi1, other side} 1740 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 800 0 0 {name=SR8P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 830 2 0 {name=l209 lab=RTN}
C {lab_pin.sym} 1660 800 0 0 {name=l210 lab=P1B}
C {lab_pin.sym} 1700 770 2 0 {name=l211 lab=CMC}
C {lab_pin.sym} 1700 800 2 0 {name=l212 lab=VDD}
T {PMOS half of the gate above} 1740 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 960 0 0 {name=CW7 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 930 2 0 {name=l213 lab=CMC}
C {lab_pin.sym} 1680 990 2 0 {name=l214 lab=VSS}
T {estimated wire load on CMC (gate line)} 1740 940 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 1120 0 0 {name=CW8 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 1090 2 0 {name=l215 lab=RBP}
C {lab_pin.sym} 1680 1150 2 0 {name=l216 lab=VSS}
T {estimated wire load: refresh cap bottom plate ~10%} 1740 1100 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 1280 0 0 {name=CW9 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 1250 2 0 {name=l217 lab=RBN}
C {lab_pin.sym} 1680 1310 2 0 {name=l218 lab=VSS}
T {estimated wire load: refresh cap bottom plate ~10%} 1740 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=SP1N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 2 0 {name=l219 lab=CMC}
C {lab_pin.sym} 2080 0 0 0 {name=l220 lab=PRE}
C {lab_pin.sym} 2120 30 2 0 {name=l221 lab=VPR}
C {lab_pin.sym} 2120 0 2 0 {name=l222 lab=VSS}
T {PRE: CMFB control side to its reference VPR} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 160 0 0 {name=SP1P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 190 2 0 {name=l223 lab=CMC}
C {lab_pin.sym} 2080 160 0 0 {name=l224 lab=PREB}
C {lab_pin.sym} 2120 130 2 0 {name=l225 lab=VPR}
C {lab_pin.sym} 2120 160 2 0 {name=l226 lab=VDD}
T {PMOS half of the gate above} 2160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 320 0 0 {name=SP2N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 290 2 0 {name=l227 lab=OUTP}
C {lab_pin.sym} 2080 320 0 0 {name=l228 lab=PRE}
C {lab_pin.sym} 2120 350 2 0 {name=l229 lab=VCMREF}
C {lab_pin.sym} 2120 320 2 0 {name=l230 lab=VSS}
T {PRE: CMFB sense side to VCMREF} 2160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 480 0 0 {name=SP2P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 510 2 0 {name=l231 lab=OUTP}
C {lab_pin.sym} 2080 480 0 0 {name=l232 lab=PREB}
C {lab_pin.sym} 2120 450 2 0 {name=l233 lab=VCMREF}
C {lab_pin.sym} 2120 480 2 0 {name=l234 lab=VDD}
T {PMOS half of the gate above} 2160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 640 0 0 {name=SP3N W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 610 2 0 {name=l235 lab=OUTN}
C {lab_pin.sym} 2080 640 0 0 {name=l236 lab=PRE}
C {lab_pin.sym} 2120 670 2 0 {name=l237 lab=VCMREF}
C {lab_pin.sym} 2120 640 2 0 {name=l238 lab=VSS}
T {PRE: CMFB sense side to VCMREF} 2160 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 800 0 0 {name=SP3P W=0.42 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 830 2 0 {name=l239 lab=OUTN}
C {lab_pin.sym} 2080 800 0 0 {name=l240 lab=PREB}
C {lab_pin.sym} 2120 770 2 0 {name=l241 lab=VCMREF}
C {lab_pin.sym} 2120 800 2 0 {name=l242 lab=VDD}
T {PMOS half of the gate above} 2160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MPD1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 930 2 0 {name=l243 lab=CMC}
C {lab_pin.sym} 2080 960 0 0 {name=l244 lab=PD}
C {lab_pin.sym} 2120 990 2 0 {name=l245 lab=VSS}
C {lab_pin.sym} 2120 960 2 0 {name=l246 lab=VSS}
T {PD: CMC to VSS; L 1 for low leakage on floating CMC} 2160 940 0 0 0.2 0.2 {}
