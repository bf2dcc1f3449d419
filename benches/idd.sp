* ==========================================================================
* idd.sp: supply current converting, input shorted at VCM
* ==========================================================================
.include $ROOT/build/cells/clkgen.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/saccade.spice
.param tclk=500n tpd=1u vdd0={vdd} tramp=1n tpd2=1 tpd3=1 tcs=1 clkstop=0
.param uin=0 ucm=0 refcm=0 refdm=0.9 trim=0 fin=0 ua=0
.include $ROOT/benches/macro.inc
.param tstop={tpd + 18*tclk + 52*tclk}
.tran 2n {tstop} 0 5n
.control
save v(rdy) v(qdd) v(vdd)
run
meas tran vddm find v(vdd) at=1u
let vh = vddm / 2
meas tran trdy when v(rdy)=$&vh rise=1
* VDD pin only, bench references not counted; 40 cycles from RDY + 10; no RDY, no figure
let t1 = trdy + 10*500n
let t2 = trdy + 50*500n
meas tran q1 find v(qdd) at=$&t1
meas tran q2 find v(qdd) at=$&t2
let idd = (q2 - q1) * 1e-9 / (t2 - t1) * 1e6
echo "idd_ua = $&idd"
.endc
.end
