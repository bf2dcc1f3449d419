* ==========================================================================
* trimsearch.sp: ota1 offset trim by SAR, then the held code
* ==========================================================================

vvdd vdd 0 {vdd}
vss  vss 0 0
* bias: the project's bias cell (VBP/VBPC), fed by the bench reference current, 10 uA into IREF
iref vdd iref 10u
xbias vdd vss iref pd vbp vbpc bias
vcmi vcmi 0 0.45
* clocks: 2 MHz, non-overlapping 238 ns phases, 1 ns edges, through 1 kOhm; levels follow {vdd}
vp1   p1s   0    pulse(0 {vdd} 5n 1n 1n 238n 500n)
vp1b  p1bs  0    pulse({vdd} 0 5n 1n 1n 238n 500n)
vp2   p2s   0    pulse(0 {vdd} 255n 1n 1n 238n 500n)
vp2b  p2bs  0    pulse({vdd} 0 255n 1n 1n 238n 500n)
rp1   p1s   p1   1k
rp1b  p1bs  p1b  1k
rp2   p2s   p2   1k
rp2b  p2bs  p2b  1k
vpre  pres  0    pwl(0 {vdd} 1u {vdd} 1.001u 0)
vpreb prebs 0    pwl(0 0 1u 0 1.001u {vdd})
rpre  pres  pre  1k
rpreb prebs preb 1k
vpd   pd    0    0
vt0   t0s   0    0
vt1   t1s   0    0
vt2   t2s   0    0
vt3   t3s   0    0
vt4   t4s   0    0
vt5   t5s   0    0
vt6   t6s   0    0
vts   tss   0    0
rt0   t0s   t0   1k
rt1   t1s   t1   1k
rt2   t2s   t2   1k
rt3   t3s   t3   1k
rt4   t4s   t4   1k
rt5   t5s   t5   1k
rt6   t6s   t6   1k
rts   tss   ts   1k
rfp   outp  inn  2k
rfn   outn  inpa 2k
* added input offset: 0 in the native search, then the carry search's (Vos moves down by vadd)
vadd  inpa  inp  dc 0
clp   outp  0    1p
cln   outn  0    1p
cip   inp   0    0.2p
cin   inn   0    0.2p
* unity gain: OUTP -> INN, OUTN -> INP; CMFB reference at VCMI
xota vdd vss inp inn outp outn vcmi vbp vbpc p1 p1b p2 p2b pre preb pd t0 t1 t2 t3 t4 t5 t6 ts iref ota1
* every point from .ic, PRE high for 1 us; Vos: mean over 3.0-3.5 us
* largest step 5 ns: every offset within 0.1 uV of a 0.5 ns run (tt, sample 4; design notes)
.ic v(outp)=0.45 v(outn)=0.45 v(inp)=0.45 v(inn)=0.45
.csparam vddc = {vdd}

* mismatch sample kept across alterparam/reset; set temp after each reset
* two searches at 27 C, header supply: the native offset (then the six held points), and the
* carry search: vadd sets Vos at code 0 to 63.5 LSBs of the typical DAC, so the code lands at the
* 63-64 carry (within a code or two of mismatch), where the DAC is weakest (W1); trimsearch.txt for meas/trimsearch.py
* alive (R7): CM within 10 mV, off the rails, +/-16 codes 32 LSB +/- 30 %; a failure: quit 1
.control
set num_threads=1
let vnow = vddc
let lsbn = 0.180e-3
* the LSB at tt, 27 C (trim bench, schematic and extracted alike to 1 %): the carry search's target
let lsbt = 0.1685e-3
let pass = 0
let lsbs = lsbn
let vaddv = 0
let bad = 0
let tstop = 3.5e-6

* ---- one point: set code 'code' (signed), run, fill vosp / vcmp, set bad on a failed check ----
define dummy(x) x
let vosp = 0
let vcmp = 0
let cmworst = 0

* ======== SAR at 27 C, header supply ========
let plist = vector(1)
let nrun = 0
* code 0
let code = 0
let step = 0
let sarbit = 6
let m = 0
let sgn = 1
let phase = 0
* phases: 0 = code 0, 1 = SAR bits, 2 = neighbours, 3 = +/-16 at the code, then held points
let found = 0
let best = 0
let bestabs = 1
let vos0 = 0
let cand = 0
let trial = 0
let done = 0
* list of held points (temp, vdd)
compose htemp values 27 27 27 27 27 27
let htemp[0] = -40
let htemp[1] = -40
let htemp[2] = 27
let htemp[3] = 27
let htemp[4] = 85
let htemp[5] = 85
compose hvdd values 1.7 1.9 1.7 1.9 1.7 1.9
let hres = vector(6)
let npts = 0
let stage = 0
let sub = 0
let hi = 0
while done = 0
  * ---- choose the code of this point ----
  if stage = 0
    let code = 0
  end
  if stage = 1
    let trial = m + 2^sarbit
    let code = sgn*trial
  end
  if stage = 2
    * neighbours of the SAR result: sub 0 -> m-1, sub 1 -> m+1
    if sub = 0
      let code = sgn*(m - 1)
    else
      let code = sgn*(m + 1)
    end
  end
  if stage = 3 or stage = 5
    if sub = 0
      let code = found - 16
    end
    if sub = 1
      let code = found + 16
    end
    if sub = 2
      let code = found
    end
  end
  if abs(code) > 127
    let code = 127*sgn
  end
  * ---- set the bits at the present supply level ----
  let mm = abs(code)
  if code < 0
    alter vts dc = $&vnow
  else
    alter vts dc = 0
  end
  let k = 0
  while k < 7
    let b = mm - 2*floor(mm/2)
    let mm = floor(mm/2)
    let lv = b*vnow
    alter vt$&k dc = $&lv
    let k = k + 1
  end
  tran 1n 3.5u 0 5n
  let nrun = nrun + 1
  let tl = time[length(time)-1]
  if tl < tstop*0.999
    echo "trimsearch: code $&code did not finish"
    let bad = 1
    break
  end
  linearize v(outp) v(outn)
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn))/2
  let n2 = length(vd)
  let vq = mean(vd[n2-501,n2-1])
  let cq = mean(vc[n2-501,n2-1])
  let lo1 = vecmin(v(outp)[n2-501,n2-1])
  let lo2 = vecmin(v(outn)[n2-501,n2-1])
  set vs = "$&vq"
  set vcs = "$&cq"
  set l1s = "$&lo1"
  set l2s = "$&lo2"
  setplot const
  destroy all
  let vosp = $vs
  let vcmp = $vcs
  let cmerr = vcmp - 0.45
  if abs(cmerr) > cmworst
    let cmworst = abs(cmerr)
  end
  if abs(cmerr) > 0.010
    echo "trimsearch: output CM error $&cmerr V at code $&code: OTA not alive"
    let bad = 1
    break
  end
  if $l1s < 0.1 or $l2s < 0.1
    echo "trimsearch: an output is at the rail at code $&code"
    let bad = 1
    break
  end
  * ---- act on the result ----
  if stage = 0
    let vos0 = vosp
    * Vos > 0 needs codes that move Vos down: sign bit set (negative codes)
    if vos0 > 0
      let sgn = -1
    else
      let sgn = 1
    end
    let m = 0
    let sarbit = 6
    let best = 0
    let bestabs = abs(vos0)
    let stage = 1
  else
    if stage = 1
      * keep the bit while the offset has not crossed zero
      if vosp*vos0 > 0
        let m = trial
      end
      if abs(vosp) < bestabs
        let bestabs = abs(vosp)
        let best = sgn*trial
      end
      if sarbit = 0
        let stage = 2
        let sub = 0
        if m = 0
          let sub = 1
        end
        if m = 127
          let stage = 3
          let sub = 0
        end
      else
        let sarbit = sarbit - 1
      end
    else
      if stage = 2
        if abs(vosp) < bestabs
          let bestabs = abs(vosp)
          let best = code
        end
        if sub = 0 and m < 127
          let sub = 1
        else
          let stage = 3
          let sub = 0
          let found = best
        end
      else
        if stage = 3 or stage = 5
          * alive step check at this point, then the point itself
          if sub = 0
            let vlo = vosp
            let sub = 1
          else
            if sub = 1
              let r16 = (vosp - vlo)/(32*lsbn)
              let lsbs = (vosp - vlo)/32
              if r16 < 0.7 or r16 > 1.3
                echo "trimsearch: +/-16-code step $&r16 of 32 LSB (nominal) outside 0.7..1.3 at code $&found"
                let bad = 1
                break
              end
              let sub = 2
            else
              let nextpt = 1
              if stage = 3
                if pass = 0
                  let resid = abs(vosp)
                  let found0 = found
                  let vos00 = vos0
                  let stage = 5
                  let sub = 0
                  let hi = 0
                else
                  let residc = abs(vosp)
                  let done = 1
                end
              else
                let hres[hi] = vosp
                let hi = hi + 1
                let sub = 0
                if hi = 6
                  * the carry search: back to 27 C and the header supply, Vos(0) at 63.5 LSB
                  let nextpt = 0
                  let pass = 1
                  let vaddv = vos00 - 63.5*lsbt
                  let vnow = vddc
                  alterparam vdd = $&vnow
                  reset
                  set temp = 27
                  * after reset: an alter before it would be undone
                  alter vadd dc = $&vaddv
                  let stage = 0
                  let sub = 0
                end
              end
              if done = 0 and nextpt = 1
                * move to held point hi: temperature and supply
                let tnow = htemp[hi]
                let vnow = hvdd[hi]
                alterparam vdd = $&vnow
                reset
                * after reset: the deck's .temp would win over 'option temp', so set it here
                set temp = $&tnow
              end
            end
          end
        end
      end
    end
  end
end
if bad = 0
  let resid_uv = resid*1e6
  let residc_uv = residc*1e6
  let corr_uv = vos00*1e6
  let corrc_uv = vos0*1e6
  let vadd_uv = vaddv*1e6
  let lsb_uv = lsbs*1e6
  let h0 = hres[0]*1e6
  let h1 = hres[1]*1e6
  let h2 = hres[2]*1e6
  let h3 = hres[3]*1e6
  let h4 = hres[4]*1e6
  let h5 = hres[5]*1e6
  let cmworst_mv = cmworst*1000
  echo "code = $&found0"
  echo "code_carry = $&found"
  echo "runs = $&nrun"
  echo "cm_err_worst_mv = $&cmworst_mv"
  echo "native $&found0 $&corr_uv $&resid_uv" >> trimsearch.txt
  echo "carry $&found $&corrc_uv $&residc_uv $&vadd_uv $&lsb_uv" >> trimsearch.txt
  echo "held $&h0 $&h1 $&h2 $&h3 $&h4 $&h5" >> trimsearch.txt
else
  quit 1
end
quit 0
.endc
.end
