* ==========================================================================
* integ.inc: both integrators and the comparator, loops probed
* ==========================================================================
* set by the deck: ph, trim, ksrv, vfc1, vfc2, dsum1, dsum2, dmt1, dmt2, refdm, uin, dskip, tclk, and
* gdc, the conductance of the operating point's DC paths (1n; 0 where the deck gives its own)

* ---- supply and bench references (20 Ohm and 1 nF at each pin, as in benches/macro.inc) ----
Vdd    vdd     0     {vdd}
Vcm_s  vcm_s   0     0.85
Rcm    vcm_s   vcm   20
Ccm    vcm     0     1n
Vcmi_s vcmi_s  0     0.45
Rcmi   vcmi_s  vcmi  20
Ccmi   vcmi    0     1n
Vrp_s  vrefp_s 0     {0.85 + refdm / 2}
Rrp    vrefp_s vrefp 20
Crp    vrefp   0     1n
Vrn_s  vrefn_s 0     {0.85 - refdm / 2}
Rrn    vrefn_s vrefn 20
Crn    vrefn   0     1n
* input: uin differential around VCM, through the 1 kOhm source of the whole-macro benches
Vinp_s inp_s  0      {0.85 + uin / 2}
Vinn_s inn_s  0      {0.85 - uin / 2}
Rinp   inp_s  vinp   1k
Cinp   vinp   0      10p
Rinn   inn_s  vinn   1k
Cinn   vinn   0      10p
Vbench vbench 0      3.3
Iref   vbench iref_s 10u
Riref  iref_s iref   1k

* ---- phase lines: DC levels of phase ph for .op/.ac, bench clock in the transient ----
* phi1: P1 from 5 to 245 ns (P1E falls at 242 ns, CKC at 240 ns); phi2: P2 from 255 to 495 ns (P2E
* falls at 492 ns). d = 1 (DP2 = P2, NP2 = 0) from the phi2 of cycle 1 + dskip; with dskip = 1 the
* first phi2 has d = 0 (NP2 = P2). Each line through 100 Ohm, 1 ns edges.
.param h1={ph == 1 ? 1 : 0} h2={ph == 2 ? 1 : 0}
Vp1   p1_s   0    dc {vdd*h1} pulse(0 {vdd} 5n 1n 1n 239n {tclk})
Vp1b  p1b_s  0    dc {vdd*h2} pulse({vdd} 0 5n 1n 1n 239n {tclk})
Vp1e  p1e_s  0    dc {vdd*h1} pulse(0 {vdd} 5n 1n 1n 236n {tclk})
Vckc  ckc_s  0    dc {vdd*h1} pulse(0 {vdd} 5n 1n 1n 234n {tclk})
Vp2   p2_s   0    dc {vdd*h2} pulse(0 {vdd} 255n 1n 1n 239n {tclk})
Vp2b  p2b_s  0    dc {vdd*h1} pulse({vdd} 0 255n 1n 1n 239n {tclk})
Vp2e  p2e_s  0    dc {vdd*h2} pulse(0 {vdd} 255n 1n 1n 236n {tclk})
Vdp2  dp2_s  0    dc {vdd*h2} pulse(0 {vdd} {255n + dskip*tclk} 1n 1n 239n {tclk})
Vdp2b dp2b_s 0    dc {vdd*h1} pulse({vdd} 0 {255n + dskip*tclk} 1n 1n 239n {tclk})
Vnp2  np2_s  0    dc 0 pulse(0 {vdd*dskip} 255n 1n 1n 239n 1)
Vnp2b np2b_s 0    dc {vdd} pulse({vdd} {vdd*(1 - dskip)} 255n 1n 1n 239n 1)
Rp1   p1_s   p1   100
Rp1b  p1b_s  p1b  100
Rp1e  p1e_s  p1e  100
Rckc  ckc_s  ckc  100
Rp2   p2_s   p2   100
Rp2b  p2b_s  p2b  100
Rp2e  p2e_s  p2e  100
Rdp2  dp2_s  dp2  100
Rdp2b dp2b_s dp2b 100
Rnp2  np2_s  np2  100
Rnp2b np2b_s np2b 100
* converting: RDY = 1, so the clamps, the output short, the CMFB preset and the comparator reset are off
Rsumcl  0   sumcl  100
Routcl  0   outcl  100
Routclb vdd outclb 100
Routsh  0   outsh  100
Routshb vdd outshb 100
Rpre    0   pre    100
Rpreb   vdd preb   100
Rrst    0   rst    100
Rpd     0   pd     100

* ---- trim pins: sign-magnitude from the signed code ----
.param tmag={abs(trim)} tsgn={trim < 0 ? 1 : 0}
Vt0 t0 0 {vdd * (floor(tmag / 1) % 2)}
Vt1 t1 0 {vdd * (floor(tmag / 2) % 2)}
Vt2 t2 0 {vdd * (floor(tmag / 4) % 2)}
Vt3 t3 0 {vdd * (floor(tmag / 8) % 2)}
Vt4 t4 0 {vdd * (floor(tmag / 16) % 2)}
Vt5 t5 0 {vdd * (floor(tmag / 32) % 2)}
Vt6 t6 0 {vdd * (floor(tmag / 64) % 2)}
Vts ts 0 {vdd * tsgn}

* ---- blocks ----
xbias vdd 0 iref pd vbp vbpc bias
* integ1: Cs1p's summing node is s1n, fed back from yp1 through Ci1p (ota1's INN)
xs1 vdd 0 vinp vinn vrefp vrefn vcm vcmi s1p s1n yp1 yn1 p1 p1b p1e p2e dp2 dp2b np2 np2b
+ sumcl outcl outclb outsh outshb scnet1
xo1 vdd 0 s1p s1n op1 on1 vcm vbp vbpc p1 p1b p2 p2b pre preb pd t0 t1 t2 t3 t4 t5 t6 ts iref ota1
* integ2, sampling y1, loaded by the comparator
xs2 vdd 0 yp1 yn1 vrefp vrefn vcm vcmi s2p s2n yp2 yn2 p1 p1b p1e p2 p2b p2e dp2 dp2b np2 np2b
+ sumcl outcl outclb outsh outshb scnet2
xo2 vdd 0 s2p s2n op2 on2 vcm vbp vbpc p1 p1b p2 p2b pre preb pd ota2
xcmp vdd 0 yp2 yn2 ckc rst d db comparator
Cd  d  0 10f
Cdb db 0 10f

* ---- probes at the breaks: ota outputs o*, the rest of the loop y* (ac magnitudes set by alter) ----
Vbp1 yp1 op1 dc 0 ac 0
Vbn1 yn1 on1 dc 0 ac 0
Vbp2 yp2 op2 dc 0 ac 0
Vbn2 yn2 on2 dc 0 ac 0
* current beside each break; in the transient, a common-mode kick of 10 ns in cycle 8's phi1 (the
* start from the held point has died out by then): 1 pC a side on integ1, 0.3 pC on integ2's lighter
* outputs, each a step of about 100 mV before the CMFB answers
Iip1 0 yp1 dc 0 ac 0 pulse(0 100u {8*tclk + 50n} 1n 1n 9n 1)
Iin1 0 yn1 dc 0 ac 0 pulse(0 100u {8*tclk + 50n} 1n 1n 9n 1)
Iip2 0 yp2 dc 0 ac 0 pulse(0 30u {8*tclk + 50n} 1n 1n 9n 1)
Iin2 0 yn2 dc 0 ac 0 pulse(0 30u {8*tclk + 50n} 1n 1n 9n 1)
* current into each CMFB control node (no new port: the node by its hierarchical name)
Icm1 0 xo1.cmc dc 0 ac 0
Icm2 0 xo2.cmc dc 0 ac 0

* ---- DC paths for the operating point only (1/gdc: 1 GOhm, a corner below 100 Hz; off in the
* ---- transient: the switched-capacitor CMFB acts alone) ----
* the servo (ksrv = 1): CMC rises while the output common mode is above VCM (less PMOS current), the
* inverting input rises while the output difference is above its target; held (ksrv = 0): fixed levels
Bsc1  sc1     0 V = ksrv > 0.5 ? vfc1 + 1000 * ((v(op1) + v(on1)) / 2 - v(vcm)) : vfc1
Bsc2  sc2     0 V = ksrv > 0.5 ? vfc2 + 1000 * ((v(op2) + v(on2)) / 2 - v(vcm)) : vfc2
Bss1p ss1p    0 V = ksrv > 0.5 ? v(vcmi) - 50 * (v(op1) - v(on1) - dmt1) : v(vcmi) - dsum1 / 2
Bss1n ss1n    0 V = ksrv > 0.5 ? v(vcmi) + 50 * (v(op1) - v(on1) - dmt1) : v(vcmi) + dsum1 / 2
Bss2p ss2p    0 V = ksrv > 0.5 ? v(vcmi) - 50 * (v(op2) - v(on2) - dmt2) : v(vcmi) - dsum2 / 2
Bss2n ss2n    0 V = ksrv > 0.5 ? v(vcmi) + 50 * (v(op2) - v(on2) - dmt2) : v(vcmi) + dsum2 / 2
Bgc1  xo1.cmc 0 I = time > 0 ? 0 : (v(xo1.cmc) - v(sc1)) * gdc
Bgc2  xo2.cmc 0 I = time > 0 ? 0 : (v(xo2.cmc) - v(sc2)) * gdc
Bgs1p s1p     0 I = time > 0 ? 0 : (v(s1p) - v(ss1p)) * gdc
Bgs1n s1n     0 I = time > 0 ? 0 : (v(s1n) - v(ss1n)) * gdc
Bgs2p s2p     0 I = time > 0 ? 0 : (v(s2p) - v(ss2p)) * gdc
Bgs2n s2n     0 I = time > 0 ? 0 : (v(s2n) - v(ss2n)) * gdc

