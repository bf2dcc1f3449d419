* ==========================================================================
* settle_trim.sp: full-scale step at trim codes +127 and -127 (V5)
* ==========================================================================

* ---- bench parameters (integ.inc) ----
* -FS: d = 0 in the first phi2, d = 1 in the second: y1 steps -0.45 V
* operating point: servo of integ.inc at phase 2, off in the transient
.param ph=2 trim=127 ksrv=1 tclk=500n uin=-0.9 dskip=1 refdm=0.9
.param vfc1=0.9 vfc2=0.9 dsum1=0 dsum2=0 dmt1=0 dmt2=0.02
.include $ROOT/benches/integ.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(p1) v(p1e) v(p2) v(p2e) v(op1) v(on1)
* records for meas/settle_trim.py: 0.1 % band; each step -0.45 V +/- 10 %
foreach code 127 -127
  alterparam trim = $code
  reset
  tran 0.2n 1.05u 0 0.2n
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
