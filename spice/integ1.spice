* ==========================================================================
* integ1.spice: the first integrator, scnet1 around ota1
* ==========================================================================
* a1 = b1 = Cs1/Ci1 = 1/4 (Architecture and budgets, section Block diagram); CM held by the CMFB at VCM
.subckt integ1 VDD VSS VINP VINN VREFP VREFN VCM VCMI Y1P Y1N VBP VBPC
+ P1 P1B P1E P2 P2B P2E DP2 DP2B NP2 NP2B SUMCL OUTCL OUTCLB OUTSH OUTSHB PRE PREB PD
+ T0 T1 T2 T3 T4 T5 T6 TS IREF
* Cs1p's summing node is SUMN, fed back from Y1P through Ci1p: ota1's INN; the n side is its INP
xsc VDD VSS VINP VINN VREFP VREFN VCM VCMI SUMP SUMN Y1P Y1N P1 P1B P1E P2E DP2 DP2B NP2 NP2B
+ SUMCL OUTCL OUTCLB OUTSH OUTSHB scnet1
xota VDD VSS SUMP SUMN Y1P Y1N VCM VBP VBPC P1 P1B P2 P2B PRE PREB PD T0 T1 T2 T3 T4 T5 T6 TS IREF ota1
.ends integ1
