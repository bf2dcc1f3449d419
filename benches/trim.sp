* ==========================================================================
* trim.sp: ota1 trim DAC range and carry steps, unity gain
* ==========================================================================

* bias cell: bench circuitry, not under test; its schematic included so that ota1's own
* configuration, which lists ota1 alone, runs this deck too (V13)
.include $ROOT/build/cells/bias.spice

.csparam vddc = {vdd}
vvdd vdd 0 {vdd}
vss  vss 0 0
* bias: the project's bias cell (VBP/VBPC), fed by the bench reference current, 10 uA into IREF
iref vdd iref 10u
xbias vdd vss iref pd vbp vbpc bias
vcmi vcmi 0 0.45
* clocks: 2 MHz, non-overlapping 238 ns phases, 1 ns edges, through 1 kOhm
vp1  p1s  0   pulse(0 {vdd} 5n 1n 1n 238n 500n)
vp1b p1bs 0   pulse({vdd} 0 5n 1n 1n 238n 500n)
vp2  p2s  0   pulse(0 {vdd} 255n 1n 1n 238n 500n)
vp2b p2bs 0   pulse({vdd} 0 255n 1n 1n 238n 500n)
rp1  p1s  p1  1k
rp1b p1bs p1b 1k
rp2  p2s  p2  1k
rp2b p2bs p2b 1k
* PRE presets the CMFB capacitors for 1.5 us, then releases (edge 1 ns)
vpre  pres  0    pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vpreb prebs 0    pwl(0 0 1.5u 0 1.501u {vdd})
rpre  pres  pre  1k
rpreb prebs preb 1k
vpd   pd    0    0
* trim bits (altered per point in .control), through 1 kOhm
vt0 t0s 0  0
vt1 t1s 0  0
vt2 t2s 0  0
vt3 t3s 0  0
vt4 t4s 0  0
vt5 t5s 0  0
vt6 t6s 0  0
vts tss 0  0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rt6 t6s t6 1k
rts tss ts 1k
* unity gain through a switch's worth of wiring (2 kOhm), loads of the modulator's order
rfp outp inn 2k
rfn outn inp 2k
clp outp 0   1p
cln outn 0   1p
cip inp  0   0.2p
cin inn  0   0.2p
* unity gain: OUTP -> INN, OUTN -> INP; Vos input-referred; code +m (TS = 0) moves Vos up
xota vdd vss inp inn outp outn vcmi vbp vbpc p1 p1b p2 p2b pre preb pd t0 t1 t2 t3 t4 t5 t6 ts iref ota1
* every point from .ic, PRE high for 1.5 us (R4/R7)
* largest step 5 ns: range and steps within 0.001 LSB of a 1 ns run (tt, 85 C; design notes)
.ic v(outp)=0.45 v(outn)=0.45 v(inp)=0.45 v(inn)=0.45

* range_mv: min(Vos(+127) - Vos(0), Vos(0) - Vos(-127)), signed: a wrong sign bit gives
* a negative range, not a refused run; alive checks (R7) first; a failure: quit 1
.control
set num_threads=1
* codes: 0, the carries 0->1 1->2 3->4 7->8 15->16 31->32 63->64, +127, -127, +/-16
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 127 16
let codes[14] = -127
let codes[15] = -16
let np = length(codes)
let vosv = vector(np)
let vcmv = vector(np)
let bad = 0
let tstop = 5e-6
let i = 0
while i < np
  let c = codes[i]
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
  tran 1n 5u 0 5n
  let tl = time[length(time)-1]
  if tl < tstop*0.999
    echo "trim: point $&i (code $&c) did not finish"
    let bad = 1
    break
  end
  linearize v(outp) v(outn)
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn))/2
  let n2 = length(vd)
  let vosp = mean(vd[n2-501,n2-1])
  let vcmp = mean(vc[n2-501,n2-1])
  let vlo = vecmin(v(outp)[n2-501,n2-1])
  let vlo2 = vecmin(v(outn)[n2-501,n2-1])
  let vmin = vlo
  if vlo2 < vlo
    let vmin = vlo2
  end
  * R7: output CM within 10 mV of VCMREF (0.45 V) and outputs off the rails, at every point
  let cmerr = vcmp - 0.45
  echo "trim point: code $&c vos_mv $&vosp vcm_err_mv $&cmerr"
  if abs(cmerr) > 0.010
    echo "trim: output CM error $&cmerr V at code $&c: OTA not alive"
    let bad = 1
  end
  if vmin < 0.1
    echo "trim: an output is at the rail at code $&c"
    let bad = 1
  end
  set vs = "$&vosp"
  set vcs = "$&vcmp"
  setplot const
  let vosv[i] = $vs
  let vcmv[i] = $vcs
  destroy all
  let i = i + 1
end
if bad = 0
  * indices: 0:0 1:+1 2:+2 3:+3 4:+4 5:+7 6:+8 7:+15 8:+16 9:+31 10:+32 11:+63 12:+64 13:+127 14:-127 15:-16
  let lsb = (vosv[13] - vosv[0])/127
  let s16p = vosv[8] - vosv[0]
  let s16n = vosv[0] - vosv[15]
  if lsb < 20e-6
    echo "trim: mean positive step $&lsb V is below 0.02 mV (dead OTA or dead DAC)"
    let bad = 1
  else
    let r16p = s16p/(16*lsb)
    let r16n = s16n/(16*lsb)
    if r16p < 0.7 or r16p > 1.3
      echo "trim: +16-code step $&r16p of 16 LSB, outside 0.7..1.3"
      let bad = 1
    end
  end
end
if bad = 0
  let rp = vosv[13] - vosv[0]
  let rn = vosv[0] - vosv[14]
  let rng = rp
  if rn < rp
    let rng = rn
  end
  let range_mv = rng*1000
  let lsb_mv = lsb*1000
  let vos0_mv = vosv[0]*1000
  let st01 = (vosv[1] - vosv[0])/lsb
  let st12 = (vosv[2] - vosv[1])/lsb
  let st34 = (vosv[4] - vosv[3])/lsb
  let st78 = (vosv[6] - vosv[5])/lsb
  let st1516 = (vosv[8] - vosv[7])/lsb
  let st3132 = (vosv[10] - vosv[9])/lsb
  let st6364 = (vosv[12] - vosv[11])/lsb
  let cmw = vecmax(abs(vcmv - 0.45))*1000
  echo "range_mv = $&range_mv"
  echo "lsb_mv = $&lsb_mv"
  echo "vos0_mv = $&vos0_mv"
  echo "cm_err_max_mv = $&cmw"
  echo "step_m16_lsb = $&r16n"
  echo "step_0_1_lsb = $&st01"
  echo "step_1_2_lsb = $&st12"
  echo "step_3_4_lsb = $&st34"
  echo "step_7_8_lsb = $&st78"
  echo "step_15_16_lsb = $&st1516"
  echo "step_31_32_lsb = $&st3132"
  echo "step_63_64_lsb = $&st6364"
else
  quit 1
end
quit 0
.endc
.end
