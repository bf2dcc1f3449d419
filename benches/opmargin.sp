* ==========================================================================
* opmargin.sp: |Vds| - |Vdsat| of every mirror, cascode and signal device of bias, ota1 and ota2, DC
* ==========================================================================

* bias cell: under test too (its mirrors set both OTAs' tails)
.include $ROOT/build/cells/bias.spice

.csparam vddc = {vdd}
vvdd vdd 0    {vdd}
vss  vss 0    0
iref vdd iref 10u
xbias vdd vss iref pd vbp vbpc bias
* VCMREF and VCMI as in the macro (benches/macro.inc)
vcm   vcm  0 0.85
vcmi  vcmi 0 0.45
* phase 1 (the OTAs' CMFB sense caps across the refresh caps), as the trim DAC bench
vp1   p1   0 {vdd}
vp1b  p1b  0 0
vp2   p2   0 0
vp2b  p2b  0 {vdd}
vpre  pre  0 0
vpreb preb 0 {vdd}
vpd   pd   0 0
* trim bits of ota1, altered per code in .control
vt0   t0   0 0
vt1   t1   0 0
vt2   t2   0 0
vt3   t3   0 0
vt4   t4   0 0
vt5   t5   0 0
vt6   t6   0 0
vts   ts   0 0
* differential output target of both OTAs, altered in .control
vtg   tg   0 0
* servo at DC, loop gain 1000 A: v(op,on) = target within (offset + target/A)/1000
e1p ip1 vcmi vol = '500*(v(tg) - v(op1,on1))'
e1n in1 vcmi vol = '-500*(v(tg) - v(op1,on1))'
e2p ip2 vcmi vol = '500*(v(tg) - v(op2,on2))'
e2n in2 vcmi vol = '-500*(v(tg) - v(op2,on2))'
* CMC: no DC path of its own; its charge-balance level VPR + (CM - VCMREF)
e1c cdc1 0 vol = 'v(xo1.vpr) + 0.5*(v(op1) + v(on1)) - v(vcm)'
r1c cdc1 xo1.cmc 1e9 noisy=0
e2c cdc2 0 vol = 'v(xo2.vpr) + 0.5*(v(op2) + v(on2)) - v(vcm)'
r2c cdc2 xo2.cmc 1e9 noisy=0
xo1 vdd vss ip1 in1 op1 on1 vcm vbp vbpc p1 p1b p2 p2b pre preb pd t0 t1 t2 t3 t4 t5 t6 ts iref ota1
xo2 vdd vss ip2 in2 op2 on2 vcm vbp vbpc p1 p1b p2 p2b pre preb pd ota2

* judged: every device that mirrors, cascodes or amplifies, by model; opmargin.txt gets a line each
* "device code vout_mv vds_mv vdsat_mv id_na" at codes 0, +127, -127 and outputs 0, +0.7, -0.7 V.
* not judged (switches, triode by design): xo1/xo2 SR*, SP*, MPD*, MZA, MZB (nulling, triode);
* xo1 MPK, MPV, MG*, MS*, IT* (switches, inverters); xo1 MTR1S1..S3 (the lower levels of the trim
* reference's long series device, inside one composite channel); xbias MI1, MI2, MND, MSW, MPU1, MPU2.
* meas/opmargin.py judges MB0..MB6, MCP and MCN only where the code turns them on.
.control
set num_threads=1
foreach c 0 127 -127
  let m = abs($c)
  if $c < 0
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
  foreach vo 0 0.7 -0.7
    alter vtg dc = $vo
    op
    let vmv = $vo*1000
    foreach d xo1.xmt1 xo1.xmt2 xo1.xm7a xo1.xm7ca xo1.xm7b xo1.xm7cb xo1.xmrp1 xo1.xmrp2 xo1.xmcs1 xo1.xmcs2 xo1.xmtr1 xo1.xmtr2 xo1.xmcb1 xo1.xmcb2 xo2.xmt1 xo2.xmt2 xo2.xm7a xo2.xm7ca xo2.xm7b xo2.xm7cb xo2.xmrp1 xo2.xmrp2 xo2.xmcs1 xo2.xmcs2 xbias.xmp1 xbias.xmp1c xbias.xmp3
      let vds = @m.{$d}.msky130_fd_pr__pfet_01v8[vds]*1000
      let vdsat = @m.{$d}.msky130_fd_pr__pfet_01v8[vdsat]*1000
      let id = @m.{$d}.msky130_fd_pr__pfet_01v8[id]*1e9
      echo "$d $c $&vmv $&vds $&vdsat $&id" >> opmargin.txt
    end
    foreach d xo1.xm1 xo1.xm2 xo2.xm1 xo2.xm2
      let vds = @m.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds]*1000
      let vdsat = @m.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat]*1000
      let id = @m.{$d}.msky130_fd_pr__pfet_01v8_lvt[id]*1e9
      echo "$d $c $&vmv $&vds $&vdsat $&id" >> opmargin.txt
    end
    foreach d xo1.xm3a xo1.xm3b xo1.xm4a xo1.xm4b xo1.xmqa xo1.xmqb xo1.xm6a xo1.xm6b xo1.xm6ca xo1.xm6cb xo1.xmqr xo1.xm6r1 xo1.xm6r2 xo1.xm6rc xo1.xmcd xo2.xm3a xo2.xm3b xo2.xm4a xo2.xm4b xo2.xmqa xo2.xmqb xo2.xm6a xo2.xm6b xo2.xm6ca xo2.xm6cb xo2.xmqr xo2.xm6r1 xo2.xm6r2 xo2.xm6rc xo2.xmcd
      let vds = @m.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds]*1000
      let vdsat = @m.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat]*1000
      let id = @m.{$d}.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
      echo "$d $c $&vmv $&vds $&vdsat $&id" >> opmargin.txt
    end
    foreach d xo1.xmrc xo1.xmr xo1.xmcb xo1.xmcp xo1.xmcn xo1.xmb0 xo1.xmb1 xo1.xmb2 xo1.xmb3 xo1.xmb4 xo1.xmb5 xo1.xmb6 xbias.xmn1 xbias.xmn2 xbias.xmn3
      let vds = @m.{$d}.msky130_fd_pr__nfet_01v8[vds]*1000
      let vdsat = @m.{$d}.msky130_fd_pr__nfet_01v8[vdsat]*1000
      let id = @m.{$d}.msky130_fd_pr__nfet_01v8[id]*1e9
      echo "$d $c $&vmv $&vds $&vdsat $&id" >> opmargin.txt
    end
    let err = (v(op1,on1) - $vo)*1000
    let err2 = (v(op2,on2) - $vo)*1000
    echo "servo $c $&vmv $&err $&err2 0" >> opmargin.txt
    destroy all
  end
end
quit 0
.endc
.end
