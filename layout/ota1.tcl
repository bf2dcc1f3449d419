# ==========================================================================
# ota1.tcl: ota1 layout, drawn from the kit's device generators
# ==========================================================================
# Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ota1.tcl
# Coordinates in um. Sizes follow cells/gen/ota.py.

# ---------------- sizes ----------------
# trim DAC: unit finger, reference and bits
set fw      0.9       ;# sink unit finger W
set fl      5         ;# sink unit finger L: long for matching at ~9 nA a finger
set fpitch  5.29      ;# finger pitch, generator's: L + 0.29 (one contact strip)
set rown    8         ;# active fingers a row; one dummy at each end
set rowp    1.8       ;# row pitch: poly of the gate contacts above, 0.21 to the next row
set trkp    0.6       ;# extra gate track pitch above a mixed row
set buspw   1.0       ;# met3 bus pitch
# rows bottom to top: R reference (VN, drain RSR), Bk bit k (Gk, drain SK), M mixed (G2 x4, G1 x2, G0 x1).
# Bit rows sit between reference rows, each bit's rows symmetric about the array's centre line.
set dacrows {R R B3 R B6 R B5 R B6 R B4 R B6 R B5 R B6 R B6 R B5 R B6 R B4 R B6 R B5 R B6 R M R R}

# ---------------- drawing helpers ----------------
proc um {v} {return "[format %.3f [expr {round($v * 1000.0) / 1000.0}]]um"}
proc snap {v} {expr {round($v * 200.0) / 200.0}}
proc R {layer x1 y1 x2 y2} {
    box values [um [snap $x1]] [um [snap $y1]] [um [snap $x2]] [um [snap $y2]]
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
    box values [um [snap $x1]] [um [snap $y1]] [um [snap $x2]] [um [snap $y2]]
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
    box values [um [snap $x]] [um [snap $y]] [um [snap $x]] [um [snap $y]]
    getcell $gcells($key) child 0 0
    identify $name
}

# ---------------- trim DAC sink array ----------------
# One row: nf = n + 2 fingers of W=fw L=fl (generator, gate contacts on top only), origin (xc, yr).
# Strip j at xc + (j - nf/2) * fpitch; finger i between strips i and i+1; strips 1, 3, .. VSS, 2, 4, .. drain,
# both end strips on their neighbour's net, so the end dummies are shorted (gate tied to their outer strip).
# m2 over the row: VSS line (y -0.425), drain line (y +0.115), both run right to the buses;
# gate groups on m1 over their gate contacts, the first by m2 at y +0.57 left to its bus, the others by
# m2 tracks trkp apart above the row.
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

# The whole array with its buses (met3, vertical) and p-tap ring; lower-left corner at (x0, y0).
# Left buses: gate nets; right buses: VSS, SK (bits' drains), RSR (reference drain). Returns the bus x.
proc trim_array {x0 y0} {
    global dacrows rown fpitch rowp trkp buspw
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

# ---------------- top ----------------
drc off
cellname create ota1
load ota1
box values 0 0 0 0

set dac [trim_array 0 0]

save ota1
writeall force
gds write ota1.gds
quit -noprompt
