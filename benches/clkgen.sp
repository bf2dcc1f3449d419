* ==========================================================================
* clkgen.sp: clock generator: non-overlap, wake, supply current
* ==========================================================================

* hd cells: the kit's layout extracted with capacitance; clkgen the level above
.include $ROOT/build/cells/clkgen.spice
.csparam vddc={vdd}

* supply
vdd vdd 0 {vdd}

* CLK: 1 ns edges through 100 Ohm; runs until 12.25 us, low until 13.5 us, then high
vclkr clkr 0   pulse(0 {vdd} 0 1n 1n 249n 500n)
vclkh clkh 0   pwl(0 0 13.5u 0 13.501u {vdd})
bclk  clks 0   v = v(clkr) * (time < 12.3u ? 1 : 0) + v(clkh)
rclk  clks clk 100

* PD through 1 kOhm, 1 ns edges
vpd pds 0  pwl(0 {vdd} 1.01u {vdd} 1.011u 0 12.1u 0 12.101u {vdd})
rpd pds pd 1k

* D (the comparator's SR-latch output): 0 until RDY and in power-down, then 1 1 0 1 1 0 ...
* with edges at mid phi1; through 1 kOhm
vdr dr 0 pulse(0 {vdd} 9.375u 1n 1n 999n 1500n)
bd  ds 0 v = v(dr) * (time < 12.05u ? 1 : 0)
rd  ds d 1k

xdut vdd 0 clk pd d p1 p1b p1e p2 p2b p2e dp2 dp2b np2 np2b ckc rst sumcl outcl outclb outsh outshb
+ pre preb bs rdy clkgen

* loads: the next stages' gate capacitance
* P1/P1B/P2/P2B: up to 16 low-Vt switch gates each (scnet1, scnet2, CMFB refresh): 0.2 pF
cp1  p1  0 200f
cp1b p1b 0 200f
cp2  p2  0 200f
cp2b p2b 0 200f
* P1E/P2E: about 8 NMOS top-plate switches
cp1e p1e 0 100f
cp2e p2e 0 100f
* DAC steering gates (VREFN NMOS on DP2/NP2, VREFP PMOS on DP2B/NP2B) in scnet1 and scnet2
cdp2  dp2  0 50f
cdp2b dp2b 0 50f
cnp2  np2  0 50f
cnp2b np2b 0 50f
* comparator clock and reset (StrongARM tail/precharge gates, SR-latch reset)
cckc ckc 0 30f
crst rst 0 30f
* wake-sequence clamps and presets (TG gates in both integrators and CMFBs)
csum  sumcl  0 40f
cocl  outcl  0 40f
coclb outclb 0 40f
cosh  outsh  0 20f
coshb outshb 0 20f
cpre  pre    0 30f
cpreb preb   0 30f
* bitstream pin and ready flag
cbs  bs  0 50f
crdy rdy 0 20f

* steps: trtol 1 holds the edges to their truncation error, 2 ns largest step between them
* (gap at ff_hot, -40 C: 3.207 ns; 3.204 ns at a fixed 0.2 ns step, 3.210 ns at 0.05 ns)
.option trtol=1

* a failed check prints no figure and ends with quit 1
.control
set num_threads=1
tran 10p 14.5u 0 2n

let vs = vddc
let h = vs/2
let lo = 0.1*vs
let hi = 0.9*vs
let fails = 0

* ---- edges of PD and CLK
let tpdf = -1
meas tran tpdf when v(pd)=$&h fall=1
let tpdr = -1
meas tran tpdr when v(pd)=$&h rise=1 td=2u
if tpdf < 0 | tpdr < 0
  echo "check failed: PD edges not found"
  let fails = fails + 1
end
let te1 = -1
let te8 = -1
let te16 = -1
meas tran te1 when v(clk)=$&h rise=1 td=$&tpdf
meas tran te8 when v(clk)=$&h rise=8 td=$&tpdf
meas tran te16 when v(clk)=$&h rise=16 td=$&tpdf
if te1 < 0 | te8 < 0 | te16 < 0
  echo "check failed: CLK edges after PD's fall not found"
  let fails = fails + 1
end

* ---- window from PD's fall to PD's rise, for counting crossings (sample to sample)
let n = length(time)
let tw = time[1,n-1]
let w = (tw gt tpdf) and (tw lt tpdr)
let w0 = tw lt tpdf

* ---- non-overlap: how far each family is 'on' (the largest of its signals, P1B/P2B/DP2B/NP2B
* counted from the supply down); a family is on past half supply
let m1 = v(p1)
foreach s p1e ckc
  let t = v($s)
  let m1 = m1*(m1 ge t) + t*(t gt m1)
end
let t = vs - v(p1b)
let m1 = m1*(m1 ge t) + t*(t gt m1)
let m2 = v(p2)
foreach s p2e dp2 np2
  let t = v($s)
  let m2 = m2*(m2 ge t) + t*(t gt m2)
end
foreach s p2b dp2b np2b
  let t = vs - v($s)
  let m2 = m2*(m2 ge t) + t*(t gt m2)
end
let on1 = m1 gt h
let on2 = m2 gt h
let both = on1 and on2
let gapok = 1
if vecmax(both) > 0
  echo "check failed: phi1 and phi2 families overlap"
  let gapok = 0
end
* phi2 runs first (PD falls while CLK is high): 23 phi2 pulses and 22 phi1 pulses before PD rises
let gmin = 1
let gat = 0
let k = 1
while k <= 22
  let a = -1
  let b = -1
  let c = -1
  let e = -1
  meas tran a when m2=$&h fall=$&k
  meas tran b when m1=$&h rise=$&k
  meas tran c when m1=$&h fall=$&k
  let kn = k + 1
  meas tran e when m2=$&h rise=$&kn
  if a < 0 | b < 0 | c < 0 | e < 0
    echo "check failed: phase pulse $&k missing"
    let gapok = 0
  else
    let g1 = b - a
    let g2 = e - c
    if g1 < gmin
      let gmin = g1
      let gat = b
    end
    if g2 < gmin
      let gmin = g2
      let gat = e
    end
  end
  let k = k + 1
end
* no extra or missing pulse: 23 phi2 and 22 phi1 pulses between PD's fall and rise, none before
let dx = on1[1,n-1] - on1[0,n-2]
let c0 = (dx gt 0) and w
let r1 = mean(c0)*length(c0)
let c0 = (dx gt 0) and w0
let r1pd = mean(c0)*length(c0)
let dx = on2[1,n-1] - on2[0,n-2]
let c0 = (dx gt 0) and w
let r2 = mean(c0)*length(c0)
let c0 = (dx gt 0) and w0
let r2pd = mean(c0)*length(c0)
if abs(r1 - 22) > 0.5 | abs(r2 - 23) > 0.5 | r1pd > 0.5 | r2pd > 0.5
  echo "check failed: phase pulse count (phi1 $&r1, phi2 $&r2 while running; $&r1pd, $&r2pd in power-down)"
  let gapok = 0
end
if gapok = 0
  let fails = fails + 1
end

* ---- power-down state (at 0.9 us, before PD falls, and at 13.4 us, after re-entry)
let pdok = 1
foreach tp 0.9u 13.4u 14.4u
  foreach s rst sumcl outcl outshb pre p1b p2b dp2b np2b
    let y = -1
    meas tran y find v($s) at=$tp
    if y < hi
      echo "check failed: $s not high in power-down at $tp"
      let pdok = 0
    end
  end
  foreach s outclb outsh preb rdy bs ckc p1 p1e p2 p2e dp2 np2
    let y = 2*vs
    meas tran y find v($s) at=$tp
    if y > lo
      echo "check failed: $s not low in power-down at $tp"
      let pdok = 0
    end
  end
end
if pdok = 0
  let fails = fails + 1
end

* ---- wake sequence: each signal changes once at its cycle (within 40 ns of that CLK edge)
let wok = 1
* changes at the 8th edge only
foreach s outcl outclb pre preb
  let y = -1
  meas tran y when v($s)=$&h cross=1 td=$&tpdf
  if y < te8 | y > te8 + 40n
    echo "check failed: $s did not change at wake cycle 8"
    let wok = 0
  end
  let dx = (v($s) gt h)
  let dx = dx[1,n-1] - dx[0,n-2]
  let c0 = (dx ne 0) and w
  let nc = mean(c0)*length(c0)
  if abs(nc - 1) > 0.5
    echo "check failed: $s changed $&nc times while running (once expected)"
    let wok = 0
  end
end
* changes at the 16th edge only
foreach s rdy rst sumcl
  let y = -1
  meas tran y when v($s)=$&h cross=1 td=$&tpdf
  if y < te16 | y > te16 + 40n
    echo "check failed: $s did not change at wake cycle 16"
    let wok = 0
  end
  let dx = (v($s) gt h)
  let dx = dx[1,n-1] - dx[0,n-2]
  let c0 = (dx ne 0) and w
  let nc = mean(c0)*length(c0)
  if abs(nc - 1) > 0.5
    echo "check failed: $s changed $&nc times while running (once expected)"
    let wok = 0
  end
end
* OUTSH/OUTSHB: on at the 8th edge, off at the 16th
foreach s outsh outshb
  let y = -1
  meas tran y when v($s)=$&h cross=1 td=$&tpdf
  if y < te8 | y > te8 + 40n
    echo "check failed: $s did not change at wake cycle 8"
    let wok = 0
  end
  let y = -1
  meas tran y when v($s)=$&h cross=2 td=$&tpdf
  if y < te16 | y > te16 + 40n
    echo "check failed: $s did not change at wake cycle 16"
    let wok = 0
  end
  let dx = (v($s) gt h)
  let dx = dx[1,n-1] - dx[0,n-2]
  let c0 = (dx ne 0) and w
  let nc = mean(c0)*length(c0)
  if abs(nc - 2) > 0.5
    echo "check failed: $s changed $&nc times while running (twice expected)"
    let wok = 0
  end
end
* phases run during wake: P1 and NP2 (D = 0) pulse in the first cycle after PD's fall
foreach s p1 np2
  let y = -1
  meas tran y when v($s)=$&h rise=1 td=$&tpdf
  if y < 0 | y > te1 + 300n
    echo "check failed: $s not running during wake"
    let wok = 0
  end
end
* comparator clock only once RDY = 1, from the first full phi1 after it (no runt as RDY rises
* at the 16th edge, which ends a phi1), then every phi1
let y = -1
meas tran y when v(ckc)=$&h rise=1 td=$&tpdf
if y < te16 + 200n | y > te16 + 300n
  echo "check failed: CKC does not start at the first phi1 after RDY"
  let wok = 0
end
let y = 2*vs
let t = te16 + 200n
meas tran y max v(ckc) from=$&tpdf to=$&t
if y > lo
  echo "check failed: CKC pulse or runt before the first phi1 after RDY"
  let wok = 0
end
let y = -1
meas tran y when v(ckc)=$&h rise=5 td=$&tpdf
if y < 0
  echo "check failed: CKC not running after RDY"
  let wok = 0
end
* BS = 0 until RDY, then follows D (D first rises at 9.375 us)
let tdr = -1
meas tran tdr when v(d)=$&h rise=1
let y = -1
meas tran y when v(bs)=$&h rise=1 td=$&tpdf
if tdr < te16 | y < tdr | y > tdr + 20n
  echo "check failed: BS does not follow D after RDY"
  let wok = 0
end
* DP2 acts only with D = 1 after RDY
let y = -1
meas tran y when v(dp2)=$&h rise=1 td=$&tpdf
if y < tdr | y > tdr + 500n
  echo "check failed: DP2 does not follow D"
  let wok = 0
end
if wok = 0
  let fails = fails + 1
end

* ---- supply currents
let ia = 1
meas tran ia avg i(vdd) from=10u to=12u
let ib = 1
meas tran ib avg i(vdd) from=13.0u to=13.45u
let ic = 1
meas tran ic avg i(vdd) from=14.0u to=14.45u

* ---- figures
if gapok = 1
  let gap_ns = gmin*1e9
  let gatus = gat*1e6
  echo "gap_ns = $&gap_ns"
  echo "note: the least gap ends at $&gatus us"
end
if tpdf > 0
  let y = -1
  meas tran y when v(rdy)=$&h rise=1 td=$&tpdf
  if y > 0
    let rdy_us = (y - tpdf)*1e6
    echo "rdy_us = $&rdy_us"
  else
    echo "check failed: RDY never rises"
    let fails = fails + 1
  end
end
if wok = 1 & pdok = 1
  echo "wake_ok = 1"
end
if ia < 0
  let idd = -ia*1e6
  echo "idd_clkgen_ua = $&idd"
else
  echo "check failed: running supply current not measured"
  let fails = fails + 1
end
if ib < 1 & ic < 1 & pdok = 1
  let ipd = -ib*1e6
  if -ic*1e6 > ipd
    let ipd = -ic*1e6
  end
  let ipdlo = -ib*1e6
  let ipdhi = -ic*1e6
  echo "ipd_clk_low_ua = $&ipdlo"
  echo "ipd_clk_high_ua = $&ipdhi"
  echo "ipd_clkgen_ua = $&ipd"
else
  echo "check failed: power-down current not reported (not measured, or power-down state wrong)"
  let fails = fails + 1
end
if fails > 0
  echo "clkgen bench: $&fails check(s) failed"
  quit 1
end
quit 0
.endc
.end
