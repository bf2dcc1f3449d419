v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
scnet1.sch: first integrator's switched-capacitor network, a1 = b1 = 1/4
============================================================} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=VINP}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=VINN}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=VREFP}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=VREFN}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=VCM}
C {ipin.sym} -700 -120 0 0 {name=p8 lab=VCMI}
C {iopin.sym} -700 -80 0 0 {name=p9 lab=SUMP}
C {iopin.sym} -700 -40 0 0 {name=p10 lab=SUMN}
C {iopin.sym} -700 0 0 0 {name=p11 lab=OUTP}
C {iopin.sym} -700 40 0 0 {name=p12 lab=OUTN}
C {ipin.sym} -700 80 0 0 {name=p13 lab=P1}
C {ipin.sym} -700 120 0 0 {name=p14 lab=P1B}
C {ipin.sym} -700 160 0 0 {name=p15 lab=P1E}
C {ipin.sym} -700 200 0 0 {name=p16 lab=P2E}
C {ipin.sym} -700 240 0 0 {name=p17 lab=DP2}
C {ipin.sym} -700 280 0 0 {name=p18 lab=DP2B}
C {ipin.sym} -700 320 0 0 {name=p19 lab=NP2}
C {ipin.sym} -700 360 0 0 {name=p20 lab=NP2B}
C {ipin.sym} -700 400 0 0 {name=p21 lab=SUMCL}
C {ipin.sym} -700 440 0 0 {name=p22 lab=OUTCL}
C {ipin.sym} -700 480 0 0 {name=p23 lab=OUTCLB}
C {ipin.sym} -700 520 0 0 {name=p24 lab=OUTSH}
C {ipin.sym} -700 560 0 0 {name=p25 lab=OUTSHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS1P model=cap_mim_m3_1 W=22.21 L=22.21 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 2 0 {name=l1 lab=TP}
C {lab_pin.sym} 0 30 2 0 {name=l2 lab=BP}
T {Cs1p 2 pF: 2 units of 1 pF (kT/C); bottom plate switched} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CS1N model=cap_mim_m3_1 W=22.21 L=22.21 MF=2 spiceprefix=X}
C {lab_pin.sym} 520 -30 2 0 {name=l3 lab=TN}
C {lab_pin.sym} 520 30 2 0 {name=l4 lab=BN}
T {Cs1n 2 pF (mirror)} 580 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CI1P model=cap_mim_m3_1 W=22.21 L=22.21 MF=8 spiceprefix=X}
C {lab_pin.sym} 1040 -30 2 0 {name=l5 lab=SUMN}
C {lab_pin.sym} 1040 30 2 0 {name=l6 lab=OUTP}
T {Ci1p 8 pF: 8 units, a1 = 2/8; bottom plate on the output} 1100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CI1N model=cap_mim_m3_1 W=22.21 L=22.21 MF=8 spiceprefix=X}
C {lab_pin.sym} 1560 -30 2 0 {name=l7 lab=SUMP}
C {lab_pin.sym} 1560 30 2 0 {name=l8 lab=OUTN}
T {Ci1n 8 pF (mirror)} 1620 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 220 0 0 {name=CWBP m=1 value=200f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 190 2 0 {name=l9 lab=BP}
C {lab_pin.sym} 0 250 2 0 {name=l10 lab=VSS}
T {estimated bottom-plate parasitic of Cs1p (10 %) + wire} 60 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 220 0 0 {name=CWBN m=1 value=200f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 190 2 0 {name=l11 lab=BN}
C {lab_pin.sym} 520 250 2 0 {name=l12 lab=VSS}
T {estimated bottom-plate parasitic of Cs1n (10 %) + wire} 580 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 220 0 0 {name=CWOP m=1 value=800f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 190 2 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 1040 250 2 0 {name=l14 lab=VSS}
T {estimated bottom-plate parasitic of Ci1p (10 %)} 1100 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 220 0 0 {name=CWON m=1 value=800f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 190 2 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 1560 250 2 0 {name=l16 lab=VSS}
T {estimated bottom-plate parasitic of Ci1n (10 %)} 1620 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 440 0 0 {name=CWTP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 410 2 0 {name=l17 lab=TP}
C {lab_pin.sym} 0 470 2 0 {name=l18 lab=VSS}
T {estimated wire load, top plate} 60 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 440 0 0 {name=CWTN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 410 2 0 {name=l19 lab=TN}
C {lab_pin.sym} 520 470 2 0 {name=l20 lab=VSS}
T {estimated wire load, top plate} 580 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 440 0 0 {name=CWSP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 410 2 0 {name=l21 lab=SUMP}
C {lab_pin.sym} 1040 470 2 0 {name=l22 lab=VSS}
T {estimated wire load, summing node} 1100 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 440 0 0 {name=CWSN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 410 2 0 {name=l23 lab=SUMN}
C {lab_pin.sym} 1560 470 2 0 {name=l24 lab=VSS}
T {estimated wire load, summing node} 1620 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=MTIPN W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 630 2 0 {name=l25 lab=VINP}
C {lab_pin.sym} -20 660 0 0 {name=l26 lab=P1}
C {lab_pin.sym} 20 690 2 0 {name=l27 lab=BP}
C {lab_pin.sym} 20 660 2 0 {name=l28 lab=VSS}
T {input TG (phi1): low-Vt 5/0.15 + 10/0.35, Ron*Cs1 ~3.5 ns} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 660 0 0 {name=MTIPP W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 690 2 0 {name=l29 lab=VINP}
C {lab_pin.sym} 500 660 0 0 {name=l30 lab=P1B}
C {lab_pin.sym} 540 630 2 0 {name=l31 lab=BP}
C {lab_pin.sym} 540 660 2 0 {name=l32 lab=VDD}
T {PMOS half of MTIP (low-Vt, L 0.35), 2x the NMOS width} 580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 660 0 0 {name=MRPP W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 690 2 0 {name=l33 lab=BP}
C {lab_pin.sym} 1020 660 0 0 {name=l34 lab=DP2B}
C {lab_pin.sym} 1060 630 2 0 {name=l35 lab=VREFP}
C {lab_pin.sym} 1060 660 2 0 {name=l36 lab=VDD}
T {VREFP to Cs1p when d*phi2: low-Vt PMOS 5/0.35} 1100 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MRNP W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 630 2 0 {name=l37 lab=BP}
C {lab_pin.sym} 1540 660 0 0 {name=l38 lab=NP2}
C {lab_pin.sym} 1580 690 2 0 {name=l39 lab=VREFN}
C {lab_pin.sym} 1580 660 2 0 {name=l40 lab=VSS}
T {VREFN to Cs1p when /d*phi2: NMOS 1.5/0.15, ~0.8 kOhm at 0.40 V} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MT1P W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 2 0 {name=l41 lab=TP}
C {lab_pin.sym} -20 880 0 0 {name=l42 lab=P1E}
C {lab_pin.sym} 20 910 2 0 {name=l43 lab=VCMI}
C {lab_pin.sym} 20 880 2 0 {name=l44 lab=VSS}
T {top plate to VCMI in phi1e (opens first): NMOS 1.5/0.15} 60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=MT2P W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 850 2 0 {name=l45 lab=TP}
C {lab_pin.sym} 500 880 0 0 {name=l46 lab=P2E}
C {lab_pin.sym} 540 910 2 0 {name=l47 lab=SUMN}
C {lab_pin.sym} 540 880 2 0 {name=l48 lab=VSS}
T {top plate to SUMN in phi2e: same size as MT1P} 580 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 880 0 0 {name=MTINN W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 850 2 0 {name=l49 lab=VINN}
C {lab_pin.sym} 1020 880 0 0 {name=l50 lab=P1}
C {lab_pin.sym} 1060 910 2 0 {name=l51 lab=BN}
C {lab_pin.sym} 1060 880 2 0 {name=l52 lab=VSS}
T {input TG, n side (same as MTIP)} 1100 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 880 0 0 {name=MTINP W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 910 2 0 {name=l53 lab=VINN}
C {lab_pin.sym} 1540 880 0 0 {name=l54 lab=P1B}
C {lab_pin.sym} 1580 850 2 0 {name=l55 lab=BN}
C {lab_pin.sym} 1580 880 2 0 {name=l56 lab=VDD}
T {PMOS half of MTIN (low-Vt, L 0.35), 2x the NMOS width} 1620 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MRNN W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 2 0 {name=l57 lab=BN}
C {lab_pin.sym} -20 1100 0 0 {name=l58 lab=DP2}
C {lab_pin.sym} 20 1130 2 0 {name=l59 lab=VREFN}
C {lab_pin.sym} 20 1100 2 0 {name=l60 lab=VSS}
T {VREFN to Cs1n when d*phi2 (same as MRNP)} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1100 0 0 {name=MRPN W=5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1130 2 0 {name=l61 lab=BN}
C {lab_pin.sym} 500 1100 0 0 {name=l62 lab=NP2B}
C {lab_pin.sym} 540 1070 2 0 {name=l63 lab=VREFP}
C {lab_pin.sym} 540 1100 2 0 {name=l64 lab=VDD}
T {VREFP to Cs1n when /d*phi2 (same as MRPP)} 580 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=MT1N W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1070 2 0 {name=l65 lab=TN}
C {lab_pin.sym} 1020 1100 0 0 {name=l66 lab=P1E}
C {lab_pin.sym} 1060 1130 2 0 {name=l67 lab=VCMI}
C {lab_pin.sym} 1060 1100 2 0 {name=l68 lab=VSS}
T {top plate to VCMI in phi1e (same as MT1P)} 1100 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1100 0 0 {name=MT2N W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1070 2 0 {name=l69 lab=TN}
C {lab_pin.sym} 1540 1100 0 0 {name=l70 lab=P2E}
C {lab_pin.sym} 1580 1130 2 0 {name=l71 lab=SUMP}
C {lab_pin.sym} 1580 1100 2 0 {name=l72 lab=VSS}
T {top plate to SUMP in phi2e} 1620 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MCS1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 2 0 {name=l73 lab=SUMP}
C {lab_pin.sym} -20 1320 0 0 {name=l74 lab=SUMCL}
C {lab_pin.sym} 20 1350 2 0 {name=l75 lab=VCMI}
C {lab_pin.sym} 20 1320 2 0 {name=l76 lab=VSS}
T {SUMCL: SUMP to VCMI in PD/wake} 60 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=MCS2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1290 2 0 {name=l77 lab=SUMN}
C {lab_pin.sym} 500 1320 0 0 {name=l78 lab=SUMCL}
C {lab_pin.sym} 540 1350 2 0 {name=l79 lab=VCMI}
C {lab_pin.sym} 540 1320 2 0 {name=l80 lab=VSS}
T {SUMCL: SUMN to VCMI} 580 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1320 0 0 {name=MCO1N W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1290 2 0 {name=l81 lab=OUTP}
C {lab_pin.sym} 1020 1320 0 0 {name=l82 lab=OUTCL}
C {lab_pin.sym} 1060 1350 2 0 {name=l83 lab=VCM}
C {lab_pin.sym} 1060 1320 2 0 {name=l84 lab=VSS}
T {OUTCL: OUTP to VCM, low-Vt TG as the input TG} 1100 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1320 0 0 {name=MCO1P W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1350 2 0 {name=l85 lab=OUTP}
C {lab_pin.sym} 1540 1320 0 0 {name=l86 lab=OUTCLB}
C {lab_pin.sym} 1580 1290 2 0 {name=l87 lab=VCM}
C {lab_pin.sym} 1580 1320 2 0 {name=l88 lab=VDD}
T {PMOS half of MCO1 (low-Vt, L 0.35), 2x the NMOS width} 1620 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1540 0 0 {name=MCO2N W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1510 2 0 {name=l89 lab=OUTN}
C {lab_pin.sym} -20 1540 0 0 {name=l90 lab=OUTCL}
C {lab_pin.sym} 20 1570 2 0 {name=l91 lab=VCM}
C {lab_pin.sym} 20 1540 2 0 {name=l92 lab=VSS}
T {OUTCL: OUTN to VCM (same as MCO1)} 60 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1540 0 0 {name=MCO2P W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1570 2 0 {name=l93 lab=OUTN}
C {lab_pin.sym} 500 1540 0 0 {name=l94 lab=OUTCLB}
C {lab_pin.sym} 540 1510 2 0 {name=l95 lab=VCM}
C {lab_pin.sym} 540 1540 2 0 {name=l96 lab=VDD}
T {PMOS half of MCO2 (low-Vt, L 0.35), 2x the NMOS width} 580 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1540 0 0 {name=MSHN W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1510 2 0 {name=l97 lab=OUTP}
C {lab_pin.sym} 1020 1540 0 0 {name=l98 lab=OUTSH}
C {lab_pin.sym} 1060 1570 2 0 {name=l99 lab=OUTN}
C {lab_pin.sym} 1060 1540 2 0 {name=l100 lab=VSS}
T {OUTSH: shorts OUTP to OUTN, CM left to the CMFB (wake cycles 9-16)} 1100 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1540 0 0 {name=MSHP W=10 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1570 2 0 {name=l101 lab=OUTP}
C {lab_pin.sym} 1540 1540 0 0 {name=l102 lab=OUTSHB}
C {lab_pin.sym} 1580 1510 2 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 1580 1540 2 0 {name=l104 lab=VDD}
T {PMOS half of MSH (low-Vt, L 0.35), 2x the NMOS width} 1620 1520 0 0 0.2 0.2 {}
