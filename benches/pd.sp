* ==========================================================================
* pd.sp: power-down supply current at 85 C, clock stopped
* ==========================================================================
.include $ROOT/build/cells/clkgen.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/saccade.spice
* VDD ramps in 1 us with PD high; the clock stops at 3 us, low, then high
.param tclk=500n tpd=1 vdd0=0 tramp=1u tpd2=1 tpd3=1 tcs=3u clkstop=0
.param uin=0 ucm=0 refcm=0 refdm=0.9 trim=0 fin=0 ua=0
.include $ROOT/benches/macro.inc
.tran 2n 8u 0 5n
.control
save v(qdd) v(vdd) v(bs) v(rdy) v(xdut.d) v(xdut.db) v(xdut.ckc) v(xdut.rst) v(xdut.p1) v(xdut.p2)
+ v(xdut.p1e) v(xdut.p2e) v(xdut.dp2) v(xdut.np2) v(xdut.sumcl) v(xdut.outcl) v(xdut.outsh) v(xdut.pre)
* each reading is printed as read and kept; the figure is the larger of the two readings
let reading = vector(2)
let level = 0
while level < 2
  alterparam clkstop = $&level
  reset
  run
  let bad = 0
  meas tran vddm find v(vdd) at=6u
  * every latch node within 50 mV of a rail (R5), or no figure
  foreach n bs rdy xdut.d xdut.db xdut.ckc xdut.rst xdut.p1 xdut.p2 xdut.p1e xdut.p2e xdut.dp2 xdut.np2 xdut.sumcl xdut.outcl xdut.outsh xdut.pre
    meas tran vn find v($n) at=6u
    if (vn > 0.05) & (vn < vddm - 0.05)
      echo "latch node $n at $&vn V, not at a rail"
      let bad = 1
    end
  end
  if bad
    echo "pd: a latch node is not at a rail; no figure"
    quit 1
  end
  * mean VDD current over the last 2 us, bench reference excluded
  meas tran q1 find v(qdd) at=6u
  meas tran q2 find v(qdd) at=8u
  let ipd = (q2 - q1) * 1e-9 / 2u * 1e6
  echo "ipd_clk$&level = $&ipd"
  let reading[level] = ipd
  let level = level + 1
end
let worst = vecmax(reading)
echo "ipd_ua = $&worst"
.endc
.end
