* ==========================================================================
* settle_trim.sp: full-scale step at trim codes +127 and -127 (V5)
* ==========================================================================

* ---- bench parameters (integ.inc) ----
* -FS: d = 0 in the first phi2, d = 1 in the second: y1 steps -0.45 V
* operating point: servo of integ.inc at phase 2, off in the transient
.param ph=2 trim=127 ksrv=1 tclk=500n uin=-0.9 dskip=1 refdm=0.9
.param vfc1=0.9 vfc2=0.9 dsum1=0 dsum2=0 dmt1=0 dmt2=0.02 gdc=1n
.include $ROOT/benches/integ.inc

* ---- the clock stops in the step's phi2 (W10): from thold on (inside that phi2, which rises at 755 ns
* ---- and whose P2E would fall at 992 ns), each phase line is held at its level of phase 2 with d = 1,
* ---- 0.01 Ohm to that level against the line's 100 Ohm source (no current before thold, so the
* ---- operating point and the first 900 ns are the deck's as before). The phase lasts to the run's
* ---- end, 1.75 us, 0.76 us past its normal end: y1 there is its final value ----
.param thold={tclk + 400n}
Bhp1   p1   0 I = time > thold ? 100 * v(p1) : 0
Bhp1b  p1b  0 I = time > thold ? 100 * (v(p1b) - vdd) : 0
Bhp1e  p1e  0 I = time > thold ? 100 * v(p1e) : 0
Bhckc  ckc  0 I = time > thold ? 100 * v(ckc) : 0
Bhp2   p2   0 I = time > thold ? 100 * (v(p2) - vdd) : 0
Bhp2b  p2b  0 I = time > thold ? 100 * v(p2b) : 0
Bhp2e  p2e  0 I = time > thold ? 100 * (v(p2e) - vdd) : 0
Bhdp2  dp2  0 I = time > thold ? 100 * (v(dp2) - vdd) : 0
Bhdp2b dp2b 0 I = time > thold ? 100 * v(dp2b) : 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(p1) v(p1e) v(p2) v(p2e) v(op1) v(on1)
* records for meas/settle_trim.py: 0.1 % band about the held phase's final value; each step -0.45 V
* +/- 10 %
foreach code 127 -127
  alterparam trim = $code
  reset
  tran 0.2n 1.75u 0 0.2n
  linearize
  if $code > 0
    wrdata settle-p127.dat v(vdd) v(p1) v(p1e) v(p2) v(p2e) v(op1) v(on1)
  else
    wrdata settle-m127.dat v(vdd) v(p1) v(p1e) v(p2) v(p2e) v(op1) v(on1)
  end
  destroy all
end
.endc
.end
