* macro.inc: the bench around the whole Saccade-Sigma macro, shared by the whole-macro decks.
* The deck that includes it sets, before the include:
*   tclk   clock period (500 ns)              tpd    time at which PD falls
*   uin    DC differential input (V)           ucm    input common-mode shift from VCM (V)
*   fin    sine frequency (0 = DC)             ua     sine amplitude, differential (V)
*   refcm  common-mode shift of VREFP/VREFN (0 in operation)   refdm  VREFP - VREFN (0.9 V)
*   trim   signed trim code (-127..127)
*   vdd0, tramp   VDD starts at vdd0 and ramps to {vdd} by tramp (vdd0 = vdd: no ramp)
*   tpd2, tpd3    PD is high again from tpd2 to tpd3 (1 = never)
*   tcs, clkstop  the clock stops at tcs, held low (clkstop = 0) or high (1)
* Every bench signal reaches a pin through a real source impedance with real edges: the references
* through 20 Ohm with 1 nF of decoupling at the pin, the input through 1 kOhm with 10 pF at the pin,
* logic through 100 Ohm with 1 ns edges. IREF comes from its own bench supply (not counted in IDD).
Vdd vdd 0 pwl(0 {vdd0} {tramp} {vdd})
Vbench vbench 0 3.3
Iref vbench iref_s 10u
Riref iref_s iref 1k
* bench references
Vcm_s vcm_s 0 0.85
Rcm vcm_s vcm 20
Ccm vcm 0 1n
Vcmi_s vcmi_s 0 0.45
Rcmi vcmi_s vcmi 20
Ccmi vcmi 0 1n
Vrp_s vrefp_s 0 {0.85 + refcm + refdm/2}
Rrp vrefp_s vrefp 20
Crp vrefp 0 1n
Vrn_s vrefn_s 0 {0.85 + refcm - refdm/2}
Rrn vrefn_s vrefn 20
Crn vrefn 0 1n
* input: DC plus a sine, split evenly between the two sides around VCM + ucm
Vinp_s inp_s 0 dc {0.85 + ucm + uin/2} sin({0.85 + ucm + uin/2} {ua/2} {fin})
Vinn_s inn_s 0 dc {0.85 + ucm - uin/2} sin({0.85 + ucm - uin/2} {-ua/2} {fin})
Rinp inp_s vinp 1k
Cinp vinp 0 10p
Rinn inn_s vinn 1k
Cinn vinn 0 10p
* clock and power-down
Vclkp clkp 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2 - 1n} {tclk})
Bclk clk_s 0 V = time < tcs ? v(clkp) : clkstop * v(vdd)
Rclk clk_s clk 100
* PD = 1 until tpd, and again from tpd2 to tpd3 (a power-down entered while running); 1 ns edges
Bpd pd_s 0 V = (time < tpd) || ((time > tpd2) && (time < tpd3)) ? v(vdd) : 0
Rpd pd_s pd 100
Cpd pd 0 10p
* trim pins: sign-magnitude from the signed code
.param tmag={abs(trim)} tsgn={trim < 0 ? 1 : 0}
Vt0 t0_s 0 {vdd * (floor(tmag / 1) % 2)}
Vt1 t1_s 0 {vdd * (floor(tmag / 2) % 2)}
Vt2 t2_s 0 {vdd * (floor(tmag / 4) % 2)}
Vt3 t3_s 0 {vdd * (floor(tmag / 8) % 2)}
Vt4 t4_s 0 {vdd * (floor(tmag / 16) % 2)}
Vt5 t5_s 0 {vdd * (floor(tmag / 32) % 2)}
Vt6 t6_s 0 {vdd * (floor(tmag / 64) % 2)}
Vts ts_s 0 {vdd * tsgn}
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
Cbs bs 0 20f
Crdy rdy 0 20f
* supply charge: v(qdd) = integral of the supply current, 1 V per nC, so averages over whole cycles
* are exact whatever the time step
Bq 0 qdd I=-i(Vdd)
Cq qdd 0 1n
