v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
comparator.sch: StrongARM latch and NOR SR latch
============================================================} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -140 0 0 {name=p5 lab=CK}
C {ipin.sym} -600 -100 0 0 {name=p6 lab=RST}
C {opin.sym} -600 -60 0 0 {name=p7 lab=D}
C {opin.sym} -600 -20 0 0 {name=p8 lab=DB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MC1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 lab=CKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -30 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VDD}
T {CK inverter; input load ~2 fF for clkgen} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MC2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 2 0 {name=l5 lab=CKB}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 480 30 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 0 2 0 {name=l8 lab=VSS}
T {CK inverter pull-down} 520 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=MG1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 30 2 0 {name=l9 lab=NG}
C {lab_pin.sym} 900 0 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 940 -30 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 940 0 2 0 {name=l12 lab=VDD}
T {NOR(CKB, RST) series pull-up, 2x for the stack} 980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=MG2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 30 2 0 {name=l13 lab=CKI}
C {lab_pin.sym} 1360 0 0 0 {name=l14 lab=CKB}
C {lab_pin.sym} 1400 -30 2 0 {name=l15 lab=NG}
C {lab_pin.sym} 1400 0 2 0 {name=l16 lab=VDD}
T {NOR series pull-up; CKI drives tail + 4 reset gates ~10 fF} 1440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MG3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 2 0 {name=l17 lab=CKI}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 20 250 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 220 2 0 {name=l20 lab=VSS}
T {NOR pull-down: CK low resets the latch} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 220 0 0 {name=MG4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 190 2 0 {name=l21 lab=CKI}
C {lab_pin.sym} 440 220 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 480 250 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 480 220 2 0 {name=l24 lab=VSS}
T {NOR pull-down: RST holds the latch in reset} 520 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 220 0 0 {name=MT W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 190 2 0 {name=l25 lab=TS}
C {lab_pin.sym} 900 220 0 0 {name=l26 lab=CKI}
C {lab_pin.sym} 940 250 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 940 220 2 0 {name=l28 lab=VSS}
T {tail switch: on only while CKI = 1, so no current in reset} 980 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 220 0 0 {name=MI1 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 190 2 0 {name=l29 lab=XP}
C {lab_pin.sym} 1360 220 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 1400 250 2 0 {name=l31 lab=TS}
C {lab_pin.sym} 1400 220 2 0 {name=l32 lab=VSS}
T {input pair at VCM: 0.6 um2, ~6 mV sigma, low kickback} 1440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MI2 W=2 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 2 0 {name=l33 lab=XN}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 20 470 2 0 {name=l35 lab=TS}
C {lab_pin.sym} 20 440 2 0 {name=l36 lab=VSS}
T {input pair, INN side (same as MI1)} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 440 0 0 {name=ML1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 410 2 0 {name=l37 lab=LP}
C {lab_pin.sym} 900 440 0 0 {name=l38 lab=LN}
C {lab_pin.sym} 940 470 2 0 {name=l39 lab=XP}
C {lab_pin.sym} 940 440 2 0 {name=l40 lab=VSS}
T {latch NMOS; LP falls when INP > INN} 980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 440 0 0 {name=ML2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 410 2 0 {name=l41 lab=LN}
C {lab_pin.sym} 1360 440 0 0 {name=l42 lab=LP}
C {lab_pin.sym} 1400 470 2 0 {name=l43 lab=XN}
C {lab_pin.sym} 1400 440 2 0 {name=l44 lab=VSS}
T {latch NMOS, mirror of ML1} 1440 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=ML3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 2 0 {name=l45 lab=LP}
C {lab_pin.sym} -20 660 0 0 {name=l46 lab=LN}
C {lab_pin.sym} 20 630 2 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 660 2 0 {name=l48 lab=VDD}
T {latch PMOS: restores the losing side to VDD} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 660 0 0 {name=ML4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 690 2 0 {name=l49 lab=LN}
C {lab_pin.sym} 440 660 0 0 {name=l50 lab=LP}
C {lab_pin.sym} 480 630 2 0 {name=l51 lab=VDD}
C {lab_pin.sym} 480 660 2 0 {name=l52 lab=VDD}
T {latch PMOS, mirror of ML3} 520 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 660 0 0 {name=MP1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 690 2 0 {name=l53 lab=LP}
C {lab_pin.sym} 900 660 0 0 {name=l54 lab=CKI}
C {lab_pin.sym} 940 630 2 0 {name=l55 lab=VDD}
C {lab_pin.sym} 940 660 2 0 {name=l56 lab=VDD}
T {reset: LP to VDD while CKI = 0} 980 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 660 0 0 {name=MP2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 690 2 0 {name=l57 lab=LN}
C {lab_pin.sym} 1360 660 0 0 {name=l58 lab=CKI}
C {lab_pin.sym} 1400 630 2 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1400 660 2 0 {name=l60 lab=VDD}
T {reset: LN to VDD} 1440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MP3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 2 0 {name=l61 lab=XP}
C {lab_pin.sym} -20 880 0 0 {name=l62 lab=CKI}
C {lab_pin.sym} 20 850 2 0 {name=l63 lab=VDD}
C {lab_pin.sym} 20 880 2 0 {name=l64 lab=VDD}
T {reset: XP to VDD (no memory of the last decision)} 60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 880 0 0 {name=MP4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 910 2 0 {name=l65 lab=XN}
C {lab_pin.sym} 440 880 0 0 {name=l66 lab=CKI}
C {lab_pin.sym} 480 850 2 0 {name=l67 lab=VDD}
C {lab_pin.sym} 480 880 2 0 {name=l68 lab=VDD}
T {reset: XN to VDD} 520 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 880 0 0 {name=MB1 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 910 2 0 {name=l69 lab=SP}
C {lab_pin.sym} 900 880 0 0 {name=l70 lab=LP}
C {lab_pin.sym} 940 850 2 0 {name=l71 lab=VDD}
C {lab_pin.sym} 940 880 2 0 {name=l72 lab=VDD}
T {buffer LP -> SP; L 0.35 for low leakage at ff, 85 C} 980 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 880 0 0 {name=MB2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 850 2 0 {name=l73 lab=SP}
C {lab_pin.sym} 1360 880 0 0 {name=l74 lab=LP}
C {lab_pin.sym} 1400 910 2 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1400 880 2 0 {name=l76 lab=VSS}
T {buffer pull-down} 1440 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MB3 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 2 0 {name=l77 lab=SN}
C {lab_pin.sym} -20 1100 0 0 {name=l78 lab=LN}
C {lab_pin.sym} 20 1070 2 0 {name=l79 lab=VDD}
C {lab_pin.sym} 20 1100 2 0 {name=l80 lab=VDD}
T {buffer LN -> SN, same as MB1} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1100 0 0 {name=MB4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1070 2 0 {name=l81 lab=SN}
C {lab_pin.sym} 440 1100 0 0 {name=l82 lab=LN}
C {lab_pin.sym} 480 1130 2 0 {name=l83 lab=VSS}
C {lab_pin.sym} 480 1100 2 0 {name=l84 lab=VSS}
T {buffer pull-down} 520 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1100 0 0 {name=MSA1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1130 2 0 {name=l85 lab=SA1}
C {lab_pin.sym} 900 1100 0 0 {name=l86 lab=RST}
C {lab_pin.sym} 940 1070 2 0 {name=l87 lab=VDD}
C {lab_pin.sym} 940 1100 2 0 {name=l88 lab=VDD}
T {SR NOR3 series pull-up (top), 3 um for the 3-stack; RST forces D = 0} 980 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1100 0 0 {name=MSA2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1130 2 0 {name=l89 lab=SA2}
C {lab_pin.sym} 1360 1100 0 0 {name=l90 lab=DB}
C {lab_pin.sym} 1400 1070 2 0 {name=l91 lab=SA1}
C {lab_pin.sym} 1400 1100 2 0 {name=l92 lab=VDD}
T {SR NOR3 series pull-up (middle), cross-coupled input} 1440 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MSA3 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1350 2 0 {name=l93 lab=D}
C {lab_pin.sym} -20 1320 0 0 {name=l94 lab=SN}
C {lab_pin.sym} 20 1290 2 0 {name=l95 lab=SA2}
C {lab_pin.sym} 20 1320 2 0 {name=l96 lab=VDD}
T {SR NOR3 series pull-up (bottom), buffered StrongARM output} 60 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1320 0 0 {name=MSA4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1290 2 0 {name=l97 lab=D}
C {lab_pin.sym} 440 1320 0 0 {name=l98 lab=SN}
C {lab_pin.sym} 480 1350 2 0 {name=l99 lab=VSS}
C {lab_pin.sym} 480 1320 2 0 {name=l100 lab=VSS}
T {SR NOR3 pull-down, set/reset input} 520 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1320 0 0 {name=MSA5 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1290 2 0 {name=l101 lab=D}
C {lab_pin.sym} 900 1320 0 0 {name=l102 lab=DB}
C {lab_pin.sym} 940 1350 2 0 {name=l103 lab=VSS}
C {lab_pin.sym} 940 1320 2 0 {name=l104 lab=VSS}
T {SR NOR3 pull-down, cross-coupled} 980 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1320 0 0 {name=MSA6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1290 2 0 {name=l105 lab=D}
C {lab_pin.sym} 1360 1320 0 0 {name=l106 lab=RST}
C {lab_pin.sym} 1400 1350 2 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1400 1320 2 0 {name=l108 lab=VSS}
T {SR NOR3 pull-down, RST} 1440 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=MSB1 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 2 0 {name=l109 lab=SB1}
C {lab_pin.sym} -20 1540 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 20 1510 2 0 {name=l111 lab=VDD}
C {lab_pin.sym} 20 1540 2 0 {name=l112 lab=VDD}
T {SR NOR3 series pull-up (top), 3 um; tied on: sides alike} 60 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1540 0 0 {name=MSB2 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1570 2 0 {name=l113 lab=SB2}
C {lab_pin.sym} 440 1540 0 0 {name=l114 lab=D}
C {lab_pin.sym} 480 1510 2 0 {name=l115 lab=SB1}
C {lab_pin.sym} 480 1540 2 0 {name=l116 lab=VDD}
T {SR NOR3 series pull-up (middle), cross-coupled input} 520 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1540 0 0 {name=MSB3 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1570 2 0 {name=l117 lab=DB}
C {lab_pin.sym} 900 1540 0 0 {name=l118 lab=SP}
C {lab_pin.sym} 940 1510 2 0 {name=l119 lab=SB2}
C {lab_pin.sym} 940 1540 2 0 {name=l120 lab=VDD}
T {SR NOR3 series pull-up (bottom), buffered StrongARM output} 980 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1540 0 0 {name=MSB4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1510 2 0 {name=l121 lab=DB}
C {lab_pin.sym} 1360 1540 0 0 {name=l122 lab=SP}
C {lab_pin.sym} 1400 1570 2 0 {name=l123 lab=VSS}
C {lab_pin.sym} 1400 1540 2 0 {name=l124 lab=VSS}
T {SR NOR3 pull-down, set/reset input} 1440 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MSB5 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 2 0 {name=l125 lab=DB}
C {lab_pin.sym} -20 1760 0 0 {name=l126 lab=D}
C {lab_pin.sym} 20 1790 2 0 {name=l127 lab=VSS}
C {lab_pin.sym} 20 1760 2 0 {name=l128 lab=VSS}
T {SR NOR3 pull-down, cross-coupled} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1760 0 0 {name=MSB6 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1730 2 0 {name=l129 lab=DB}
C {lab_pin.sym} 440 1760 0 0 {name=l130 lab=VSS}
C {lab_pin.sym} 480 1790 2 0 {name=l131 lab=VSS}
C {lab_pin.sym} 480 1760 2 0 {name=l132 lab=VSS}
T {SR NOR3 pull-down, tied off: sides alike} 520 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 1760 0 0 {name=CW1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 1730 2 0 {name=l133 lab=LP}
C {lab_pin.sym} 920 1790 2 0 {name=l134 lab=VSS}
T {estimated wire load} 980 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1380 1760 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1380 1730 2 0 {name=l135 lab=LN}
C {lab_pin.sym} 1380 1790 2 0 {name=l136 lab=VSS}
T {estimated wire load} 1440 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1840 1760 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1840 1730 2 0 {name=l137 lab=D}
C {lab_pin.sym} 1840 1790 2 0 {name=l138 lab=VSS}
T {estimated wire load; with it the SR latch settles one way in the dc bench at ss, -40 C} 1900 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 1760 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 1730 2 0 {name=l139 lab=DB}
C {lab_pin.sym} 2300 1790 2 0 {name=l140 lab=VSS}
T {estimated wire load} 2360 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2760 1760 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2760 1730 2 0 {name=l141 lab=SP}
C {lab_pin.sym} 2760 1790 2 0 {name=l142 lab=VSS}
T {estimated wire load} 2820 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 3220 1760 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3220 1730 2 0 {name=l143 lab=SN}
C {lab_pin.sym} 3220 1790 2 0 {name=l144 lab=VSS}
T {estimated wire load} 3280 1740 0 0 0.2 0.2 {}
