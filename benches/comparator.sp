* ==========================================================================
* comparator.sp: decision time at +-1 mV around VCM (R3)
* ==========================================================================

* ---- tolerances: at reltol 1e-3 the 1 mV decisions came out inverted at ff, 1.7 V, 85 C (a
* numerical trip point, not the circuit's: the same deck at 1e-6 decides right there) ----
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

vdd  vdd  0   {vdd}
vss  vss  0   0
vck  cks  0   pulse(0 {vdd} 900n 0.5n 0.5n 200n 500n)
rck  cks  ck  1k
vrst rsts 0   pwl(0 {vdd} 500n {vdd} 501n 0)
rrst rsts rst 1k
* cycles (mV): +1, -1, -100, +1, +100, -1; D must be 1, 0, 0, 1, 1, 0
* cycle k has its CK rise at 900n + k*500n; its input is set at 750n + k*500n
vinp inps 0 pwl(0 0.85 750n 0.85 751n 0.8505 1250n 0.8505 1251n 0.8495 1750n 0.8495 1751n 0.80
+ 2250n 0.80 2251n 0.8505 2750n 0.8505 2751n 0.90 3250n 0.90 3251n 0.8495)
vinn inns 0 pwl(0 0.85 750n 0.85 751n 0.8495 1250n 0.8495 1251n 0.8505 1750n 0.8505 1751n 0.90
+ 2250n 0.90 2251n 0.8495 2750n 0.8495 2751n 0.80 3250n 0.80 3251n 0.8505)
rinp inps inp 1k
rinn inns inn 1k
cinp inp  0   0.5p
cinn inn  0   0.5p
xc vdd vss inp inn ck rst d db comparator
* clkgen gates on D and DB
cd  d  0 10f
cdb db 0 10f

* tdec_ns: worst 1 mV decision, CK rise to D at VDD/2; ok: all twelve right
.control
set num_threads=1
let fail = 0
let sfail = 0
let wrong = 0
let tdec = 0
let ibad = 0
let iworst = 0
* ---- two supplies: the corner's, then 1.7 V (the crossing of fast transistors and low supply) ----
let vsup = vector(2)
let vsup[0] = @vdd[dc]
let vsup[1] = 1.7
let m = 0
while m < 2
let vs = vsup[m]
alter vdd dc = $&vs
alter @vck[pulse] = [ 0 $&vs 900n 0.5n 0.5n 200n 500n ]
alter @vrst[pwl] = [ 0 $&vs 500n $&vs 501n 0 ]
tran 0.1n 3.9u
let vh = v(vdd)[0]/2
* expected D after each cycle k = 0..5
let dexp = vector(6)
let dexp[0] = 1
let dexp[1] = 0
let dexp[2] = 0
let dexp[3] = 1
let dexp[4] = 1
let dexp[5] = 0
let k = 0
while k < 6
  let tck = -1
  let tsmp = -1
  let t0 = 850n + k*500n
  meas tran tck when v(ck)=$&vh rise=1 td=$&t0
  if tck < 0
    let fail = 1
  end
  let ts = 1350n + k*500n
  meas tran tsmp find v(d) at=$&ts
  if tsmp < 0
    let sfail = 1
  end
  let dk = 0
  if tsmp > vh
    let dk = 1
  end
  if dk <> dexp[k]
    let wrong = 1
  end
  * the 1 mV cycles: time from CK's rise to D crossing VDD/2
  if (k = 0) | (k = 1) | (k = 3) | (k = 5)
    let td = -1
    if dexp[k] = 1
      meas tran td when v(d)=$&vh rise=1 td=$&tck
    else
      meas tran td when v(d)=$&vh fall=1 td=$&tck
    end
    if td < 0
      let fail = 1
    else
      let dt = td - tck
      if dt > 250n
        let fail = 1
      end
      if dt > tdec
        let tdec = dt
      end
    end
  end
  let k = k + 1
end
let iavg = -1
meas tran iavg avg i(vdd) from=900n to=3.9u
if iavg < 0
  if -iavg > iworst
    let iworst = -iavg
  end
else
  let ibad = 1
end
let m = m + 1
end
let iavg = -iworst
if ibad = 1
  let iavg = 1
end
* a decision time only when every decision was right and every crossing was found
if (fail = 0) & (wrong = 0) & (sfail = 0)
  let tdec_ns = tdec*1e9
  echo "tdec_ns = $&tdec_ns"
end
if sfail = 0
  if wrong = 0
    echo "ok = 1"
  else
    echo "ok = 0"
  end
end
if iavg < 0
  let icomp_ua = -iavg*1e6
  echo "icomp_ua = $&icomp_ua"
end
if (fail = 0) & (wrong = 0) & (sfail = 0) & (iavg < 0)
  quit 0
end
quit 1
.endc
.end
