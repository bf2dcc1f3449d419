v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
clkgen.sch: two-phase clock, DAC steering, wake counter
============================================================} -1600 -880 0 0 0.4 0.4 {}
C {iopin.sym} -1600 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1600 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1600 -520 0 0 {name=p3 lab=CLK}
C {ipin.sym} -1600 -480 0 0 {name=p4 lab=PD}
C {ipin.sym} -1600 -440 0 0 {name=p5 lab=D}
C {opin.sym} -1400 -400 0 0 {name=p6 lab=P1}
C {opin.sym} -1400 -360 0 0 {name=p7 lab=P1B}
C {opin.sym} -1400 -320 0 0 {name=p8 lab=P1E}
C {opin.sym} -1400 -280 0 0 {name=p9 lab=P2}
C {opin.sym} -1400 -240 0 0 {name=p10 lab=P2B}
C {opin.sym} -1400 -200 0 0 {name=p11 lab=P2E}
C {opin.sym} -1400 -160 0 0 {name=p12 lab=DP2}
C {opin.sym} -1400 -120 0 0 {name=p13 lab=DP2B}
C {opin.sym} -1400 -80 0 0 {name=p14 lab=NP2}
C {opin.sym} -1400 -40 0 0 {name=p15 lab=NP2B}
C {opin.sym} -1400 0 0 0 {name=p16 lab=CKC}
C {opin.sym} -1400 40 0 0 {name=p17 lab=RST}
C {opin.sym} -1400 80 0 0 {name=p18 lab=SUMCL}
C {opin.sym} -1400 120 0 0 {name=p19 lab=OUTCL}
C {opin.sym} -1400 160 0 0 {name=p20 lab=OUTCLB}
C {opin.sym} -1400 200 0 0 {name=p21 lab=OUTSH}
C {opin.sym} -1400 240 0 0 {name=p22 lab=OUTSHB}
C {opin.sym} -1400 280 0 0 {name=p23 lab=PRE}
C {opin.sym} -1400 320 0 0 {name=p24 lab=PREB}
C {opin.sym} -1400 360 0 0 {name=p25 lab=BS}
C {opin.sym} -1400 400 0 0 {name=p26 lab=RDY}
T {phase 1 (CLK low)} -900 -650 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} -1100 -500 0 0 {name=xclkb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -1140 -500 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -1060 -500 2 0 {name=l2 lab=CLKB}
T {inv_1: CLKB for the phase-1 NAND4 and CKC} -1160 -425 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} -800 -500 0 0 {name=xan1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -860 -560 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} -860 -520 0 0 {name=l4 lab=PDB}
C {lab_pin.sym} -860 -480 0 0 {name=l5 lab=DP2B}
C {lab_pin.sym} -860 -440 0 0 {name=l6 lab=NP2B}
C {lab_pin.sym} -740 -500 2 0 {name=l7 lab=AN1}
T {nand4_1: 4-high NMOS stack, slow fall of AN1 (phase-1 start)} -860 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 -480 0 0 {name=CA1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} -650 -510 2 0 {name=l8 lab=AN1}
C {lab_pin.sym} -650 -450 2 0 {name=l9 lab=VSS}
T {12x12 um, 0.30 pF: non-overlap gap, 3.8 ns at ff, 85 C} -590 -500 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} -300 -500 0 0 {name=xl1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -360 -560 0 0 {name=l10 lab=AN1}
C {lab_pin.sym} -360 -520 0 0 {name=l11 lab=AN1}
C {lab_pin.sym} -360 -480 0 0 {name=l12 lab=AN1}
C {lab_pin.sym} -360 -440 0 0 {name=l13 lab=AN1}
C {lab_pin.sym} -240 -500 2 0 {name=l14 lab=L1}
T {nand4_1, inputs tied: L1 = not AN1, late end of P1} -360 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 -480 0 0 {name=CL1 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -510 2 0 {name=l15 lab=L1}
C {lab_pin.sym} -150 -450 2 0 {name=l16 lab=VSS}
T {9x9 um, 0.17 pF: P1E/CKC lead over P1, ~3.5 ns at ff} -90 -500 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_4.sym} 200 -600 0 0 {name=xp1e VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 -620 0 0 {name=l17 lab=AN1}
C {lab_pin.sym} 140 -580 0 0 {name=l18 lab=L1}
C {lab_pin.sym} 260 -600 2 0 {name=l19 lab=P1E}
T {and2b_4: P1E = L1 and not AN1, falls early} 140 -525 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_2.sym} 200 -400 0 0 {name=xckc VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 -440 0 0 {name=l20 lab=CLKB}
C {lab_pin.sym} 140 -400 0 0 {name=l21 lab=L1}
C {lab_pin.sym} 140 -360 0 0 {name=l22 lab=RDY}
C {lab_pin.sym} 260 -400 2 0 {name=l23 lab=CKC}
T {and3_2: CKC = CLKB.L1.RDY, ends at the CLK edge, no runt} 140 -325 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 600 -600 0 0 {name=xp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 -600 0 0 {name=l24 lab=L1}
C {lab_pin.sym} 640 -600 2 0 {name=l25 lab=P1}
T {buf_8: 0.2 pF of TG gates, edges < 1 ns} 540 -525 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 900 -600 0 0 {name=xp1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 -600 0 0 {name=l26 lab=P1}
C {lab_pin.sym} 940 -600 2 0 {name=l27 lab=P1B}
T {inv_8: P1B, 0.2 pF of PMOS gates} 840 -525 0 0 0.2 0.2 {}
T {phase 2 (CLK high)} -900 -150 0 0 0.4 0.4 {}
C {sky130_stdcells/nand4_1.sym} -800 0 0 0 {name=xan2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -860 -60 0 0 {name=l28 lab=CLK}
C {lab_pin.sym} -860 -20 0 0 {name=l29 lab=PDB}
C {lab_pin.sym} -860 20 0 0 {name=l30 lab=P1B}
C {lab_pin.sym} -860 60 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -740 0 2 0 {name=l32 lab=AN2}
T {nand4_1, D tied high: slow fall of AN2 after P1B} -860 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -650 20 0 0 {name=CA2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} -650 -10 2 0 {name=l33 lab=AN2}
C {lab_pin.sym} -650 50 2 0 {name=l34 lab=VSS}
T {12x12 um (0.30 pF): non-overlap gap phi1 -> phi2} -590 0 0 0 0.2 0.2 {}
C {sky130_stdcells/nand4_1.sym} -300 0 0 0 {name=xl2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -360 -60 0 0 {name=l35 lab=AN2}
C {lab_pin.sym} -360 -20 0 0 {name=l36 lab=AN2}
C {lab_pin.sym} -360 20 0 0 {name=l37 lab=AN2}
C {lab_pin.sym} -360 60 0 0 {name=l38 lab=AN2}
C {lab_pin.sym} -240 0 2 0 {name=l39 lab=L2}
T {nand4_1, inputs tied: L2 = not AN2, late end of P2} -360 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 20 0 0 {name=CL2 model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {lab_pin.sym} -150 -10 2 0 {name=l40 lab=L2}
C {lab_pin.sym} -150 50 2 0 {name=l41 lab=VSS}
T {9x9 um (0.17 pF): P2E lead over P2 ~3.5 ns at ff} -90 0 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_4.sym} 200 -100 0 0 {name=xp2e VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 -120 0 0 {name=l42 lab=AN2}
C {lab_pin.sym} 140 -80 0 0 {name=l43 lab=L2}
C {lab_pin.sym} 260 -100 2 0 {name=l44 lab=P2E}
T {and2b_4: P2E, falls early with AN2; ~8 NMOS gates + 0.1 pF} 140 -25 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_8.sym} 200 100 0 0 {name=xp2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 100 0 0 {name=l45 lab=L2}
C {lab_pin.sym} 240 100 2 0 {name=l46 lab=P2}
T {buf_8: 0.2 pF of TG gates, edges < 1 ns at every corner} 140 175 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_8.sym} 500 100 0 0 {name=xp2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 100 0 0 {name=l47 lab=P2}
C {lab_pin.sym} 540 100 2 0 {name=l48 lab=P2B}
T {inv_8 after P2: 0.2 pF of PMOS gates} 440 175 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_2.sym} 200 300 0 0 {name=xdp2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 280 0 0 {name=l49 lab=P2}
C {lab_pin.sym} 140 320 0 0 {name=l50 lab=D}
C {lab_pin.sym} 260 300 2 0 {name=l51 lab=DP2}
T {and2_2: DP2 = D.phi2, ends after P2} 140 375 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 500 300 0 0 {name=xdp2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 300 0 0 {name=l52 lab=DP2}
C {lab_pin.sym} 540 300 2 0 {name=l53 lab=DP2B}
T {inv_2 after DP2: DP2B high means DP2 low (fed back to phase 1)} 440 375 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_2.sym} 200 500 0 0 {name=xnp2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 480 0 0 {name=l54 lab=D}
C {lab_pin.sym} 140 520 0 0 {name=l55 lab=P2}
C {lab_pin.sym} 260 500 2 0 {name=l56 lab=NP2}
T {and2b_2 after P2: NP2 = /D.phi2; ~4 NMOS DAC gates} 140 575 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 500 500 0 0 {name=xnp2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 500 0 0 {name=l57 lab=NP2}
C {lab_pin.sym} 540 500 2 0 {name=l58 lab=NP2B}
T {inv_2 after NP2: NP2B high means NP2 low (fed back to phase 1)} 440 575 0 0 0.2 0.2 {}
T {wake counter: S8 at 8 CLK rises from PD fall, RDY at 16} -900 650 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_2.sym} -1100 800 0 0 {name=xpdb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -1140 800 0 0 {name=l59 lab=PD}
C {lab_pin.sym} -1060 800 2 0 {name=l60 lab=PDB}
T {inv_2: PDB resets the 5 flops and gates both phases (7 loads)} -1160 875 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} -800 800 0 0 {name=xcg VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -860 780 0 0 {name=l61 lab=RDY}
C {lab_pin.sym} -860 820 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} -740 800 2 0 {name=l63 lab=CKG}
T {and2b_1: counter clock stops once RDY = 1} -860 875 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} -450 800 0 0 {name=xf0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -540 780 0 0 {name=l64 lab=CKG}
C {lab_pin.sym} -540 800 0 0 {name=l65 lab=Q0N}
C {lab_pin.sym} -540 820 0 0 {name=l66 lab=PDB}
C {lab_pin.sym} -360 780 2 0 {name=l67 lab=Q0}
C {lab_pin.sym} -360 800 2 0 {name=l68 lab=Q0N}
T {dfrbp_1 toggle: bit 0} -510 875 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} -50 800 0 0 {name=xf1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 780 0 0 {name=l69 lab=Q0N}
C {lab_pin.sym} -140 800 0 0 {name=l70 lab=Q1N}
C {lab_pin.sym} -140 820 0 0 {name=l71 lab=PDB}
C {lab_pin.sym} 40 780 2 0 {name=l72 lab=Q1}
C {lab_pin.sym} 40 800 2 0 {name=l73 lab=Q1N}
T {dfrbp_1 toggle: bit 1 (ripple)} -110 875 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} 350 800 0 0 {name=xf2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 780 0 0 {name=l74 lab=Q1N}
C {lab_pin.sym} 260 800 0 0 {name=l75 lab=Q2N}
C {lab_pin.sym} 260 820 0 0 {name=l76 lab=PDB}
C {lab_pin.sym} 440 780 2 0 {name=l77 lab=Q2}
C {lab_pin.sym} 440 800 2 0 {name=l78 lab=Q2N}
T {dfrbp_1 toggle: bit 2; Q2N rises at counts 8 and 16} 290 875 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_1.sym} -450 1100 0 0 {name=xf3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -540 1080 0 0 {name=l79 lab=Q2N}
C {lab_pin.sym} -540 1100 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} -540 1120 0 0 {name=l81 lab=PDB}
C {lab_pin.sym} -360 1080 2 0 {name=l82 lab=OUTCLB}
C {lab_pin.sym} -360 1100 2 0 {name=l83 lab=OUTCL}
T {dfrbp_1: S8 (= OUTCLB) set at count 8, held} -510 1175 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrbp_2.sym} -50 1100 0 0 {name=xf4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -140 1080 0 0 {name=l84 lab=Q2N}
C {lab_pin.sym} -140 1100 0 0 {name=l85 lab=OUTCLB}
C {lab_pin.sym} -140 1120 0 0 {name=l86 lab=PDB}
C {lab_pin.sym} 40 1080 2 0 {name=l87 lab=RDY}
C {lab_pin.sym} 40 1100 2 0 {name=l88 lab=RST}
T {dfrbp_2: RDY at count 16; Q_N = RST} -110 1175 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1100 0 0 {name=xpre VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1100 0 0 {name=l89 lab=OUTCLB}
C {lab_pin.sym} 440 1100 2 0 {name=l90 lab=PRE}
T {inv_1: PRE = not S8 (CMFB preset, wake only)} 340 1175 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1250 0 0 {name=xpreb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 360 1250 0 0 {name=l91 lab=OUTCL}
C {lab_pin.sym} 440 1250 2 0 {name=l92 lab=PREB}
T {inv_1: PREB = S8} 340 1325 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} -450 1400 0 0 {name=xosh VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -510 1380 0 0 {name=l93 lab=RDY}
C {lab_pin.sym} -510 1420 0 0 {name=l94 lab=OUTCLB}
C {lab_pin.sym} -390 1400 2 0 {name=l95 lab=OUTSH}
T {and2b_1: OUTSH = S8 and not RDY (cycles 9-16)} -510 1475 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2b_1.sym} -50 1400 0 0 {name=xoshb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -110 1380 0 0 {name=l96 lab=RDY}
C {lab_pin.sym} -110 1420 0 0 {name=l97 lab=OUTCLB}
C {lab_pin.sym} 10 1400 2 0 {name=l98 lab=OUTSHB}
T {nand2b_1: OUTSHB, complement of OUTSH} -110 1475 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 350 1400 0 0 {name=xsum VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 1400 0 0 {name=l99 lab=RDY}
C {lab_pin.sym} 390 1400 2 0 {name=l100 lab=SUMCL}
T {inv_2: SUMCL = not RDY (4 summing-node clamps)} 290 1475 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_2.sym} 650 1400 0 0 {name=xbs VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 590 1380 0 0 {name=l101 lab=D}
C {lab_pin.sym} 590 1420 0 0 {name=l102 lab=RDY}
C {lab_pin.sym} 710 1400 2 0 {name=l103 lab=BS}
T {and2_2: BS = D.RDY, 0 in power-down; x2 for the ~50 fF pin load} 590 1475 0 0 0.2 0.2 {}
T {estimated wire loads: phase lines 10-15 fF, local lines 5 fF} -800 1700 0 0 0.3 0.3 {}
C {devices/capa.sym} -800 1800 0 0 {name=Cw1 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -800 1770 2 0 {name=l104 lab=P1}
C {lab_pin.sym} -800 1830 2 0 {name=l105 lab=VSS}
T {estimated wire load} -740 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} -640 1800 0 0 {name=Cw2 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -640 1770 2 0 {name=l106 lab=P1B}
C {lab_pin.sym} -640 1830 2 0 {name=l107 lab=VSS}
T {estimated wire load} -580 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} -480 1800 0 0 {name=Cw3 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -480 1770 2 0 {name=l108 lab=P2}
C {lab_pin.sym} -480 1830 2 0 {name=l109 lab=VSS}
T {estimated wire load} -420 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} -320 1800 0 0 {name=Cw4 m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -320 1770 2 0 {name=l110 lab=P2B}
C {lab_pin.sym} -320 1830 2 0 {name=l111 lab=VSS}
T {estimated wire load} -260 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} -160 1800 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -160 1770 2 0 {name=l112 lab=P1E}
C {lab_pin.sym} -160 1830 2 0 {name=l113 lab=VSS}
T {estimated wire load} -100 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1800 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1770 2 0 {name=l114 lab=P2E}
C {lab_pin.sym} 0 1830 2 0 {name=l115 lab=VSS}
T {estimated wire load} 60 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 1800 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 1770 2 0 {name=l116 lab=DP2}
C {lab_pin.sym} 160 1830 2 0 {name=l117 lab=VSS}
T {estimated wire load} 220 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1800 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1770 2 0 {name=l118 lab=DP2B}
C {lab_pin.sym} 320 1830 2 0 {name=l119 lab=VSS}
T {estimated wire load} 380 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 1800 0 0 {name=Cw9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 1770 2 0 {name=l120 lab=NP2}
C {lab_pin.sym} 480 1830 2 0 {name=l121 lab=VSS}
T {estimated wire load} 540 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1800 0 0 {name=Cw10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1770 2 0 {name=l122 lab=NP2B}
C {lab_pin.sym} 640 1830 2 0 {name=l123 lab=VSS}
T {estimated wire load} 700 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1800 0 0 {name=Cw11 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1770 2 0 {name=l124 lab=CKC}
C {lab_pin.sym} 800 1830 2 0 {name=l125 lab=VSS}
T {estimated wire load} 860 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} -800 1950 0 0 {name=Cw12 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -800 1920 2 0 {name=l126 lab=RST}
C {lab_pin.sym} -800 1980 2 0 {name=l127 lab=VSS}
T {estimated wire load} -740 1930 0 0 0.2 0.2 {}
C {devices/capa.sym} -640 1950 0 0 {name=Cw13 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -640 1920 2 0 {name=l128 lab=SUMCL}
C {lab_pin.sym} -640 1980 2 0 {name=l129 lab=VSS}
T {estimated wire load} -580 1930 0 0 0.2 0.2 {}
C {devices/capa.sym} -480 1950 0 0 {name=Cw14 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -480 1920 2 0 {name=l130 lab=OUTCL}
C {lab_pin.sym} -480 1980 2 0 {name=l131 lab=VSS}
T {estimated wire load} -420 1930 0 0 0.2 0.2 {}
C {devices/capa.sym} -320 1950 0 0 {name=Cw15 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -320 1920 2 0 {name=l132 lab=OUTCLB}
C {lab_pin.sym} -320 1980 2 0 {name=l133 lab=VSS}
T {estimated wire load} -260 1930 0 0 0.2 0.2 {}
C {devices/capa.sym} -160 1950 0 0 {name=Cw16 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -160 1920 2 0 {name=l134 lab=OUTSH}
C {lab_pin.sym} -160 1980 2 0 {name=l135 lab=VSS}
T {estimated wire load} -100 1930 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1950 0 0 {name=Cw17 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1920 2 0 {name=l136 lab=OUTSHB}
C {lab_pin.sym} 0 1980 2 0 {name=l137 lab=VSS}
T {estimated wire load} 60 1930 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 1950 0 0 {name=Cw18 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 1920 2 0 {name=l138 lab=PRE}
C {lab_pin.sym} 160 1980 2 0 {name=l139 lab=VSS}
T {estimated wire load} 220 1930 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 1950 0 0 {name=Cw19 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1920 2 0 {name=l140 lab=PREB}
C {lab_pin.sym} 320 1980 2 0 {name=l141 lab=VSS}
T {estimated wire load} 380 1930 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 1950 0 0 {name=Cw20 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 1920 2 0 {name=l142 lab=BS}
C {lab_pin.sym} 480 1980 2 0 {name=l143 lab=VSS}
T {estimated wire load} 540 1930 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 1950 0 0 {name=Cw21 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1920 2 0 {name=l144 lab=RDY}
C {lab_pin.sym} 640 1980 2 0 {name=l145 lab=VSS}
T {estimated wire load} 700 1930 0 0 0.2 0.2 {}
