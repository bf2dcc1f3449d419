* ==========================================================================
* stab.sp: both OTAs' loop gains (.ac), common-mode kick
* ==========================================================================

* ---- bench parameters (integ.inc) ----
.param ph=2 trim=0 ksrv=1 tclk=500n uin=0 dskip=0
.param vfc1=0.9 vfc2=0.9 dsum1=0 dsum2=0 gdc=1n
* output difference targets of the servo: y2 at +20 mV, so that the comparator decides at DC
.param dmt1=0 dmt2=0.02
* refdm = VREFP - VREFN: 0.9 V for .op and .ac; 0 in the transient, so that the DAC adds no
* difference (d is held at 1) and both integrators stay linear
.param refdm=0.9
.include $ROOT/benches/integ.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let codes = vector(3)
let codes[1] = 127
let codes[2] = -127
let ic = 0
while ic < 3
  let code = codes[ic]
  set cn = "$&code"
  set tag = "0"
  if code > 0
    set tag = "p127"
  end
  if code < 0
    set tag = "m127"
  end
  let ph = 1
  while ph < 3
    set pn = "$&ph"
* ---- servo: DC levels of CMC and the summing nodes ----
    alterparam trim = {$cn}
    alterparam ph = {$pn}
    alterparam ksrv = 1
    reset
    op
    let l1 = v(sc1)
    let l2 = v(sc2)
    let l3 = v(ss1n) - v(ss1p)
    let l4 = v(ss2n) - v(ss2p)
    set a1 = "$&l1"
    set a2 = "$&l2"
    set a3 = "$&l3"
    set a4 = "$&l4"
    destroy all
* ---- held levels: the operating point that is measured ----
    alterparam ksrv = 0
    alterparam vfc1 = {$a1}
    alterparam vfc2 = {$a2}
    alterparam dsum1 = {$a3}
    alterparam dsum2 = {$a4}
    reset
    op
    let e1 = (v(op1) + v(on1)) / 2 - v(vcm)
    let e2 = (v(op2) + v(on2)) / 2 - v(vcm)
    let d1 = v(op1) - v(on1)
    let d2 = v(op2) - v(on2) - 0.02
    echo "held point, code {$cn} phase {$pn}: output CM errors $&e1 $&e2 V, DM errors $&d1 $&d2 V"
    if (abs(e1) > 2e-3) | (abs(e2) > 2e-3) | (abs(d1) > 5e-3) | (abs(d2) > 5e-3)
      echo "stab: the held operating point is off its servo's; no figure"
      quit 1
    end
    * tail headroom (R1): Vsd - Vdsat at phase 2, trim 0
    if (code eq 0) & (ph eq 2)
      let m = abs(@m.xo1.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo1.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
      let m = m * 1000
      echo "tail_ota1_mt1_margin_mv = $&m"
      let m = abs(@m.xo1.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo1.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
      let m = m * 1000
      echo "tail_ota1_mt2_margin_mv = $&m"
      let m = abs(@m.xo2.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo2.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
      let m = m * 1000
      echo "tail_ota2_mt1_margin_mv = $&m"
      let m = abs(@m.xo2.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xo2.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
      let m = m * 1000
      echo "tail_ota2_mt2_margin_mv = $&m"
    end
    destroy all
    foreach k 1 2
* ---- differential loop of ota k: Tian's voltage, then current injection, antisymmetric ----
      alter @vbp{$k}[acmag] = 1
      alter @vbn{$k}[acmag] = 1
      alter @vbn{$k}[acphase] = 180
      ac dec 20 1k 1g
      * differential halves: an unbalanced extraction's CM response cancels
      let vr = real(v(yp{$k}) - v(yn{$k})) / 2
      let vi = imag(v(yp{$k}) - v(yn{$k})) / 2
      let ir = real(i(vbp{$k}) - i(vbn{$k})) / 2
      let ii = imag(i(vbp{$k}) - i(vbn{$k})) / 2
      wrdata stab-dm{$k}-{$tag}-ph{$pn}-v.dat vr vi ir ii
      destroy all
      alter @vbp{$k}[acmag] = 0
      alter @vbn{$k}[acmag] = 0
      alter @vbn{$k}[acphase] = 0
      alter @iip{$k}[acmag] = 1
      alter @iin{$k}[acmag] = 1
      alter @iin{$k}[acphase] = 180
      ac dec 20 1k 1g
      let vr = real(v(yp{$k}) - v(yn{$k})) / 2
      let vi = imag(v(yp{$k}) - v(yn{$k})) / 2
      let ir = real(i(vbp{$k}) - i(vbn{$k})) / 2
      let ii = imag(i(vbp{$k}) - i(vbn{$k})) / 2
      wrdata stab-dm{$k}-{$tag}-ph{$pn}-i.dat vr vi ir ii
      destroy all
* ---- common-mode loop of ota k: current at both outputs, then at CMC ----
      alter @iin{$k}[acphase] = 0
      ac dec 20 1k 1g
      let vr = real(v(yp{$k}) + v(yn{$k})) / 2
      let vi = imag(v(yp{$k}) + v(yn{$k})) / 2
      let ir = real(v(xo{$k}.cmc))
      let ii = imag(v(xo{$k}.cmc))
      wrdata stab-cm{$k}-{$tag}-ph{$pn}-o.dat vr vi ir ii
      destroy all
      alter @iip{$k}[acmag] = 0
      alter @iin{$k}[acmag] = 0
      alter @icm{$k}[acmag] = 1
      ac dec 20 1k 1g
      let vr = real(v(yp{$k}) + v(yn{$k})) / 2
      let vi = imag(v(yp{$k}) + v(yn{$k})) / 2
      let ir = real(v(xo{$k}.cmc))
      let ii = imag(v(xo{$k}.cmc))
      wrdata stab-cm{$k}-{$tag}-ph{$pn}-c.dat vr vi ir ii
      destroy all
      alter @icm{$k}[acmag] = 0
    end
    let ph = ph + 1
  end
  let ic = ic + 1
end
* ---- transient: a common-mode kick at trim 0; the servo sets the starting point, then the DC
* ---- paths are off (time > 0) and the switched-capacitor CMFB acts alone
alterparam trim = 0
alterparam ph = 2
alterparam ksrv = 1
alterparam refdm = 0
reset
save v(op1) v(on1) v(op2) v(on2) v(vcm) v(p2e) v(vdd)
tran 1n 9.5u 0 1n
linearize
wrdata stab-tran.dat v(op1) v(on1) v(op2) v(on2) v(vcm) v(p2e) v(vdd)
.endc
.end
