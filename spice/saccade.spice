* ==========================================================================
* saccade.spice: the Saccade-Sigma macro, top cell
* ==========================================================================
* ports: Architecture and budgets, section Ports of the macro; TRIM0 the LSB, TRIM_S the sign
.subckt saccade VDD VSS VINP VINN VREFP VREFN VCM VCMI IREF CLK PD
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM_S BS RDY
* every block transistors, nothing ideal between them; integ1, integ2 and leaf cells included once by the deck
xbias VDD VSS IREF PD VBP VBPC bias
xclk VDD VSS CLK PD D P1 P1B P1E P2 P2B P2E DP2 DP2B NP2 NP2B CKC RST SUMCL OUTCL OUTCLB OUTSH OUTSHB
+ PRE PREB BS RDY clkgen
xi1 VDD VSS VINP VINN VREFP VREFN VCM VCMI Y1P Y1N VBP VBPC
+ P1 P1B P1E P2 P2B P2E DP2 DP2B NP2 NP2B SUMCL OUTCL OUTCLB OUTSH OUTSHB PRE PREB PD
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM_S IREF integ1
xi2 VDD VSS Y1P Y1N VREFP VREFN VCM VCMI Y2P Y2N VBP VBPC
+ P1 P1B P1E P2 P2B P2E DP2 DP2B NP2 NP2B SUMCL OUTCL OUTCLB OUTSH OUTSHB PRE PREB PD integ2
xcmp VDD VSS Y2P Y2N CKC RST D DB comparator
.ends saccade
