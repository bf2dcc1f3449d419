* stab: loop stability of both OTAs in their integrators, in the whole macro, from clocked transients
* (the switched-capacitor CMFB has no DC operating point, so no .ac: tools.md). VREFP = VREFN = VCM +
* 50 mV, so the DAC adds no differential step and the loops stay linear; the input is 20 mV
* differential at a common mode of VCM + 100 mV. In every phi2, y1 steps by a1·u = 5 mV, y2 by a2·y1,
* and both integrators' common modes are kicked (Cs1 and Cd2 bottom plates move by 50 mV in common
* mode); in every phi1 Cs2 loads y1, the top plates leave the summing nodes and the comparator kicks
* back into y2. The phases of cycle 3 after RDY are read (the release from wake has died out).
* Figures (by meas/stab.py): the phase margin estimated from the decay of each response's ringing
* (second-order estimate, see meas/settling.py; 73.8 deg is the bound where no ringing is seen),
* pm_dm_deg the least of the differential ones, pm_cm_deg the least of the common-mode ones.
* R1: at the end of the run, each OTA tail device's Vsd - |Vdsat| (tail_*_margin_mv; positive =
* saturated), read from the device operating point (schematic device names).
.include $ROOT/build/cells/clkgen.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/saccade.spice
.param tclk=500n tpd=1u vdd0={vdd} tramp=1n tpd2=1 tpd3=1 tcs=1 clkstop=0
.param uin=0.02 ucm=0.1 refcm=0.05 refdm=0 trim=0 fin=0 ua=0
.include $ROOT/benches/macro.inc
.param tstop={tpd + 24*tclk}
.tran 0.2n {tstop} 0 1n
.control
save v(rdy) v(vdd) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
run
let m = abs(@m.xdut.xi1.xota.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xi1.xota.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
let m = m * 1000
echo "tail_ota1_mt1_margin_mv = $&m"
let m = abs(@m.xdut.xi1.xota.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xi1.xota.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
let m = m * 1000
echo "tail_ota1_mt2_margin_mv = $&m"
let m = abs(@m.xdut.xi2.xota.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xi2.xota.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
let m = m * 1000
echo "tail_ota2_mt1_margin_mv = $&m"
let m = abs(@m.xdut.xi2.xota.xmt2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xi2.xota.xmt2.msky130_fd_pr__pfet_01v8[vdsat])
let m = m * 1000
echo "tail_ota2_mt2_margin_mv = $&m"
linearize
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata stab.dat v(rdy) v(vdd) v(xdut.p1) v(xdut.p1e) v(xdut.p2) v(xdut.p2e) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.endc
.end
