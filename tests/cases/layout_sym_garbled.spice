* layout_sym_garbled: one capacitor value garbled (C9), all else as layout_sym_ok
* pairs INP/INN, X1/X2, OUTP/OUTN; partners TS/TSB; X2's device split in two fingers, one turned round
.subckt sym VDD VSS INP INN OUTP OUTN TS
XM1 X1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=2 as=1.5 pd=6 ps=5 l=1.5 w=10 mult=2 m=2
XM2A X2 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt ad=2 as=1.5 pd=6 ps=5 l=1.5 w=10
XM2B TAIL INN X2 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.5 as=2 pd=5 ps=6 l=1.5 w=10
XM3 X1 X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=4 ps=4 l=4 w=2 mult=3 m=3
XM4 X2 X2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 pd=4 ps=4 l=4 w=2 mult=3 m=3
XM5 OUTP X1 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=4 as=4 pd=10 ps=10 l=1 w=4 mult=4 m=4
XM6 OUTN X2 VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=4 as=4 pd=10 ps=10 l=1 w=4 mult=4 m=4
XM7 OUTP TS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.5 as=0.5 pd=3 ps=3 l=0.15 w=1
XM8 OUTN TSB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.5 as=0.5 pd=3 ps=3 l=0.15 w=1
XM9 TSB TS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 l=0.15 w=1
XCA X1 OUTP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCB X2 OUTN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C1 INP VSS 10f
C2 INN VSS 10.1f
C3 INP X1 5f
C4 INN X2 5f
C5 INP INN 2f
C6 INP TAIL 8f
C7 INN TAIL 8.1f
C8 X1 VSS 60f
C9 X2 VSS 6l.0f
C10 X1 OUTN 0.3f
C11 X2 OUTP 0.3f
C12 X1 TAIL 4f
C13 X2 TAIL 4f
C14 OUTP VSS 150f
C15 OUTN VSS 1.51e-13
C16 OUTP VPR 0.4f
C17 OUTN VPR 1.3f
C18 OUTP TS 3f
C19 OUTN TSB 3f
C20 OUTP X1 20f
C21 OUTN X2 20f
C22 OUTP OUTN 1f
C23 TS VSS 5f
C24 TSB VSS 9f $ **FLOATING
C25 X1 VDD
+ 2f
C26 X2 VDD 2f
.ends
