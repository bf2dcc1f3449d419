* ==========================================================================
* noise.sp: ota1's in-band input noise, 10 Hz-7.8 kHz, .noise
* ==========================================================================
* default sparse solver: .noise does not run on KLU, the configuration's solver
.option sparse
.csparam vddc = {vdd}
vvdd vdd 0    {vdd}
vss  vss 0    0
iref vdd iref 10u
xbias vdd vss iref pd vbp vbpc bias
vcm  vcm  0 0.85
vcmi vcmi 0 0.45
* clocks held: phase 1 (P1 high), P2 low; PRE low, PD low; trim code 0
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
* differential input: the AC source (vac) and the servo's correction, around VCMI
vac vac 0 dc 0 ac 1
* operating point only: noiseless 1 GOhm, 1000x the 1 pS gmin on every node
* servo: 1e12 s, nulls the output difference at DC only
einp  inp  vcmi vol = '0.5*v(vac) - 0.5*v(srv)'
einn  inn  vcmi vol = '-0.5*v(vac) + 0.5*v(srv)'
esrvi srvi 0    outp outn 1
rsrv  srvi srv  1e9 noisy=0
csrv  srv  0    1e3
* CMC: no DC path of its own; operating-point path at the CMFB's steady state, common mode alone
ecmc cmcdc 0        vol = 'v(xota.vpr) + 0.5*(v(outp) + v(outn)) - v(vcm)'
rcmc cmcdc xota.cmc 1e9 noisy=0
xota vdd vss inp inn outp outn vcm vbp vbpc p1 p1b p2 p2b pre preb pd t0 t1 t2 t3 t4 t5 t6 ts iref ota1

* noise.raw for meas/noise.py; pair_headroom_mv: Vsd - |Vdsat| of M1, M2
.control
set num_threads=1
op
let vcmo = (v(outp) + v(outn))/2
let vdo = v(outp) - v(outn)
echo "noise: operating point: output CM $&vcmo V, output difference $&vdo V, X1 $&v(xota.x1) V"
let h1 = abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h2 = abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hw = h1
if h2 < h1
  let hw = h2
end
let hw = hw*1000
let vgsl = v(xota.x1)*1000
set hws = "$&hw"
set vgsls = "$&vgsl"
let bad = 0
if abs(vcmo - 0.85) > 0.05
  echo "noise: output CM $&vcmo V is not at VCMREF: no operating point of the loop"
  let bad = 1
end
if abs(vdo) > 0.05
  echo "noise: output difference $&vdo V: the servo did not hold the operating point"
  let bad = 1
end
if bad = 1
  quit 1
end
echo "pair_headroom_mv = $hws"
echo "load_vgs_mv = $vgsls"
noise v(outp,outn) vac dec 40 10 7.8k 1
* every generator's output-referred density, with the spectra, for meas/noise.py
setplot noise1
set filetype=ascii
write noise.raw
quit 0
.endc
.end
