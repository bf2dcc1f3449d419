* ==========================================================================
* saccade.spice: the Saccade-Sigma macro (top cell)
* ==========================================================================
* A second-order single-bit fully differential switched-capacitor delta-sigma modulator (fs = 2 MHz, OSR 128, full scale ±0.9 V differential).
* Ports as in "Architecture and budgets", section "Ports of the macro"; TRIM[6:0] are TRIM0..TRIM6
* (TRIM0 the LSB), TRIM_S the sign bit.
* Every block is transistors: bias, clkgen (sky130_fd_sc_hd cells at transistor level), integ1, integ2
* and the comparator; nothing ideal stands between them.
* integ1 and integ2 (integ1.spice, integ2.spice beside this file) and the leaf cells are included by
* the deck that instantiates saccade, once each.
.subckt saccade VDD VSS VINP VINN VREFP VREFN VCM VCMI IREF CLK PD
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM_S BS RDY
xbias VDD VSS IREF PD VBP VBPC bias
xclk VDD VSS CLK PD D P1 P1B P1E P2 P2B P2E DP2 DP2B NP2 NP2B CKC RST SUMCL OUTCL OUTCLB OUTSH OUTSHB
+ PRE PREB BS RDY clkgen
xi1 VDD VSS VINP VINN VREFP VREFN VCM VCMI Y1P Y1N VBP VBPC
+ P1 P1B P1E P2 P2B P2E DP2 DP2B NP2 NP2B SUMCL OUTCL OUTCLB OUTSH OUTSHB PRE PREB PD
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM_S integ1
xi2 VDD VSS Y1P Y1N VREFP VREFN VCM VCMI Y2P Y2N VBP VBPC
+ P1 P1B P1E P2 P2B P2E DP2 DP2B NP2 NP2B SUMCL OUTCL OUTCLB OUTSH OUTSHB PRE PREB PD integ2
xcmp VDD VSS Y2P Y2N CKC RST D DB comparator
.ends saccade
