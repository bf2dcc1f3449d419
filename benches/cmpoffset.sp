* ==========================================================================
* cmpoffset.sp: comparator input offset by successive approximation
* ==========================================================================

* ---- tolerances: at reltol 1e-3 the trip point moved by up to 3 mV between runs ----
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* ---- supply, clock, reset --------------------------------------------------
vdd  vdd  0   {vdd}
vss  vss  0   0
vck  cks  0   pulse(0 {vdd} 300n 0.5n 0.5n 200n 500n)
rck  cks  ck  1k
vrst rsts 0   pwl(0 {vdd} 100n {vdd} 101n 0)
rrst rsts rst 1k

* ---- inputs: ota2's outputs and their load ---------------------------------
vinp inps 0   0.85
vinn inns 0   0.85
rinp inps inp 1k
rinn inns inn 1k
cinp inp  0   0.5p
cinn inn  0   0.5p

* ---- comparator, loaded by clkgen's gates ------------------------------------
xc     vdd vss inp inn ck rst d db comparator
cd  d  0 10f
cdb db 0 10f

.control
set num_threads=1
let bad = 0
* ---- alive: +50 mV and -50 mV ----
let k = 0
while k < 2
  let vd = 0.05 - 0.1*k
  let vp = 0.85 + vd/2
  let vn = 0.85 - vd/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 0.2n 600n
  let dl = v(d)[length(v(d))-1]
  let vhl = v(vdd)[0]/2
  set dls = "$&dl"
  set vhs = "$&vhl"
  setplot const
  destroy all
  if (k = 0) & ($dls < $vhs)
    echo "cmpoffset: +50 mV gave D = 0: comparator not alive"
    let bad = 1
  end
  if (k = 1) & ($dls > $vhs)
    echo "cmpoffset: -50 mV gave D = 1: comparator not alive"
    let bad = 1
  end
  let k = k + 1
end
if bad = 1
  quit 1
end
* ---- successive approximation of the trip point ----
* offset: INP - INN at which D turns 0 -> 1, VCM 0.85 V; a fresh transient a trial
let vt = 0
let st = 0.032
let n = 0
while n < 12
  let vp = 0.85 + vt/2
  let vn = 0.85 - vt/2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 0.2n 600n
  let dl = v(d)[length(v(d))-1]
  set dls = "$&dl"
  setplot const
  destroy all
  if $dls > $vhs
    let vt = vt - st
  else
    let vt = vt + st
  end
  let st = st/2
  let n = n + 1
end
let offset_mv = vt*1000
let offset_abs_mv = abs(vt)*1000
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
quit 0
.endc
.end
