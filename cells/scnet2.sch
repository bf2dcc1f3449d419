v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
scnet2.sch: second integrator's switched-capacitor network, a2 = 1/2
============================================================} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=INN}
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
C {ipin.sym} -700 200 0 0 {name=p16 lab=P2}
C {ipin.sym} -700 240 0 0 {name=p17 lab=P2B}
C {ipin.sym} -700 280 0 0 {name=p18 lab=P2E}
C {ipin.sym} -700 320 0 0 {name=p19 lab=DP2}
C {ipin.sym} -700 360 0 0 {name=p20 lab=DP2B}
C {ipin.sym} -700 400 0 0 {name=p21 lab=NP2}
C {ipin.sym} -700 440 0 0 {name=p22 lab=NP2B}
C {ipin.sym} -700 480 0 0 {name=p23 lab=SUMCL}
C {ipin.sym} -700 520 0 0 {name=p24 lab=OUTCL}
C {ipin.sym} -700 560 0 0 {name=p25 lab=OUTCLB}
C {ipin.sym} -700 600 0 0 {name=p26 lab=OUTSH}
C {ipin.sym} -700 640 0 0 {name=p27 lab=OUTSHB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS2P model=cap_mim_m3_1 W=11.03 L=11.03 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 2 0 {name=l1 lab=TP}
C {lab_pin.sym} 0 30 2 0 {name=l2 lab=BP}
T {Cs2p 0.5 pF: 2 units of 0.25 pF, a2 = 2/4} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CS2N model=cap_mim_m3_1 W=11.03 L=11.03 MF=2 spiceprefix=X}
C {lab_pin.sym} 520 -30 2 0 {name=l3 lab=TN}
C {lab_pin.sym} 520 30 2 0 {name=l4 lab=BN}
T {Cs2n 0.5 pF (mirror)} 580 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CD2P model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 2 0 {name=l5 lab=TP}
C {lab_pin.sym} 1040 30 2 0 {name=l6 lab=DP}
T {Cd2p 0.25 pF: 1 unit, b2 = 1/4; shares the top plate with Cs2p} 1100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CD2N model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -30 2 0 {name=l7 lab=TN}
C {lab_pin.sym} 1560 30 2 0 {name=l8 lab=DN}
T {Cd2n 0.25 pF (mirror)} 1620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=CI2P model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 190 2 0 {name=l9 lab=SUMN}
C {lab_pin.sym} 0 250 2 0 {name=l10 lab=OUTP}
T {Ci2p 1 pF: 4 units; bottom plate on the driven output} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 220 0 0 {name=CI2N model=cap_mim_m3_1 W=11.03 L=11.03 MF=4 spiceprefix=X}
C {lab_pin.sym} 520 190 2 0 {name=l11 lab=SUMP}
C {lab_pin.sym} 520 250 2 0 {name=l12 lab=OUTN}
T {Ci2n 1 pF (mirror)} 580 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 220 0 0 {name=CWBP m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 190 2 0 {name=l13 lab=BP}
C {lab_pin.sym} 1040 250 2 0 {name=l14 lab=VSS}
T {estimated bottom-plate parasitic of Cs2p (10 %) + wire} 1100 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 220 0 0 {name=CWBN m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 190 2 0 {name=l15 lab=BN}
C {lab_pin.sym} 1560 250 2 0 {name=l16 lab=VSS}
T {estimated bottom-plate parasitic of Cs2n (10 %) + wire} 1620 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 440 0 0 {name=CWDP m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 410 2 0 {name=l17 lab=DP}
C {lab_pin.sym} 0 470 2 0 {name=l18 lab=VSS}
T {estimated bottom-plate parasitic of Cd2p (10 %)} 60 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 440 0 0 {name=CWDN m=1 value=25f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 410 2 0 {name=l19 lab=DN}
C {lab_pin.sym} 520 470 2 0 {name=l20 lab=VSS}
T {estimated bottom-plate parasitic of Cd2n (10 %)} 580 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 440 0 0 {name=CWOP m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 410 2 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 1040 470 2 0 {name=l22 lab=VSS}
T {estimated bottom-plate parasitic of Ci2p (10 %) and wire} 1100 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 440 0 0 {name=CWON m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 410 2 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 1560 470 2 0 {name=l24 lab=VSS}
T {estimated bottom-plate parasitic of Ci2n (10 %) and wire} 1620 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 660 0 0 {name=CWTP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 630 2 0 {name=l25 lab=TP}
C {lab_pin.sym} 0 690 2 0 {name=l26 lab=VSS}
T {estimated wire load, top plate} 60 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 660 0 0 {name=CWTN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 630 2 0 {name=l27 lab=TN}
C {lab_pin.sym} 520 690 2 0 {name=l28 lab=VSS}
T {estimated wire load, top plate} 580 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 660 0 0 {name=CWSP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 630 2 0 {name=l29 lab=SUMP}
C {lab_pin.sym} 1040 690 2 0 {name=l30 lab=VSS}
T {estimated wire load, summing node} 1100 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 660 0 0 {name=CWSN m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 630 2 0 {name=l31 lab=SUMN}
C {lab_pin.sym} 1560 690 2 0 {name=l32 lab=VSS}
T {estimated wire load, summing node} 1620 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 880 0 0 {name=MTIPN W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 850 2 0 {name=l33 lab=INP}
C {lab_pin.sym} -20 880 0 0 {name=l34 lab=P1}
C {lab_pin.sym} 20 910 2 0 {name=l35 lab=BP}
C {lab_pin.sym} 20 880 2 0 {name=l36 lab=VSS}
T {Cs2p to INP (y1) in phi1: TG 1.5/0.15 + 3/0.35, Ron*C ~3.6 ns} 60 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 880 0 0 {name=MTIPP W=3 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 910 2 0 {name=l37 lab=INP}
C {lab_pin.sym} 500 880 0 0 {name=l38 lab=P1B}
C {lab_pin.sym} 540 850 2 0 {name=l39 lab=BP}
C {lab_pin.sym} 540 880 2 0 {name=l40 lab=VDD}
T {PMOS half of MTIP (low-Vt, L 0.35), 2x the NMOS width} 580 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 880 0 0 {name=MTCPN W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 850 2 0 {name=l41 lab=VCM}
C {lab_pin.sym} 1020 880 0 0 {name=l42 lab=P2}
C {lab_pin.sym} 1060 910 2 0 {name=l43 lab=BP}
C {lab_pin.sym} 1060 880 2 0 {name=l44 lab=VSS}
T {Cs2p to VCM in phi2 (same as MTIP)} 1100 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 880 0 0 {name=MTCPP W=3 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 910 2 0 {name=l45 lab=VCM}
C {lab_pin.sym} 1540 880 0 0 {name=l46 lab=P2B}
C {lab_pin.sym} 1580 850 2 0 {name=l47 lab=BP}
C {lab_pin.sym} 1580 880 2 0 {name=l48 lab=VDD}
T {PMOS half of MTCP (low-Vt, L 0.35), 2x the NMOS width} 1620 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=MTDPN W=0.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1070 2 0 {name=l49 lab=VCM}
C {lab_pin.sym} -20 1100 0 0 {name=l50 lab=P1}
C {lab_pin.sym} 20 1130 2 0 {name=l51 lab=DP}
C {lab_pin.sym} 20 1100 2 0 {name=l52 lab=VSS}
T {Cd2p to VCM in phi1 (reset to zero differential): scaled to 0.25 pF} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1100 0 0 {name=MTDPP W=1.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1130 2 0 {name=l53 lab=VCM}
C {lab_pin.sym} 500 1100 0 0 {name=l54 lab=P1B}
C {lab_pin.sym} 540 1070 2 0 {name=l55 lab=DP}
C {lab_pin.sym} 540 1100 2 0 {name=l56 lab=VDD}
T {PMOS half of MTDP (low-Vt, L 0.35), 2x the NMOS width} 580 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1100 0 0 {name=MRPP W=0.65 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1130 2 0 {name=l57 lab=DP}
C {lab_pin.sym} 1020 1100 0 0 {name=l58 lab=DP2B}
C {lab_pin.sym} 1060 1070 2 0 {name=l59 lab=VREFP}
C {lab_pin.sym} 1060 1100 2 0 {name=l60 lab=VDD}
T {VREFP to Cd2p when d*phi2: low-Vt PMOS scaled to 0.25 pF} 1100 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1100 0 0 {name=MRNP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1070 2 0 {name=l61 lab=DP}
C {lab_pin.sym} 1540 1100 0 0 {name=l62 lab=NP2}
C {lab_pin.sym} 1580 1130 2 0 {name=l63 lab=VREFN}
C {lab_pin.sym} 1580 1100 2 0 {name=l64 lab=VSS}
T {VREFN to Cd2p when /d*phi2: minimum NMOS, ~3 kOhm at 0.40 V} 1620 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MT1P W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 2 0 {name=l65 lab=TP}
C {lab_pin.sym} -20 1320 0 0 {name=l66 lab=P1E}
C {lab_pin.sym} 20 1350 2 0 {name=l67 lab=VCMI}
C {lab_pin.sym} 20 1320 2 0 {name=l68 lab=VSS}
T {shared top plate to VCMI in phi1e: NMOS 0.7/0.15} 60 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1320 0 0 {name=MT2P W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1290 2 0 {name=l69 lab=TP}
C {lab_pin.sym} 500 1320 0 0 {name=l70 lab=P2E}
C {lab_pin.sym} 540 1350 2 0 {name=l71 lab=SUMN}
C {lab_pin.sym} 540 1320 2 0 {name=l72 lab=VSS}
T {shared top plate to SUMN in phi2e} 580 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1320 0 0 {name=MTINN W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1290 2 0 {name=l73 lab=INN}
C {lab_pin.sym} 1020 1320 0 0 {name=l74 lab=P1}
C {lab_pin.sym} 1060 1350 2 0 {name=l75 lab=BN}
C {lab_pin.sym} 1060 1320 2 0 {name=l76 lab=VSS}
T {Cs2n to INN in phi1 (same as MTIP)} 1100 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1320 0 0 {name=MTINP W=3 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1350 2 0 {name=l77 lab=INN}
C {lab_pin.sym} 1540 1320 0 0 {name=l78 lab=P1B}
C {lab_pin.sym} 1580 1290 2 0 {name=l79 lab=BN}
C {lab_pin.sym} 1580 1320 2 0 {name=l80 lab=VDD}
T {PMOS half of MTIN (low-Vt, L 0.35), 2x the NMOS width} 1620 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1540 0 0 {name=MTCNN W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1510 2 0 {name=l81 lab=VCM}
C {lab_pin.sym} -20 1540 0 0 {name=l82 lab=P2}
C {lab_pin.sym} 20 1570 2 0 {name=l83 lab=BN}
C {lab_pin.sym} 20 1540 2 0 {name=l84 lab=VSS}
T {Cs2n to VCM in phi2} 60 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1540 0 0 {name=MTCNP W=3 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1570 2 0 {name=l85 lab=VCM}
C {lab_pin.sym} 500 1540 0 0 {name=l86 lab=P2B}
C {lab_pin.sym} 540 1510 2 0 {name=l87 lab=BN}
C {lab_pin.sym} 540 1540 2 0 {name=l88 lab=VDD}
T {PMOS half of MTCN (low-Vt, L 0.35), 2x the NMOS width} 580 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1540 0 0 {name=MTDNN W=0.75 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1510 2 0 {name=l89 lab=VCM}
C {lab_pin.sym} 1020 1540 0 0 {name=l90 lab=P1}
C {lab_pin.sym} 1060 1570 2 0 {name=l91 lab=DN}
C {lab_pin.sym} 1060 1540 2 0 {name=l92 lab=VSS}
T {Cd2n to VCM in phi1} 1100 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1540 0 0 {name=MTDNP W=1.5 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1570 2 0 {name=l93 lab=VCM}
C {lab_pin.sym} 1540 1540 0 0 {name=l94 lab=P1B}
C {lab_pin.sym} 1580 1510 2 0 {name=l95 lab=DN}
C {lab_pin.sym} 1580 1540 2 0 {name=l96 lab=VDD}
T {PMOS half of MTDN (low-Vt, L 0.35), 2x the NMOS width} 1620 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MRNN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 2 0 {name=l97 lab=DN}
C {lab_pin.sym} -20 1760 0 0 {name=l98 lab=DP2}
C {lab_pin.sym} 20 1790 2 0 {name=l99 lab=VREFN}
C {lab_pin.sym} 20 1760 2 0 {name=l100 lab=VSS}
T {VREFN to Cd2n when d*phi2 (same as MRNP)} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1760 0 0 {name=MRPN W=0.65 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1790 2 0 {name=l101 lab=DN}
C {lab_pin.sym} 500 1760 0 0 {name=l102 lab=NP2B}
C {lab_pin.sym} 540 1730 2 0 {name=l103 lab=VREFP}
C {lab_pin.sym} 540 1760 2 0 {name=l104 lab=VDD}
T {VREFP to Cd2n when /d*phi2 (same as MRPP)} 580 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1760 0 0 {name=MT1N W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1730 2 0 {name=l105 lab=TN}
C {lab_pin.sym} 1020 1760 0 0 {name=l106 lab=P1E}
C {lab_pin.sym} 1060 1790 2 0 {name=l107 lab=VCMI}
C {lab_pin.sym} 1060 1760 2 0 {name=l108 lab=VSS}
T {shared top plate to VCMI in phi1e} 1100 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1760 0 0 {name=MT2N W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1730 2 0 {name=l109 lab=TN}
C {lab_pin.sym} 1540 1760 0 0 {name=l110 lab=P2E}
C {lab_pin.sym} 1580 1790 2 0 {name=l111 lab=SUMP}
C {lab_pin.sym} 1580 1760 2 0 {name=l112 lab=VSS}
T {shared top plate to SUMP in phi2e} 1620 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MCS1 W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 2 0 {name=l113 lab=SUMP}
C {lab_pin.sym} -20 1980 0 0 {name=l114 lab=SUMCL}
C {lab_pin.sym} 20 2010 2 0 {name=l115 lab=VCMI}
C {lab_pin.sym} 20 1980 2 0 {name=l116 lab=VSS}
T {SUMCL: SUMP to VCMI in PD/wake} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1980 0 0 {name=MCS2 W=0.7 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1950 2 0 {name=l117 lab=SUMN}
C {lab_pin.sym} 500 1980 0 0 {name=l118 lab=SUMCL}
C {lab_pin.sym} 540 2010 2 0 {name=l119 lab=VCMI}
C {lab_pin.sym} 540 1980 2 0 {name=l120 lab=VSS}
T {SUMCL: SUMN to VCMI} 580 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1980 0 0 {name=MCO1N W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1950 2 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 1020 1980 0 0 {name=l122 lab=OUTCL}
C {lab_pin.sym} 1060 2010 2 0 {name=l123 lab=VCM}
C {lab_pin.sym} 1060 1980 2 0 {name=l124 lab=VSS}
T {OUTCL: OUTP to VCM, low-Vt TG as the input TG} 1100 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1980 0 0 {name=MCO1P W=3.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2010 2 0 {name=l125 lab=OUTP}
C {lab_pin.sym} 1540 1980 0 0 {name=l126 lab=OUTCLB}
C {lab_pin.sym} 1580 1950 2 0 {name=l127 lab=VCM}
C {lab_pin.sym} 1580 1980 2 0 {name=l128 lab=VDD}
T {PMOS half of MCO1 (low-Vt, L 0.35), 2x the NMOS width} 1620 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=MCO2N W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 2 0 {name=l129 lab=OUTN}
C {lab_pin.sym} -20 2200 0 0 {name=l130 lab=OUTCL}
C {lab_pin.sym} 20 2230 2 0 {name=l131 lab=VCM}
C {lab_pin.sym} 20 2200 2 0 {name=l132 lab=VSS}
T {OUTCL: OUTN to VCM (same as MCO1)} 60 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2200 0 0 {name=MCO2P W=3.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2230 2 0 {name=l133 lab=OUTN}
C {lab_pin.sym} 500 2200 0 0 {name=l134 lab=OUTCLB}
C {lab_pin.sym} 540 2170 2 0 {name=l135 lab=VCM}
C {lab_pin.sym} 540 2200 2 0 {name=l136 lab=VDD}
T {PMOS half of MCO2 (low-Vt, L 0.35), 2x the NMOS width} 580 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 2200 0 0 {name=MSHN W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2170 2 0 {name=l137 lab=OUTP}
C {lab_pin.sym} 1020 2200 0 0 {name=l138 lab=OUTSH}
C {lab_pin.sym} 1060 2230 2 0 {name=l139 lab=OUTN}
C {lab_pin.sym} 1060 2200 2 0 {name=l140 lab=VSS}
T {OUTSH: shorts OUTP to OUTN, CM left to the CMFB (wake cycles 9-16)} 1100 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2200 0 0 {name=MSHP W=3.0 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2230 2 0 {name=l141 lab=OUTP}
C {lab_pin.sym} 1540 2200 0 0 {name=l142 lab=OUTSHB}
C {lab_pin.sym} 1580 2170 2 0 {name=l143 lab=OUTN}
C {lab_pin.sym} 1580 2200 2 0 {name=l144 lab=VDD}
T {PMOS half of MSH (low-Vt, L 0.35), 2x the NMOS width} 1620 2180 0 0 0.2 0.2 {}
