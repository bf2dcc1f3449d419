* ==========================================================================
* noise.sp: ota1's in-band input noise in its integrator, trim codes 0, +127, -127, .noise
* ==========================================================================
* default sparse solver: .noise does not run on KLU, the configuration's solver
.option sparse

* ---- bench parameters (integ.inc): phase 2, Cs1 on the summing nodes (ota1's largest noise gain) ----
* gdc = 0: integ.inc's DC paths are off (at 10 Hz its 1 nS is twice Ci1's admittance, and the servo
* acts through it, so the noise gain would grow below 100 Hz); this deck's own paths take their place
.param ph=2 trim=0 ksrv=1 tclk=500n uin=0 dskip=0 refdm=0.9
.param vfc1=0.9 vfc2=0.9 dsum1=0 dsum2=0 dmt1=0 dmt2=0.02 gdc=0
.include $ROOT/benches/integ.inc

* ---- DC paths: integ.inc's 1 GOhm to the servo's levels (noiseless), each behind 1e18 H: at DC the
* ---- operating point of integ.inc's servo, in the band open (6e19 Ohm at 10 Hz against Ci1's 2e9) ----
Ldc1p s1p     ls1p 1e18
Rdc1p ls1p    ss1p 1e9 noisy=0
Ldc1n s1n     ls1n 1e18
Rdc1n ls1n    ss1n 1e9 noisy=0
Ldc2p s2p     ls2p 1e18
Rdc2p ls2p    ss2p 1e9 noisy=0
Ldc2n s2n     ls2n 1e18
Rdc2n ls2n    ss2n 1e9 noisy=0
Ldcc1 xo1.cmc lsc1 1e18
Rdcc1 lsc1    sc1  1e9 noisy=0
Ldcc2 xo2.cmc lsc2 1e18
Rdcc2 lsc2    sc2  1e9 noisy=0

* output: ota1's outputs (y1); .noise's input: VREFP's bench source, which reaches y1 through Cs1/Ci1
* (a1 = 0.25) while ota1's loop is closed. meas/noise.py refers ota1's generators at y1 to its input
* through the ideal noise gain 1 + Cs1/Ci1 = 1.25: the summing nodes' parasitics and the pair's own
* input capacitance, which raise the real noise gain, count against ota1 (W4).
* noise_gain_TAG: the real one, |y1 / (INP - INN)| for a current into ota1's outputs (Iip1, Iin1)
* records for meas/noise.py: noise-0.raw, noise-p127.raw, noise-m127.raw
.control
set num_threads=1
set filetype=ascii
* the codes by their pins' sources (integ.inc, sign-magnitude), not alterparam and reset: the
* netlist is read once. Code 0 as the deck sets it; +127: T0-T6 at VDD; -127: TS at VDD too
foreach code 0 127 -127
  if $code = 0
    set tag = "0"
    set nb = 0
    set ns = 0
  end
  if $code = 127
    set tag = "p127"
    set nb = 7
    set ns = 0
    foreach pin vt0 vt1 vt2 vt3 vt4 vt5 vt6
      alter @$pin[dc] = $vdds
    end
  end
  if $code = -127
    set tag = "m127"
    set nb = 7
    set ns = 1
    alter @vts[dc] = $vdds
  end
  op
  set vdds = "$&v(vdd)"
  let tb = v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6)
  let ts = v(ts)
  echo "noise: code $code: trim pins T0-T6 sum $&tb V, TS $&ts V"
  if (abs(tb - $nb * v(vdd)) > 0.01) | (abs(ts - $ns * v(vdd)) > 0.01)
    echo "noise: code $code: the trim pins are not at the code; no figure"
    quit 1
  end
  let e1 = (v(op1) + v(on1)) / 2 - v(vcm)
  let d1 = v(op1) - v(on1)
  echo "noise: code $code: ota1 output CM error $&e1 V, difference $&d1 V, X1 $&v(xo1.x1) V"
  if (abs(e1) > 2e-3) | (abs(d1) > 5e-3)
    echo "noise: code $code: the servo did not hold ota1's operating point; no figure"
    quit 1
  end
  * pair_headroom_mv: Vsd - |Vdsat| of M1, M2, the less; load_vgs_mv: X1; at code 0
  if $code = 0
    let h1 = abs(@m.xo1.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo1.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let h2 = abs(@m.xo1.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xo1.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let hw = h1
    if h2 < h1
      let hw = h2
    end
    let hw = hw * 1000
    let vgsl = v(xo1.x1) * 1000
    echo "pair_headroom_mv = $&hw"
    echo "load_vgs_mv = $&vgsl"
  end
  destroy all
  * the real noise gain, 1 + (Cs1 + Cp + Cin)/Ci1
  alter @iip1[acmag] = 1
  alter @iin1[acmag] = 1
  alter @iin1[acphase] = 180
  ac lin 1 1k 1k
  let ng = abs(v(op1) - v(on1)) / abs(v(s1p) - v(s1n))
  echo "noise_gain_{$tag} = $&ng"
  destroy all
  alter @iip1[acmag] = 0
  alter @iin1[acmag] = 0
  alter @iin1[acphase] = 0
  * every generator's density at ota1's outputs, with the spectra
  alter @vrp_s[acmag] = 1
  noise v(op1, on1) vrp_s dec 40 10 10k 1
  setplot noise1
  write noise-{$tag}.raw
  destroy all
  alter @vrp_s[acmag] = 0
end
quit 0
.endc
.end
