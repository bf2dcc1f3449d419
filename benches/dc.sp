* ==========================================================================
* dc.sp: DC input at +FS/2 through 1 kOhm, 320 cycles
* ==========================================================================
.include $ROOT/build/cells/clkgen.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/saccade.spice
.param tclk=500n tpd=1u vdd0={vdd} tramp=1n tpd2=1 tpd3=1 tcs=1 clkstop=0
.param uin=0.45 ucm=0 refcm=0 refdm=0.9 trim=0 fin=0 ua=0
.include $ROOT/benches/macro.inc
.param tstop={tpd + 18*tclk + 324*tclk}
.tran 2n {tstop} 0 5n
.control
save v(bs) v(rdy) v(vdd) v(inp_s) v(inn_s) v(xdut.p1) v(xdut.p2) v(xdut.dp2) v(xdut.np2) v(xdut.d)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
run
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
* record for meas/dc.py: mean error, DAC moves (R3, case C1)
wrdata dc.dat v(bs) v(rdy) v(vdd) v(inp_s) v(inn_s) v(xdut.p1) v(xdut.p2) v(xdut.dp2) v(xdut.np2) v(xdut.d) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
