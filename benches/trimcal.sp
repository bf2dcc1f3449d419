* ==========================================================================
* trimcal.sp: ota1's DC offset at every trim code, for the production trim procedure
* ==========================================================================

* bias cell: bench circuitry, not under test
.include $ROOT/build/cells/bias.spice

.csparam vddc = {vdd}
vvdd vdd 0    {vdd}
vss  vss 0    0
iref vdd iref 10u
xbias vdd vss iref pd vbp vbpc bias
vcm   vcm  0 0.45
vcmi  vcmi 0 0.45
vp1   p1   0 {vdd}
vp1b  p1b  0 0
vp2   p2   0 0
vp2b  p2b  0 {vdd}
vpre  pre  0 0
vpreb preb 0 {vdd}
vpd   pd   0 0
* trim bits, altered per code in .control
vt0   t0   0 0
vt1   t1   0 0
vt2   t2   0 0
vt3   t3   0 0
vt4   t4   0 0
vt5   t5   0 0
vt6   t6   0 0
vts   ts   0 0
* unity gain at DC: the inputs get minus the output difference, so v(op,on) = Vos(code)
e1p ip vcmi vol = '-0.5*v(op,on)'
e1n in vcmi vol = '0.5*v(op,on)'
* CMC: no DC path of its own; its charge-balance level VPR + (CM - VCMREF)
e1c cdc 0      vol = 'v(xota.vpr) + 0.5*(v(op) + v(on)) - v(vcm)'
r1c cdc xota.cmc 1e9 noisy=0
xota vdd vss ip in op on vcm vbp vbpc p1 p1b p2 p2b pre preb pd t0 t1 t2 t3 t4 t5 t6 ts iref ota1

* codes: 0 first, then every code of the sign that corrects Vos(0) and, of the other sign, 1 to 8,
* 16, 32 and 64 (a first count of the wrong sign, Vos(0) within a few counts of zero, sends the bit
* search there); meas/trimcal.py fails on a code it needs and does not find.
* trimcal.txt: code, Vos in uV, output CM error in uV, a line each
.control
set num_threads=1
let sgn = 1
let i = 0
while i < 128
  let rep = 1
  if i > 8 and i <> 16 and i <> 32 and i <> 64
    let rep = 0
  end
  let j = 0
  while j <= rep
    let c = sgn*i
    if j = 1
      let c = -sgn*i
    end
    if i = 0 and j = 1
      break
    end
    let m = abs(c)
    if c < 0
      alter vts dc = $&vddc
    else
      alter vts dc = 0
    end
    let k = 0
    while k < 7
      let b = m - 2*floor(m/2)
      let m = floor(m/2)
      let lv = b*vddc
      alter vt$&k dc = $&lv
      let k = k + 1
    end
    op
    let vos_uv = (v(op) - v(on))*1e6
    let cm_uv = ((v(op) + v(on))/2 - 0.45)*1e6
    echo "$&c $&vos_uv $&cm_uv" >> trimcal.txt
    if i = 0
      if vos_uv > 0
        let sgn = -1
      end
    end
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
quit 0
.endc
.end
