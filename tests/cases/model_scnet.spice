* ==========================================================================
* model_scnet.spice: the loop capacitors of scnet1 and scnet2, as xschem netlists them
* ==========================================================================
.subckt scnet1 VDD VSS SUMP SUMN OUTP OUTN
XCS1P TP BP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=2 m=2
XCS1N TN BN sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=2 m=2
XCI1P SUMN OUTP sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=8 m=8
XCI1N SUMP OUTN sky130_fd_pr__cap_mim_m3_1
+ W=22.21 L=22.21 MF=8 m=8
.ends
.subckt scnet2 VDD VSS SUMP SUMN OUTP OUTN
XCS2P TP BP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=2 m=2
XCS2N TN BN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=2 m=2
XCD2P TP DP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1 m=1
XCD2N TN DN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=1 m=1
XCI2P SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=4 m=4
XCI2N SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 mf=4 m=4
.ends
