* ==========================================================================
* settle.sp: first integrator's full-scale step, whole macro
* ==========================================================================
.include $ROOT/build/cells/clkgen.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/saccade.spice
.param tclk=500n tpd=1u vdd0={vdd} tramp=1n tpd2=1 tpd3=1 tcs=1 clkstop=0
* -FS: d = 0 in the first DAC cycle after RDY, then d = 1: y1 steps -0.45 V in the second phi2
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
* record for meas/settle.py: 0.1 % band from phi2 rise; step -0.45 V +/- 10 %
wrdata settle.dat v(rdy) v(vdd) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
