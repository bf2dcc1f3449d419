* ==========================================================================
* integ2.spice: the second integrator, scnet2 around ota2
* ==========================================================================
* a2 = 1/2, b2 = 1/4 (Architecture and budgets, section Block diagram)
.subckt integ2 VDD VSS Y1P Y1N VREFP VREFN VCM VCMI Y2P Y2N VBP VBPC
+ P1 P1B P1E P2 P2B P2E DP2 DP2B NP2 NP2B SUMCL OUTCL OUTCLB OUTSH OUTSHB PRE PREB PD
xsc VDD VSS Y1P Y1N VREFP VREFN VCM VCMI SUMP SUMN Y2P Y2N P1 P1B P1E P2 P2B P2E DP2 DP2B NP2 NP2B
+ SUMCL OUTCL OUTCLB OUTSH OUTSHB scnet2
xota VDD VSS SUMP SUMN Y2P Y2N VCM VBP VBPC P1 P1B P2 P2B PRE PREB PD ota2
.ends integ2
