* ==========================================================================
* settle_trim.sp: the first integrator's full-scale step at trim codes +127 and -127 (V5)
* ==========================================================================
* The shortest deck that still loads integ1 with its next stage (benches/integ.inc: integ1 loaded by
* integ2 and the comparator, phases from the bench, no clock generator and no wake count). At +/-127
* the trim sinks take their full current from one load, and the second stage loses about a fifth of
* its current on one side. The input is -FS (-0.9 V differential) through 1 kOhm; the first phi2 has
* d = 0 (y1 gains a1·(-0.9 + 0.9) = 0) and the second d = 1, so y1 steps by a1·(-0.9 - 0.9) = -0.45 V,
* from a full cycle of steady operation, as in the whole-macro settle bench.
* Operating point: the servo of integ.inc (ksrv = 1) at phase 2; its DC paths are off in the transient.
* Figures (by meas/settle_trim.py): settle_p127_ns and settle_m127_ns, from the second phi2's rise
* until y1 stays within 0.1 % of the step of its value when P2E falls; settle_trim_ns the later; each
* step must be -0.45 V +/- 10 %.

* ---- bench parameters (integ.inc) ----
.param ph=2 trim=127 ksrv=1 tclk=500n uin=-0.9 dskip=1 refdm=0.9
.param vfc1=0.9 vfc2=0.9 dsum1=0 dsum2=0 dmt1=0 dmt2=0.02
.include $ROOT/benches/integ.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdd) v(p1) v(p1e) v(p2) v(p2e) v(op1) v(on1)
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
