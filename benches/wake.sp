* ==========================================================================
* wake.sp: from power-down release to settled bias (whole macro)
* ==========================================================================
.include $ROOT/build/cells/clkgen.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/saccade.spice
.param tclk=500n tpd=2u tramp=1u tpd2=1 tpd3=1 tcs=1 clkstop=0
.param uin=0 ucm=0 refcm=0 refdm=0.9 trim=0 fin=0 ua=0
* rampon = 1: VDD ramps from 0; ichigh = 1: the .ic nodes start at VDD instead of 0
.param rampon=1 vdd0={rampon ? 0 : vdd} ichigh=0 icv={ichigh ? vdd : 0}
* six starts (R4, case C2): ramp at codes 0, +127, -127; PD re-entry; .ic low, then high
.include $ROOT/benches/macro.inc
.ic v(xdut.y1p)={icv} v(xdut.y1n)={icv} v(xdut.y2p)={icv} v(xdut.y2n)={icv}
+ v(xdut.xi1.sump)={icv} v(xdut.xi1.sumn)={icv} v(xdut.xi2.sump)={icv} v(xdut.xi2.sumn)={icv}
.tran 2n 14u 0 5n
* record for meas/wake.py: VBP within 0.3 mV, CMs within 10 mV; RDY on the 16th clock
.control
save v(rdy) v(vdd) v(clk) v(pd) v(xdut.vbp) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
set wr_singlescale
set wr_vecnames
option numdgt=7
* start a: VDD ramp with PD high, PD falls at 2 us; trim 0, +127, -127
alterparam trim = 0
reset
tran 2n 14u 0 5n
linearize
wrdata wake_a0.dat v(rdy) v(vdd) v(clk) v(pd) v(xdut.vbp) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
alterparam trim = 127
reset
tran 2n 14u 0 5n
linearize
wrdata wake_a127.dat v(rdy) v(vdd) v(clk) v(pd) v(xdut.vbp) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
alterparam trim = -127
reset
tran 2n 14u 0 5n
linearize
wrdata wake_am127.dat v(rdy) v(vdd) v(clk) v(pd) v(xdut.vbp) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
* start b: converting from 1 us, PD high from 12 us to 17 us, released at 17 us
alterparam trim = 0
alterparam rampon = 0
alterparam tpd = 1u
alterparam tpd2 = 12u
alterparam tpd3 = 17u
reset
tran 2n 29u 0 5n
linearize
wrdata wake_b.dat v(rdy) v(vdd) v(clk) v(pd) v(xdut.vbp) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
* start c: nodes forced to the low rail, then to the high rail; PD falls at 1 us
alterparam tpd2 = 1
alterparam tpd3 = 1
alterparam ichigh = 0
reset
tran 2n 13u 0 5n
linearize
wrdata wake_c0.dat v(rdy) v(vdd) v(clk) v(pd) v(xdut.vbp) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
alterparam ichigh = 1
reset
tran 2n 13u 0 5n
linearize
wrdata wake_c1.dat v(rdy) v(vdd) v(clk) v(pd) v(xdut.vbp) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
