* ==========================================================================
* conv.sp: a -6 dBFS sine, whole macro on transistors
* ==========================================================================
.include $ROOT/build/cells/clkgen.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/saccade.spice
.param tclk=500n tpd=1u vdd0={vdd} tramp=1n tpd2=1 tpd3=1 tcs=1 clkstop=0
.param uin=0 ucm=0 refcm=0 refdm=0.9 trim=0
* coherent: one period in 256 cycles (fs/256 = 7.81 kHz, band edge); -6 dBFS = 0.45 V differential
* 256 cycles, not 512: CI's longest run (V14); one period reaches both peaks
.param fin={1/(256*tclk)} ua=0.45
.include $ROOT/benches/macro.inc
* 16 wake cycles to RDY, then 256 cycles and a few more for the sampling edges
.param tstop={tpd + 18*tclk + 260*tclk}
.tran 2n {tstop} 0 5n
.control
save v(bs) v(rdy) v(vdd) v(inp_s) v(inn_s) v(xdut.p1) v(xdut.p2) v(xdut.dp2) v(xdut.np2) v(xdut.d)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
run
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
* record for meas/conv.py: tracking error, headroom, DAC moves (case C1)
wrdata conv.dat v(bs) v(rdy) v(vdd) v(inp_s) v(inn_s) v(xdut.p1) v(xdut.p2) v(xdut.dp2) v(xdut.np2) v(xdut.d) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
