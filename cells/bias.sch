v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch: cascode bias from IREF, with power-down
============================================================} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -220 0 0 {name=p3 lab=IREF}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=PD}
C {opin.sym} -600 -140 0 0 {name=p5 lab=VBP}
C {opin.sym} -600 -100 0 0 {name=p6 lab=VBPC}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=8 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
T {IREF diode: 4 units of 8/4, 10 uA; L 4 for mirror accuracy} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MN2 W=8 L=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 2 0 {name=l5 lab=VBP}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=IRN}
C {lab_pin.sym} 480 30 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 480 0 2 0 {name=l8 lab=VSS}
T {sinks branch A: 4 units, 10 uA; Vdsat ~0.1 V; gate on IRN, off in PD} 520 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=MN3 W=8 L=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 2 0 {name=l9 lab=VBPC}
C {lab_pin.sym} 900 0 0 0 {name=l10 lab=IRN}
C {lab_pin.sym} 940 30 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 940 0 2 0 {name=l12 lab=VSS}
T {sinks branch B: 2 units = 5 uA for the cascode-gate diode} 980 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP1 W=4 L=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 2 0 {name=l13 lab=XA}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 20 190 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 220 2 0 {name=l16 lab=VDD}
T {main device: the unit 4/2 x4, 2.5 uA a unit; W 4 for Vdsat ~0.1 V below 2/2's (W3)} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 220 0 0 {name=MP1C W=4 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 250 2 0 {name=l17 lab=VBP}
C {lab_pin.sym} 440 220 0 0 {name=l18 lab=VBPC}
C {lab_pin.sym} 480 190 2 0 {name=l19 lab=XA}
C {lab_pin.sym} 480 220 2 0 {name=l20 lab=VDD}
T {cascode: the unit 4/0.5; drain is VBP (wide swing)} 520 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 220 0 0 {name=MP3 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 250 2 0 {name=l21 lab=VBPC}
C {lab_pin.sym} 900 220 0 0 {name=l22 lab=VBPC}
C {lab_pin.sym} 940 190 2 0 {name=l23 lab=VDD}
C {lab_pin.sym} 940 220 2 0 {name=l24 lab=VDD}
T {VBPC diode: 2/2 against the 4/2 unit, so every lower device sits >= 50 mV above Vdsat (W3)} 980 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MI1 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l25 lab=PDB}
C {lab_pin.sym} -20 440 0 0 {name=l26 lab=PD}
C {lab_pin.sym} 20 410 2 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 440 2 0 {name=l28 lab=VDD}
T {PD inverter pull-up: narrow and long, low leakage} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 440 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 410 2 0 {name=l29 lab=PDB}
C {lab_pin.sym} 440 440 0 0 {name=l30 lab=PD}
C {lab_pin.sym} 480 470 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 480 440 2 0 {name=l32 lab=VSS}
T {PD inverter pull-down} 520 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 440 0 0 {name=MND W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 410 2 0 {name=l33 lab=IRN}
C {lab_pin.sym} 900 440 0 0 {name=l34 lab=PD}
C {lab_pin.sym} 940 470 2 0 {name=l35 lab=VSS}
C {lab_pin.sym} 940 440 2 0 {name=l36 lab=VSS}
T {PD: the mirrors' gate line IRN to VSS; IREF still flows into MN1 and ota1's trim reference} 980 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 440 0 0 {name=MSW W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 410 2 0 {name=l49 lab=IREF}
C {lab_pin.sym} 1360 440 0 0 {name=l50 lab=PDB}
C {lab_pin.sym} 1400 470 2 0 {name=l51 lab=IRN}
C {lab_pin.sym} 1400 440 2 0 {name=l52 lab=VSS}
T {IREF to the mirrors' gate line IRN, open in PD; 2/0.15: ~1 mV drop at 10 uA} 1440 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPU1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 2 0 {name=l37 lab=VBP}
C {lab_pin.sym} -20 660 0 0 {name=l38 lab=PDB}
C {lab_pin.sym} 20 630 2 0 {name=l39 lab=VDD}
C {lab_pin.sym} 20 660 2 0 {name=l40 lab=VDD}
T {PD: VBP to VDD; L 0.5 for low leakage at ff, 85 C} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 660 0 0 {name=MPU2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 690 2 0 {name=l41 lab=VBPC}
C {lab_pin.sym} 440 660 0 0 {name=l42 lab=PDB}
C {lab_pin.sym} 480 630 2 0 {name=l43 lab=VDD}
C {lab_pin.sym} 480 660 2 0 {name=l44 lab=VDD}
T {PD: pulls VBPC to VDD (every cascode off)} 520 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 920 660 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 630 2 0 {name=l45 lab=VBP}
C {lab_pin.sym} 920 690 2 0 {name=l46 lab=VSS}
T {estimated wire load of the VBP line to the OTAs} 980 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 1380 660 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1380 630 2 0 {name=l47 lab=VBPC}
C {lab_pin.sym} 1380 690 2 0 {name=l48 lab=VSS}
T {estimated wire load of the VBPC line to the OTAs} 1440 640 0 0 0.2 0.2 {}
