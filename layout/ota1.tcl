# ==========================================================================
# ota1.tcl: ota1 layout, drawn from the kit's device generators
# ==========================================================================
# coordinates in um; sizes as in cells/ota1.sch

# ---------------- sizes: amplifier core ----------------
set pair_w  [expr {170 / 16.0}]  ;# input pair finger: W=170 nf=16 a side, lvt
set pair_l  1.5                  ;# pair L
set pair_nf 16                   ;# fingers a side: two rows of ABBAABBA / BAABBAAB units (two fingers a drain)
set tail_w  2                    ;# tail unit W (L=2 source, L=0.5 cascode)
set tail_units 4                 ;# tail units: one finger each
set load_w  2                    ;# load unit W (M3A/B, M4A/B), low Vt
set load_l  4                    ;# load unit L: long for 1/f noise
set load_d  5                    ;# diode half, fingers a side
set load_c  4                    ;# cross half, fingers a side (4/5 of the diode: the gain keeps its sign)
set m6_w    4                    ;# second-stage common source unit W (its own unit, no copy of the load)
set m6_l    1                    ;# its L
set m6_units 24                  ;# fingers a side
set m6r     6                    ;# CMFB replica of M6: fingers on X1 and on X2 each
set m6c_w   8                    ;# CMFB device unit W (M6CA/B)
set m6c_l   2                    ;# its L: gds a quarter of M6's
set m6c_units 12                 ;# fingers a side
set m6rc    6                    ;# its replica (M6RC) fingers
set q_w     4                    ;# second-stage NMOS cascode unit W (MQA/B, MQR)
set q_l     0.5                  ;# its L
set q_units 12                   ;# fingers a side; the replica's MQR has half
set m7_units 40                  ;# second-stage PMOS stacks a side (W=2 L=2 on VBP, W=2 L=0.5 cascode on VBPC)
set rep7    20                   ;# CMFB replica stacks (MRP1/MRP2)
set vcn_w   1                    ;# cascode bias diode MCD W, low Vt
set vcn_l   6                    ;# its L
set rz_w    2                    ;# Miller nulling device W
set rz_l    0.5                  ;# its L
set cc      25                   ;# Miller MIM side (W = L)
set cs      10                   ;# CMFB sense MIM side
set cr      14                   ;# CMFB refresh MIM side
set cmsw_n  0.42                 ;# CMFB gate NMOS W (L=0.15, lvt)
set cmsw_p  0.42                 ;# CMFB gate PMOS W (L=0.35, lvt)

# ---------------- sizes: trim DAC ----------------
set casc_w  4                    ;# sign steer / reference cascode W
set casc_l  0.5                  ;# its L
set cb_w    0.6                  ;# cascode bias diode W
set cb_l    4                    ;# its L
set fw      0.9       ;# sink unit finger W
set fl      5         ;# sink unit finger L: long for matching at ~9 nA a finger
set fpitch  5.29      ;# finger pitch, generator's: L + 0.29 (one contact strip)
set rown    8         ;# active fingers a row; one dummy at each end
set rowp    1.8       ;# row pitch: poly of the gate contacts above, 0.21 to the next row
set trkp    0.6       ;# extra gate track pitch above a mixed row
set buspw   1.0       ;# met3 bus pitch
set tapn    6         ;# rows between p-tap strips across the array
# rows bottom to top: R reference (VN, drain RSR), Bk bit k (Gk, drain SK), M mixed (G2 x4, G1 x2, G0 x1).
# Bit rows sit between reference rows, each bit's rows symmetric about the array's centre line.
set dacrows {R R B3 R B6 R B5 R B6 R B4 R B6 R B5 R B6 R B6 R B5 R B6 R B4 R B6 R B5 R B6 R M R R}

# ---------------- unit sequences ----------------
# A unit is two fingers around one drain strip: {drain gate gate}.
# input pair, common centroid over two rows: ABBA in the lower row, BAAB in the upper (A: M1, B: M2)
set uA {X1 INP INP}; set uB {X2 INN INN}
set pairrow1 [list $uA $uB $uB $uA $uA $uB $uB $uA]
set pairrow2 [list $uB $uA $uA $uB $uB $uA $uA $uB]
if {4 * [llength $pairrow1] != 2 * $pair_nf} { error "pair rows hold [llength $pairrow1] units a row, pair_nf is $pair_nf" }
# loads in one row, common centroid: M3A with M3B on drain X1 (unit c1), M4B with M4A on drain X2 (c2) as
# c1 c2 c2 c1 ...; the odd diode finger of each side at its end (X1 left, X2 right), beyond it a dummy shorted
# to that side's drain (D = G = S), so the odd finger sees a finger on both sides too
if {$load_d != $load_c + 1 || $load_c % 2} { error "load rows need load_d = load_c + 1, load_c even" }
set ldstrips {X1 X1 VSS}; set ldgates {X1 X1}
for {set i 0} {$i < $load_c} {incr i} {
    foreach u [expr {$i % 2 ? {{X2 X1 X2} {X1 X1 X2}} : {{X1 X1 X2} {X2 X1 X2}}}] {
        lassign $u dn ga gb; lappend ldstrips $dn VSS; lappend ldgates $ga $gb
    }
}
lappend ldstrips X2 X2; lappend ldgates X2 X2
# second-stage common source M6A (A) and M6B (B) alternating, the CMFB replica's halves (R1 on X1, R2 on X2)
# at the centre: ABBAABBA R1 R2 R2 R1 ABBAABBA
set u6A {YA X1 X1}; set u6B {YB X2 X2}; set uR1 {YR X1 X1}; set uR2 {YR X2 X2}
set h6 {}
for {set i 0} {$i < $m6_units / 4} {incr i} { lappend h6 {*}[expr {$i % 2 ? [list $u6B $u6A] : [list $u6A $u6B]}] }
set hr6 {}
for {set i 0} {$i < $m6r / 2} {incr i} { lappend hr6 {*}[expr {$i % 2 ? [list $uR2 $uR1] : [list $uR1 $uR2]}] }
set m6row [concat $h6 $hr6 [lreverse $h6]]
# CMFB devices M6CA (A), M6CB (B) alternating, their replica M6RC (R) at the centre
set ucA {YA CMC CMC}; set ucB {YB CMC CMC}; set ucR {YR VPR VPR}
set hc {}
for {set i 0} {$i < $m6c_units / 2} {incr i} { lappend hc [expr {$i % 2 ? $ucB : $ucA}] }
set m6crow [concat $hc [lrepeat [expr {$m6rc / 2}] $ucR] [lreverse $hc]]
if {$m6_units % 8 || $m6r % 2 || $m6c_units % 4 || $m6rc % 2} { error "M6 and CMFB rows need their units in pairs" }
# second-stage PMOS stacks, lower devices (A: M7A, B: M7B, R: replica MRP1) over two rows, A and B alternating,
# R at the centre; the upper row starts with B, so A and B share one centroid
set u7A {S7A VBP VBP}; set u7B {S7B VBP VBP}; set u7R {SRP VBP VBP}
set ha {}; set hb {}
for {set i 0} {$i < $m7_units / 4} {incr i} {
    lappend ha [expr {$i % 2 ? $u7B : $u7A}]; lappend hb [expr {$i % 2 ? $u7A : $u7B}]
}
set r1 [expr {$rep7 / 4}]
set srrow1 [concat $ha [lrepeat $r1 $u7R] [lreverse $hb]]
set srrow2 [concat $hb [lrepeat [expr {$rep7 / 2 - $r1}] $u7R] [lreverse $ha]]
if {$m7_units % 4 || $rep7 % 2} { error "M7 rows need m7_units in fours, rep7 even" }
# capacitors {name top bottom W L}: the top plate is the first net
set caps [list [list CCA ZA OUTP $cc $cc] [list CCB ZB OUTN $cc $cc] [list CSP CMC OUTP $cs $cs] \
               [list CSN CMC OUTN $cs $cs] [list CRP RTP RBP $cr $cr] [list CRN RTN RBN $cr $cr]]

# ---------------- drawing helpers ----------------

proc um {v} {return "[format %.3f [expr {round($v * 1000.0) / 1000.0}]]um"}
proc sn {v} {expr {round($v * 200.0) / 200.0}}
proc R {layer x1 y1 x2 y2} {
    box values [um [sn $x1]] [um [sn $y1]] [um [sn $x2]] [um [sn $y2]]
    paint $layer
}
# via1 at (x, y): m1 widened along dir (v or h), m2 along the other
proc v1 {x y {m1dir v}} {
    set a [expr {$x - 0.13}]; set b [expr {$y - 0.13}]; set c [expr {$x + 0.13}]; set d [expr {$y + 0.13}]
    R via1 $a $b $c $d
    if {$m1dir eq "v"} {
        R m1 $a [expr {$b - 0.05}] $c [expr {$d + 0.05}]
        R m2 [expr {$a - 0.05}] $b [expr {$c + 0.05}] $d
    } else {
        R m1 [expr {$a - 0.05}] $b [expr {$c + 0.05}] $d
        R m2 $a [expr {$b - 0.05}] $c [expr {$d + 0.05}]
    }
}
# via2 at (x, y): m2 widened along y, m3 along x
proc v2 {x y} {
    set a [expr {$x - 0.14}]; set b [expr {$y - 0.14}]; set c [expr {$x + 0.14}]; set d [expr {$y + 0.14}]
    R via2 $a $b $c $d
    R m2 $a [expr {$b - 0.05}] $c [expr {$d + 0.05}]
    R m3 [expr {$a - 0.05}] [expr {$b - 0.025}] [expr {$c + 0.05}] [expr {$d + 0.025}]
}
# mcon at (x, y): li to m1
proc mc {x y} {
    R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R li   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    R m1   [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
# li up to m3 at one point
proc stack3 {x y} { mc $x $y; v1 $x $y; v2 $x $y }
# p-tap guard ring on the box x1 y1 x2 y2 (centre line), kit generator
proc pring {x1 y1 x2 y2} {
    box values [um [sn $x1]] [um [sn $y1]] [um [sn $x2]] [um [sn $y2]]
    sky130::subconn_guard_draw
}
# one device from the kit's generator, its origin at (x, y); one cell a parameter set
array set gcells {}
proc dev {name type x y args} {
    global gcells
    set key "$type $args"
    if {![info exists gcells($key)]} {
        set gcells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    }
    box values [um [sn $x]] [um [sn $y]] [um [sn $x]] [um [sn $y]]
    getcell $gcells($key) child 0 0
    identify $name
}

# ---------------- trim DAC sink array ----------------

# one sink row: n + 2 fingers fw/fl, origin (xc, yr); odd strips VSS, even strips drain;
# end dummies shorted to their outer strip
# m2: VSS line y -0.425, drain line y +0.115; gate groups: first at y +0.57, others trkp apart above
proc dac_row {name xc yr gates drain xbus} {
    global fw fl fpitch
    set n [llength $gates]
    set nf [expr {$n + 2}]
    dev $name nfet_01v8 $xc $yr w $fw l $fl nf $nf m 1 guard 0 topc 1 botc 0
    set hb [expr {$fl / 2.0 - 0.02}]
    # strip nets
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j == 0} { set net VSS } elseif {$j == $nf} { set net $last } elseif {$j % 2} { set net VSS } else { set net D }
        set last $net
        set xs [expr {$xc + ($j - $nf / 2.0) * $fpitch}]
        set sx($j) $xs
        if {$net eq "VSS"} { v1 $xs [expr {$yr - 0.425}] } else { v1 $xs [expr {$yr + 0.115}] }
        set sn($j) $net
    }
    # end dummies: gate to the outer strip
    R m1 [expr {$sx(0) - 0.115}] [expr {$yr + 0.2}] [expr {$sx(0) + 0.4}] [expr {$yr + 0.685}]
    R m1 [expr {$sx($nf) - 0.4}] [expr {$yr + 0.2}] [expr {$sx($nf) + 0.115}] [expr {$yr + 0.685}]
    # gate groups
    set g 0; set i 1
    while {$i <= $n} {
        set net [lindex $gates [expr {$i - 1}]]
        set k $i
        while {$k < $n && [lindex $gates $k] eq $net} { incr k }
        set xa [expr {$xc + ($i + 0.5 - $nf / 2.0) * $fpitch}]
        set xb [expr {$xc + ($k + 0.5 - $nf / 2.0) * $fpitch}]
        R m1 [expr {$xa - $hb}] [expr {$yr + 0.455}] [expr {$xb + $hb}] [expr {$yr + 0.685}]
        v1 $xa [expr {$yr + 0.57}] h
        set yt [expr {$yr + 0.57 + $g * $::trkp}]
        set bx [dict get $xbus $net]
        R m2 [expr {$xa - 0.13}] [expr {$yr + 0.44}] [expr {$xa + 0.13}] [expr {$yt + 0.13}]
        R m2 [expr {$bx - 0.2}] [expr {$yt - 0.13}] [expr {$xa + 0.13}] [expr {$yt + 0.13}]
        v2 $bx $yt
        incr g; set i [expr {$k + 1}]
    }
    # source and drain lines to the right-hand buses
    set bv [dict get $xbus VSS]; set bd [dict get $xbus $drain]
    R m2 [expr {$sx(0) - 0.18}] [expr {$yr - 0.555}] [expr {$bv + 0.2}] [expr {$yr - 0.295}]
    v2 $bv [expr {$yr - 0.425}]
    R m2 [expr {$sx(2) - 0.18}] [expr {$yr - 0.015}] [expr {$bd + 0.2}] [expr {$yr + 0.245}]
    v2 $bd [expr {$yr + 0.115}]
    return [expr {$g - 1}]
}

# sink array, lower-left (x0, y0); met3 buses: gates left, VSS/SK/RSR right; p-tap ring
proc trim_array {x0 y0} {
    global dacrows rown fpitch rowp trkp buspw tapn
    set nf [expr {$rown + 2}]
    set half [expr {$nf / 2.0 * $fpitch}]
    set gnets {VN G6 G5 G4 G3 G2 G1 G0}
    set xbus [dict create]
    set xl [expr {$x0 + 1.2}]
    foreach net [lreverse $gnets] { dict set xbus $net $xl; set xl [expr {$xl + $buspw}] }
    set xc [expr {$xl + 0.8 + $half}]
    set xr [expr {$xc + $half + 1.5}]
    foreach net {SK RSR VSS} { dict set xbus $net $xr; set xr [expr {$xr + $buspw}] }
    set ybot [expr {$y0 + 1.6}]
    set yr $ybot
    set r 0
    foreach kind $dacrows {
        switch -glob $kind {
            R  { set gates [lrepeat $rown VN]; set drain RSR }
            B* { set gates [lrepeat $rown G[string index $kind 1]]; set drain SK }
            M  { set gates {G2 G2 G2 G2 G1 G1 G0}; set drain SK }
        }
        set extra [dac_row xsink$r $xc $yr $gates $drain $xbus]
        set yr [expr {$yr + $rowp + $extra * $trkp}]
        incr r
        # a p-tap strip across the array every tapn rows, joined to the ring's sides: no n-diffusion lies
        # farther than 15 um from a tap (LU.2)
        if {$r % $tapn == 0 && $r < [llength $dacrows]} {
            set xa [expr {$x0 + 0.4}]; set xb [expr {$xr + 0.4 - $buspw}]
            box values [um [sn [expr {$xa + 0.6}]]] [um [sn [expr {$yr - 0.485}]]] [um [sn [expr {$xb - 0.6}]]] [um [sn [expr {$yr - 0.315}]]]
            sky130::subconn_draw
            R li $xa [expr {$yr - 0.485}] $xb [expr {$yr - 0.315}]
            R psd $xa [expr {$yr - 0.485}] $xb [expr {$yr - 0.315}]
            set yr [expr {$yr + 1.0}]
        }
    }
    set ytop [expr {$yr - $rowp + 1.2}]
    # buses
    dict for {net bx} $xbus {
        R m3 [expr {$bx - 0.2}] [expr {$ybot - 1.0}] [expr {$bx + 0.2}] $ytop
    }
    # p-tap ring, tied to the VSS bus at the bottom
    set x1 [expr {$x0 + 0.4}]; set x2 [expr {$xr + 0.4 - $buspw}]
    set y1 [expr {$ybot - 1.0}]; set y2 [expr {$ytop + 0.4}]
    pring $x1 $y1 $x2 $y2
    stack3 [dict get $xbus VSS] $y1
    return [list $xbus $x2 $y2]
}

# ---------------- rows of devices, their channels and the spine bank ----------------
# stubs: met2 from each strip and gate bar up into the channel; tracks: met3, one a net a channel;
# spines: met4, left of the rows, for nets that leave their row; nothing else crosses a row
set trkpitch 0.7     ;# met3 track pitch in a channel (0.34 wide + 0.3 space, rounded up)
set spinep   0.7     ;# met4 spine pitch (0.3 wide, its 0.4 via pads 0.35 from the next spine)
set devgap   0.5     ;# between neighbouring devices of a row
# the high-impedance and signal nets take the spines nearest the rows and the first tracks of a channel,
# X1 and X2 apart by a supply (SUP: the row's own) against their coupling
set netorder {X1 SUP X2 TAIL INP INN OUTP CMC OUTN VPR YA YB YR ZA ZB}

# generator geometry: diffusion centre below the origin, gate m1 bar above the diffusion top (bottom, top)
proc geo {model} {
    if {[string match p* $model]} { return {0.18 0.205 0.435} }
    return {0.155 0.16 0.39}
}
# via1 for a stub: m1 carried 0.03 past the cut along dir (v: a strip, h: a gate bar), m2 along y
proc v1s {x y dir} {
    R via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "v"} {
        R m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        R m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    R m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}
proc v3 {x y} {
    R via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    R m3 [expr {$x - 0.25}] [expr {$y - 0.17}] [expr {$x + 0.25}] [expr {$y + 0.17}]
    R m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# one multi-finger device: strips nf + 1 nets, gates nf nets, centred at xc; stubs {x y net}
proc fingers {name model W L strips gates xc yb stubsv} {
    upvar $stubsv stubs
    set nf [llength $gates]
    lassign [geo $model] d g0 g1
    set p [expr {$L + 0.29}]
    dev $name $model $xc [expr {$yb + $W / 2.0 + $d}] w $W l $L nf $nf m 1 guard 0 topc 1 botc 0
    set top [expr {$yb + $W}]
    set yv [expr {$top - 0.2}]
    if {$W < 0.6} { set yv [expr {$yb + $W / 2.0}] }
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$xc + ($j - $nf / 2.0) * $p}]
        v1s $x $yv v
        lappend stubs [list $x $yv [lindex $strips $j]]
    }
    set xlast [expr {$xc + $nf / 2.0 * $p}]
    set right [expr {$xlast + 0.3}]
    set hb [expr {max($L / 2.0 - 0.02, 0.145)}]
    set yg [expr {$top + ($g0 + $g1) / 2.0}]
    set i 0
    while {$i < $nf} {
        set net [lindex $gates $i]
        set k $i
        while {$k + 1 < $nf && [lindex $gates [expr {$k + 1}]] eq $net} { incr k }
        set xa [expr {$xc + ($i + 0.5 - $nf / 2.0) * $p}]
        set xb [expr {$xc + ($k + 0.5 - $nf / 2.0) * $p}]
        if {$p / 2.0 >= 0.45} {
            set xv $xa
            R m1 [expr {$xa - $hb}] [expr {$top + $g0}] [expr {$xb + $hb}] [expr {$top + $g1}]
        } else {
            # short gate: bar carried past the last strip, via beyond it
            set xv [expr {$xlast + 0.6}]
            R m1 [expr {$xa - $hb}] [expr {$top + $g0}] [expr {$xv + 0.2}] [expr {$top + $g1}]
            set right [expr {$xv + 0.35}]
        }
        v1s $xv $yg h
        lappend stubs [list $xv $yg $net]
        set i [expr {$k + 1}]
    }
    return [list [expr {$xc - $nf / 2.0 * $p - 0.3}] $right]
}

# unit array: {drain gate1 gate2} a unit, sources between; a shorted dummy at each end
proc uarray {name model W L src units xc yb stubsv} {
    upvar $stubsv stubs
    set strips [list $src $src]; set gates [list $src]
    foreach u $units {
        lassign $u dn ga gb
        lappend strips $dn $src; lappend gates $ga $gb
    }
    lappend strips $src; lappend gates $src
    return [fingers $name $model $W $L $strips $gates $xc $yb stubs]
}

proc width_of {el} {
    # left and right extent of an element about its centre
    set kind [lindex $el 0]
    if {$kind eq "d"} {
        lassign $el - name model W L nf
    } elseif {$kind eq "f"} {
        lassign $el - name model W L strips gates
        set nf [llength $gates]
    } else {
        lassign $el - name model W L src units
        set nf [expr {2 * [llength $units] + 2}]
    }
    set p [expr {$L + 0.29}]
    set half [expr {$nf / 2.0 * $p + 0.3}]
    set r $half
    if {$p / 2.0 < 0.45} { set r [expr {$half + 0.65}] }
    return [list $half $r]
}

# one row from x0: elements d (device), u (unit array), f (fingers); guard ring; channel
# tracks {net y xmin xmax}
set tracks {}
proc row {kind x0 yb elements} {
    global tracks trkpitch devgap
    set stubs {}
    set x $x0
    set maxw 0
    foreach el $elements {
        lassign [width_of $el] wl wr
        set xc [expr {$x + $wl}]
        if {[lindex $el 0] eq "d"} {
            lassign $el - name model W L nf D G S
            set strips {}; for {set j 0} {$j <= $nf} {incr j} { lappend strips [expr {$j % 2 ? $D : $S}] }
            fingers $name $model $W $L $strips [lrepeat $nf $G] $xc $yb stubs
        } elseif {[lindex $el 0] eq "f"} {
            lassign $el - name model W L strips gates
            fingers $name $model $W $L $strips $gates $xc $yb stubs
        } else {
            lassign $el - name model W L src units
            uarray $name $model $W $L $src $units $xc $yb stubs
        }
        set maxw [expr {max($maxw, $W)}]
        set x [expr {$xc + $wr + $devgap}]
    }
    # guard ring and its tie
    set rx1 [expr {$x0 - 0.8}]; set rx2 [expr {$x - $devgap + 0.8}]
    set ry1 [expr {$yb - 0.9}]; set ry2 [expr {$yb + $maxw + 0.45 + 0.8}]
    box values [um [sn $rx1]] [um [sn $ry1]] [um [sn $rx2]] [um [sn $ry2]]
    if {$kind eq "n"} { sky130::subconn_guard_draw; set tie VSS } else { sky130::nwell_draw; set tie VDD }
    set ym [expr {($ry1 + $ry2) / 2.0}]
    mc $rx1 $ym; v1 $rx1 $ym
    lappend stubs [list $rx1 $ym $tie]
    # channel: one track a net; the nets of netorder first, in its order (a supply between X1 and X2), the
    # rest in order of first use
    global netorder
    set sup [expr {$kind eq "n" ? "VSS" : "VDD"}]
    set nets {}
    foreach n [string map [list SUP $sup] $netorder] {
        if {[lsearch -exact -index 2 $stubs $n] >= 0 && [lsearch -exact $nets $n] < 0} { lappend nets $n }
    }
    foreach s $stubs { set n [lindex $s 2]; if {[lsearch -exact $nets $n] < 0} { lappend nets $n } }
    set yt [expr {$ry2 + 1.0}]
    foreach n $nets {
        set xs {}
        foreach s $stubs {
            lassign $s sx sy sn
            if {$sn ne $n} continue
            R m2 [expr {$sx - 0.13}] [expr {$sy - 0.18}] [expr {$sx + 0.13}] [expr {$yt + 0.19}]
            R via2 [expr {$sx - 0.14}] [expr {$yt - 0.14}] [expr {$sx + 0.14}] [expr {$yt + 0.14}]
            R m2 [expr {$sx - 0.14}] [expr {$yt - 0.19}] [expr {$sx + 0.14}] [expr {$yt + 0.19}]
            lappend xs $sx
        }
        lappend tracks [list $n $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set yt [expr {$yt + $trkpitch}]
    }
    return [expr {$yt + 0.6}]
}


# MIM capacitor, plate top-left (xl, yt); legs {x ytop net} down into the capacitor channel:
# top plate by a met4 strap and via3, bottom plate by met3
set legs {}
proc mim {name top bot W L xl yt} {
    global legs
    set hx [expr {$W / 2.0 + 0.93}]; set hy [expr {$L / 2.0 + 0.2}]
    set cx [expr {$xl + $hx}]; set cy [expr {$yt - $hy}]
    dev $name cap_mim_m3_1 $cx $cy w $W l $L nx 1 ny 1 guard 0
    set xt [expr {$cx - 0.73}]
    set yb [expr {$cy - $hy}]
    set yv [expr {$yb - 1.7}]
    R m4 [expr {$xt - 0.5}] [expr {$yv - 0.2}] [expr {$xt + 0.5}] [expr {$cy - $L / 2.0 + 1.0}]
    v3 $xt $yv
    lappend legs [list $xt $yv $top] [list [expr {$xl + 2 * $hx - 0.5}] $yb $bot]
    return [expr {$xl + 2 * $hx}]
}

# ---------------- top ----------------
drc off
cellname create ota1
load ota1
box values 0 0 0 0

# ---- ports (every one labelled on its met4 spine) ----
set ports {VDD VSS INP INN OUTP OUTN VCMREF VBP VBPC P1 P1B P2 P2B PRE PREB PD T0 T1 T2 T3 T4 T5 T6 TS}

# ---- trim DAC sink array, bottom; its met3 buses run up into their own channel ----
lassign [trim_array 0 0] xbus dx2 dy2
set blk 0
set yt [expr {$dy2 + 1.0}]
foreach {net bx} [lsort -stride 2 -index 1 -real [dict get $xbus]] {
    R m3 [expr {$bx - 0.2}] [expr {$dy2 - 0.6}] [expr {$bx + 0.2}] [expr {$yt + 0.17}]
    lappend tracks [list $net $yt $bx $bx $blk]
    set yt [expr {$yt + $trkpitch}]
}

# ---- device rows, bottom to top ----
# n: NMOS rows, p-tap ring; p: PMOS rows, n-well and n-tap ring
set N nfet_01v8; set NL nfet_01v8_lvt; set P pfet_01v8; set PL pfet_01v8_lvt
set swn {}
foreach k {0 1 2 3 4 5 6} {
    lappend swn [list d MS${k}A $N 0.5 0.15 1 VN T$k G$k] [list d MS${k}B $N 0.5 0.15 1 G$k T${k}B VSS] \
                [list d IT${k}N $N 0.5 0.15 1 T${k}B T$k VSS]
}
# bottom to top: the DAC's switches and inverters next to the array, the cascodes and nulling devices,
# loads and second stage, input pair, bias stacks, second-stage sources, capacitors, CMFB gates
set rowdefs [list \
  n [lrange $swn 0 11] \
  n [concat [lrange $swn 12 end] [list \
      [list d ITSN $N 0.5 0.15 1 TSB TS VSS] [list d MGP1 $N 0.5 0.15 1 VCASN TSB GCP] \
      [list d MGP2 $N 0.5 0.15 1 GCP TS VSS] [list d MGN1 $N 0.5 0.15 1 VCASN TS GCN] \
      [list d MGN2 $N 0.5 0.15 1 GCN TSB VSS] [list d MPD3 $N 1 0.15 1 VN PD VSS] \
      [list d MPD4 $N 1 0.15 1 VCASN PD VSS] [list d MPD5 $N 1 0.15 1 VPR PD VSS] \
      [list d MPD6 $N 1 0.15 1 VCN PD VSS] [list d MPD1 $N 0.42 1 1 CMC PD VSS]]] \
  p [list [list d IT0P $P 1 0.15 1 T0B T0 VDD] [list d IT1P $P 1 0.15 1 T1B T1 VDD] \
      [list d IT2P $P 1 0.15 1 T2B T2 VDD] [list d IT3P $P 1 0.15 1 T3B T3 VDD] \
      [list d IT4P $P 1 0.15 1 T4B T4 VDD] [list d IT5P $P 1 0.15 1 T5B T5 VDD] \
      [list d IT6P $P 1 0.15 1 T6B T6 VDD] [list d ITSP $P 1 0.15 1 TSB TS VDD]] \
  n [list [list d MRC $N $casc_w $casc_l 1 VN VCASN RSR] [list d MCB $N $cb_w $cb_l 1 VCASN VCASN VSS] \
      [list d MCP $N $casc_w $casc_l 1 X1 GCP SK] [list d MCN $N $casc_w $casc_l 1 X2 GCN SK] \
      [list d MZA $N $rz_w $rz_l 1 X1 VDD ZA] [list d MZB $N $rz_w $rz_l 1 X2 VDD ZB] \
      [list d MCD $NL $vcn_w $vcn_l 1 VCN VCN VSS]] \
  n [list [list f MLD $NL $load_w $load_l $ldstrips $ldgates]] \
  n [list [list u MS6 $NL $m6_w $m6_l VSS $m6row]] \
  n [list [list u MSC $NL $m6c_w $m6c_l VSS $m6crow]] \
  n [list [list d MQA $NL $q_w $q_l $q_units OUTP VCN YA] [list d MQB $NL $q_w $q_l $q_units OUTN VCN YB] \
      [list d MQR $NL $q_w $q_l [expr {$q_units / 2}] VPR VCN YR]] \
  p [list [list u MPR1 $PL $pair_w $pair_l TAIL $pairrow1]] \
  p [list [list u MPR2 $PL $pair_w $pair_l TAIL $pairrow2]] \
  p [list [list d MT1 $P $tail_w 2 $tail_units TC VBP VDD] [list d MT2 $P $tail_w 0.5 $tail_units TAIL VBPC TC] \
      [list d MTR1 $P 2 2 1 TR1 VBP VDD] [list d MTR2 $P 2 0.5 1 VN VBPC TR1] \
      [list d MCB1 $P 1 2 1 CB1 VBP VDD] [list d MCB2 $P 1 0.5 1 VCASN VBPC CB1] \
      [list d MCS1 $P 2 2 1 SCS VBP VDD] [list d MCS2 $P 2 0.5 1 VCN VBPC SCS]] \
  p [list [list u MSR1 $P 2 2 VDD $srrow1]] \
  p [list [list u MSR2 $P 2 2 VDD $srrow2]] \
  p [list [list d M7CA $P 2 0.5 $m7_units OUTP VBPC S7A] [list d M7CB $P 2 0.5 $m7_units OUTN VBPC S7B] \
      [list d MRP2 $P 2 0.5 $rep7 VPR VBPC SRP]] \
  c [lrange $caps 0 1] \
  c [lrange $caps 2 end] \
  p [list [list d SR1P $PL $cmsw_p 0.35 1 RBP P2B VCMREF] [list d SR2P $PL $cmsw_p 0.35 1 RTP P2B VPR] \
      [list d SR3P $PL $cmsw_p 0.35 1 RBN P2B VCMREF] [list d SR4P $PL $cmsw_p 0.35 1 RTN P2B VPR] \
      [list d SR5P $PL $cmsw_p 0.35 1 RBP P1B OUTP] [list d SR6P $PL $cmsw_p 0.35 1 RTP P1B CMC] \
      [list d SR7P $PL $cmsw_p 0.35 1 RBN P1B OUTN] [list d SR8P $PL $cmsw_p 0.35 1 RTN P1B CMC] \
      [list d SP1P $PL 0.42 0.35 1 CMC PREB VPR] [list d SP2P $PL 0.42 0.35 1 OUTP PREB VCMREF] \
      [list d SP3P $PL 0.42 0.35 1 OUTN PREB VCMREF]] \
  n [list [list d SR1N $NL $cmsw_n 0.15 1 RBP P2 VCMREF] [list d SR2N $NL $cmsw_n 0.15 1 RTP P2 VPR] \
      [list d SR3N $NL $cmsw_n 0.15 1 RBN P2 VCMREF] [list d SR4N $NL $cmsw_n 0.15 1 RTN P2 VPR] \
      [list d SR5N $NL $cmsw_n 0.15 1 RBP P1 OUTP] [list d SR6N $NL $cmsw_n 0.15 1 RTP P1 CMC] \
      [list d SR7N $NL $cmsw_n 0.15 1 RBN P1 OUTN] [list d SR8N $NL $cmsw_n 0.15 1 RTN P1 CMC] \
      [list d SP1N $NL 1 0.15 1 CMC PRE VPR] [list d SP2N $NL 1 0.15 1 OUTP PRE VCMREF] \
      [list d SP3N $NL 1 0.15 1 OUTN PRE VCMREF]] \
]
set y [expr {$yt + 1.5}]
foreach {kind els} $rowdefs {
    if {$kind eq "c"} {
        # capacitors in a strip, their legs down into a channel below them: the leftmost leg on the
        # highest track, so no leg crosses another leg's track
        set legs {}
        set nl [expr {2 * [llength $els]}]
        set ytrk [expr {$y + 0.5 + ($nl - 1) * $trkpitch}]
        set yb [expr {$ytrk + 1.0 + 1.7}]
        set xl 1.0; set ymax $yb
        foreach c $els {
            lassign $c name top bot W L
            set xl [expr {[mim $name $top $bot $W $L $xl [expr {$yb + $L + 0.4}]] + 1.5}]
            set ymax [expr {max($ymax, $yb + $L + 0.4)}]
        }
        set yt $ytrk
        foreach l [lsort -index 0 -real $legs] {
            lassign $l lx ly net
            incr blk
            R m3 [expr {$lx - 0.2}] [expr {$yt - 0.17}] [expr {$lx + 0.2}] $ly
            lappend tracks [list $net $yt $lx $lx $blk]
            set yt [expr {$yt - $trkpitch}]
        }
        set y [expr {$ymax + 1.5}]
        continue
    }
    incr blk
    set t0 [llength $tracks]
    set y [expr {[row $kind 1.0 $y $els] + 1.2}]
    for {set i $t0} {$i < [llength $tracks]} {incr i} { lset tracks $i end+1 $blk }
}
set ytop $y


# ---- spine bank: a met4 spine for each net that leaves its block, and for each port ----
set nblk [dict create]
foreach t $tracks { lassign $t net - - - b; dict lappend nblk $net $b }
set spines {}
foreach net [concat [string map {SUP VSS} $netorder] VDD [dict keys $nblk]] {
    if {![dict exists $nblk $net] || [lsearch -exact $spines $net] >= 0} continue
    set bs [dict get $nblk $net]
    if {[llength [lsort -unique $bs]] > 1 || [lsearch -exact $ports $net] >= 0} { lappend spines $net }
}
foreach p $ports { if {![dict exists $nblk $p]} { error "port $p is on no device" } }
# spine columns from the rows outwards: the nets of netorder one column each, the others packed, a net
# into the first column whose spines all end 1.5 um below its own first track
foreach t $tracks { lassign $t net yt; lappend sy($net) $yt }
set fixed [string map {SUP VSS} $netorder]
set loose {}
foreach net $spines {
    if {[lsearch -exact $fixed $net] < 0} { lappend loose [list $net [tcl::mathfunc::min {*}$sy($net)]] }
}
set spines [concat [lmap n $fixed {expr {[lsearch -exact $spines $n] >= 0 ? $n : [continue]}}] \
                   [lmap l [lsort -real -index 1 $loose] {lindex $l 0}]]
set sx [dict create]
set cols {}
foreach net $spines {
    set y1 [tcl::mathfunc::min {*}$sy($net)]; set y2 [tcl::mathfunc::max {*}$sy($net)]
    set c 0
    if {[lsearch -exact $fixed $net] < 0} {
        while {$c < [llength $cols] && ([lindex $cols $c] eq "fixed" || [lindex $cols $c] + 1.5 > $y1)} { incr c }
    } else {
        set c [llength $cols]
    }
    if {$c == [llength $cols]} { lappend cols {} }
    lset cols $c [expr {[lsearch -exact $fixed $net] < 0 ? $y2 : "fixed"}]
    dict set sx $net [expr {-1.5 - $c * $spinep}]
}
set labelled {}
foreach t $tracks {
    lassign $t net yt x1 x2
    if {[dict exists $sx $net]} {
        set xs [dict get $sx $net]
        R m3 [expr {$xs - 0.25}] [expr {$yt - 0.17}] [expr {$x2 + 0.25}] [expr {$yt + 0.17}]
        v3 $xs $yt
    } else {
        R m3 [expr {$x1 - 0.25}] [expr {$yt - 0.17}] [expr {$x2 + 0.25}] [expr {$yt + 0.17}]
        if {[lsearch -exact $labelled $net] < 0} {
            box values [um [sn $x1]] [um [sn [expr {$yt - 0.1}]]] [um [sn $x1]] [um [sn [expr {$yt + 0.1}]]]
            label $net c metal3
            lappend labelled $net
        }
    }
}
foreach net $spines {
    set xs [dict get $sx $net]
    set y1 [tcl::mathfunc::min {*}$sy($net)]; set y2 [tcl::mathfunc::max {*}$sy($net)]
    R m4 [expr {$xs - 0.15}] [expr {$y1 - 0.5}] [expr {$xs + 0.15}] [expr {$y2 + 0.5}]
    box values [um [sn [expr {$xs - 0.1}]]] [um [sn [expr {$y2 - 0.1}]]] [um [sn [expr {$xs + 0.1}]]] [um [sn [expr {$y2 + 0.1}]]]
    label $net c metal4
    set pi [lsearch -exact $ports $net]
    if {$pi >= 0} { port make; port index [expr {$pi + 1}] }
}

select top cell
puts "ota1 bbox [box values]"
save ota1
gds write ota1.gds
quit -noprompt
