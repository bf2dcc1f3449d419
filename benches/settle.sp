* ==========================================================================
* settle.sp: the first integrator's full-scale step, in the whole macro
* ==========================================================================
* integ1 is loaded by integ2 and the comparator, phases from clkgen. The input is -FS (-0.9 V differential) through 1 kOhm. The first DAC
* cycle after RDY has d = 0 (y1 gains a1·(-0.9 + 0.9) = 0, y2 gains +b2·0.9), so the comparator
* gives d = 1 and in the second phi2 after RDY y1 steps by a1·(-0.9 - 0.9) = -0.45 V: a full-scale
* step in steady operation, clear of the release from wake.
* Figure (by meas/settle.py): settle_ns, from that phi2's rise until y1 stays within 0.1 % of the
* step of its value when P2E falls (top plates open); step_v, the step itself, must be -0.45 V ± 10 %.
.include $ROOT/build/cells/clkgen.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/saccade.spice
.param tclk=500n tpd=1u vdd0={vdd} tramp=1n tpd2=1 tpd3=1 tcs=1 clkstop=0
.param uin=-0.9 ucm=0 refcm=0 refdm=0.9 trim=0 fin=0 ua=0
.include $ROOT/benches/macro.inc
.param tstop={tpd + 21*tclk}
.tran 0.2n {tstop} 0 1n
.control
save v(rdy) v(vdd) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
run
linearize
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata settle.dat v(rdy) v(vdd) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
