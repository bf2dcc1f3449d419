* ==========================================================================
* macro.inc: the bench around the whole Saccade-Sigma macro
* ==========================================================================
* the deck sets: tclk tpd uin ucm fin ua refcm refdm trim vdd0 tramp tpd2 tpd3 tcs clkstop
* sources: references 20 Ohm + 1 nF, input 1 kOhm + 10 pF, logic 100 Ohm, 1 ns edges
Vdd vdd 0 pwl(0 {vdd0} {tramp} {vdd})
* bench levels ramp with VDD: each source stacked on (kr - 1) times its value; kr = 1 without a ramp
* (a 1.3 V reference on an unpowered macro forward-biased the switches' junctions: 3 mA at ff, -40 C)
Vkr    kr     0      pwl(0 {vdd0/vdd} {tramp} 1)
Vbench vbench 0      3.3
Iref   vbench iref_s pwl(0 {10u*vdd0/vdd} {tramp} 10u)
Riref  iref_s iref   1k
* bench references
Bcm_r  cm_r    0     V = (v(kr) - 1) * 0.85
Vcm_s  vcm_s   cm_r  0.85
Rcm    vcm_s   vcm   20
Ccm    vcm     0     1n
Bcmi_r cmi_r   0     V = (v(kr) - 1) * 0.45
Vcmi_s vcmi_s  cmi_r 0.45
Rcmi   vcmi_s  vcmi  20
Ccmi   vcmi    0     1n
Brp_r  rp_r    0     V = (v(kr) - 1) * (0.85 + refcm + refdm/2)
Vrp_s  vrefp_s rp_r  {0.85 + refcm + refdm/2}
Rrp    vrefp_s vrefp 20
Crp    vrefp   0     1n
Brn_r  rn_r    0     V = (v(kr) - 1) * (0.85 + refcm - refdm/2)
Vrn_s  vrefn_s rn_r  {0.85 + refcm - refdm/2}
Rrn    vrefn_s vrefn 20
Crn    vrefn   0     1n
* input: DC plus a sine, split evenly between the two sides around VCM + ucm
Binp_r inp_r 0     V = (v(kr) - 1) * (0.85 + ucm + uin/2)
Vinp_s inp_s inp_r dc {0.85 + ucm + uin/2} sin({0.85 + ucm + uin/2} {ua/2} {fin})
Binn_r inn_r 0     V = (v(kr) - 1) * (0.85 + ucm - uin/2)
Vinn_s inn_s inn_r dc {0.85 + ucm - uin/2} sin({0.85 + ucm - uin/2} {-ua/2} {fin})
Rinp   inp_s vinp  1k
Cinp   vinp  0     10p
Rinn   inn_s vinn  1k
Cinn   vinn  0     10p
* clock and power-down
Vclkp clkp  0   pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2 - 1n} {tclk})
Bclk  clk_s 0   V = time < tcs ? v(clkp) : clkstop * v(vdd)
Rclk  clk_s clk 100
* PD = 1 until tpd, and again from tpd2 to tpd3 (a power-down entered while running); 1 ns edges
Bpd pd_s 0  V = (time < tpd) || ((time > tpd2) && (time < tpd3)) ? v(vdd) : 0
Rpd pd_s pd 100
Cpd pd   0  10p
* trim pins: sign-magnitude from the signed code
.param tmag={abs(trim)} tsgn={trim < 0 ? 1 : 0}
Vt0 t0_s 0  {vdd * (floor(tmag / 1) % 2)}
Vt1 t1_s 0  {vdd * (floor(tmag / 2) % 2)}
Vt2 t2_s 0  {vdd * (floor(tmag / 4) % 2)}
Vt3 t3_s 0  {vdd * (floor(tmag / 8) % 2)}
Vt4 t4_s 0  {vdd * (floor(tmag / 16) % 2)}
Vt5 t5_s 0  {vdd * (floor(tmag / 32) % 2)}
Vt6 t6_s 0  {vdd * (floor(tmag / 64) % 2)}
Vts ts_s 0  {vdd * tsgn}
Rt0 t0_s t0 100
Rt1 t1_s t1 100
Rt2 t2_s t2 100
Rt3 t3_s t3 100
Rt4 t4_s t4 100
Rt5 t5_s t5 100
Rt6 t6_s t6 100
Rts ts_s ts 100
* the macro, with its outputs loaded as by the offset reader's input and a wire
xdut vdd 0 vinp vinn vrefp vrefn vcm vcmi iref clk pd t0 t1 t2 t3 t4 t5 t6 ts bs rdy saccade
Cbs  bs  0 20f
Crdy rdy 0 20f
* supply charge v(qdd): 1 V per nC, exact averages over whole cycles; from 0 V at the operating point
* 1 TOhm: the node's DC path (a capacitor alone was singular); 1 pA/V against 50 nA of power-down
Bq 0   qdd I = time > 0 ? -i(Vdd) : 0
Cq qdd 0   1n
Rq qdd 0   1e12
