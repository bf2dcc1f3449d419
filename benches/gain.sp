* ==========================================================================
* gain.sp: open-loop DC gain of ota1 and ota2, signed
* ==========================================================================
vvdd vdd 0    {vdd}
vss  vss 0    0
iref vdd iref 10u
xbias vdd vss iref pd vbp vbpc bias
vcm   vcm  0 0.85
vcmi  vcmi 0 0.45
vp1   p1   0 {vdd}
vp1b  p1b  0 0
vp2   p2   0 0
vp2b  p2b  0 {vdd}
vpre  pre  0 0
vpreb preb 0 {vdd}
vpd   pd   0 0
vt0   t0   0 0
vt1   t1   0 0
vt2   t2   0 0
vt3   t3   0 0
vt4   t4   0 0
vt5   t5   0 0
vt6   t6   0 0
vts   ts   0 0
vac   vac  0 dc 0 ac 1
* ---- ota1 ----
* operating point only: noiseless 1 GOhm, 1000x the 1 pS gmin on every node
* servo: 1e12 s, nulls the output difference at DC only; loop gain < 1e-8 at 1 Hz
e1p i1p vcmi vol = '0.5*v(vac) - 0.5*v(s1)'
e1n i1n vcmi vol = '-0.5*v(vac) + 0.5*v(s1)'
e1s s1i 0    o1p o1n 1
r1s s1i s1   1e9 noisy=0
c1s s1  0    1e3
* CMC: no DC path of its own; its charge-balance level VPR + (CM - VCMREF)
e1c c1dc 0      vol = 'v(x1.vpr) + 0.5*(v(o1p) + v(o1n)) - v(vcm)'
r1c c1dc x1.cmc 1e9 noisy=0
x1 vdd vss i1p i1n o1p o1n vcm vbp vbpc p1 p1b p2 p2b pre preb pd t0 t1 t2 t3 t4 t5 t6 ts iref ota1
* ---- ota2 ----
e2p i2p  vcmi   vol = '0.5*v(vac) - 0.5*v(s2)'
e2n i2n  vcmi   vol = '-0.5*v(vac) + 0.5*v(s2)'
e2s s2i  0      o2p o2n 1
r2s s2i  s2     1e9 noisy=0
c2s s2   0      1e3
e2c c2dc 0      vol = 'v(x2.vpr) + 0.5*(v(o2p) + v(o2n)) - v(vcm)'
r2c c2dc x2.cmc 1e9 noisy=0
x2 vdd vss i2p i2n o2p o2n vcm vbp vbpc p1 p1b p2 p2b pre preb pd ota2

* gain: Re(v(outp,outn)/v(vac)) at 1 Hz; a negative gain prints -|dB|
.control
set num_threads=1
op
let bad = 0
let c1 = (v(o1p) + v(o1n))/2
let c2 = (v(o2p) + v(o2n))/2
let d1 = v(o1p) - v(o1n)
let d2 = v(o2p) - v(o2n)
echo "gain: operating point: ota1 output CM $&c1 V, difference $&d1 V, servo $&v(s1) V; ota2 output CM $&c2 V, difference $&d2 V, servo $&v(s2) V"
if abs(c1 - 0.85) > 0.05 or abs(c2 - 0.85) > 0.05
  echo "gain: an output CM is not at VCMREF: no operating point of the loop"
  let bad = 1
end
if abs(d1) > 0.05 or abs(d2) > 0.05
  echo "gain: an output difference is not nulled: the servo did not hold the operating point"
  let bad = 1
end
if bad = 1
  quit 1
end
ac lin 1 1 1
let a1 = real(v(o1p,o1n)/v(vac))
let a2 = real(v(o2p,o2n)/v(vac))
let p1 = 180/pi*cph(v(o1p,o1n)/v(vac))
let p2 = 180/pi*cph(v(o2p,o2n)/v(vac))
echo "gain: ota1 $&a1 V/V, phase $&p1 deg; ota2 $&a2 V/V, phase $&p2 deg"
let q1 = abs(p1)
let q2 = abs(p2)
if q1 > 90
  let q1 = 180 - q1
end
if q2 > 90
  let q2 = 180 - q2
end
if q1 > 5 or q2 > 5
  echo "gain: the phase at 1 Hz is not within 5 degrees of 0 or 180: 1 Hz is not DC for this OTA"
  quit 1
end
let g1 = 20*log10(abs(a1))
let g2 = 20*log10(abs(a2))
if a1 <= 0
  let g1 = -abs(g1)
end
if a2 <= 0
  let g2 = -abs(g2)
end
echo "ota1_gain_db = $&g1"
echo "ota2_gain_db = $&g2"
quit 0
.endc
.end
