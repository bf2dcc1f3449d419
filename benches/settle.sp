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
* RDY rises with phi2 number 1, on CLK's 16th rise after PD's fall (15th at ff, -40 C on the
* schematic); the step's phi2 (number 2) on the next. The run ends 2 cycles after that phi2 rises
* when RDY comes on the 16th: 0.75 us past its normal end (1.25 us on the 15th)
.param tstop={tpd + 18.25*tclk}
.tran 0.2n {tstop} 0 1n
.control
save v(rdy) v(vdd) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
* the clock stops in the step's phi2 (W10): run to RDY's rise, then on to a quarter cycle into the
* next clock's high half (the step's phi2), where the clock source is set to its high level to the
* run's end; y1 at the end is its final value. CLK's period and level from its own source
let pv = @vclkp[pulse]
let tck = pv[6]
let vhi = pv[1]
stop when v(rdy) > 0.9
run
let nrdy = length(time) - 1
let trdy = time[nrdy]
if v(rdy)[nrdy] < 0.9
  echo "settle: RDY did not rise before the run's end; no figure"
  quit 1
end
let thold = trdy + 1.25 * tck
set ths = "$&thold"
set vhs = "$&vhi"
echo "settle: RDY at $&trdy s; the clock stops high at $ths s"
delete all
stop when time > $ths
resume
alter @vclkp[pulse] = [ $vhs $vhs 0 1n 1n 1n 1 ]
delete all
resume
unlet nrdy trdy thold
linearize
set wr_singlescale
set wr_vecnames
option numdgt=8
* record for meas/settle.py: 0.1 % band about the held phase's final value, from phi2's rise; step
* -0.45 V +/- 10 %
wrdata settle.dat v(rdy) v(vdd) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
