# ==========================================================================
# ota1.tcl: ota1 layout, drawn flat in Magic
# ==========================================================================
# coordinates in um; sizes as in cells/ota1.sch; x = 0 is the axis the two halves mirror about

# ---------------- drawing helpers ----------------
proc um {v} {return "[format %.3f [expr {round($v * 1000.0) / 1000.0}]]um"}
proc sn {v} {expr {round($v * 200.0) / 200.0}}
proc R {layer x1 y1 x2 y2} {
    box values [um [sn [expr {min($x1, $x2)}]]] [um [sn [expr {min($y1, $y2)}]]] \
               [um [sn [expr {max($x1, $x2)}]]] [um [sn [expr {max($y1, $y2)}]]]
    paint $layer
}
# mcon at (x, y), m1 0.06 past it along dir (h or v)
proc mc {x y {dir h}} {
    R mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "h"} { R m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    } else { R m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}] }
}
# via1 at (x, y): m1 0.05 past it along m1dir (v or h), m2 along the other
proc v1 {x y {m1dir v}} {
    set a [expr {$x - 0.13}]; set b [expr {$y - 0.13}]; set c [expr {$x + 0.13}]; set d [expr {$y + 0.13}]
    R via1 $a $b $c $d
    if {$m1dir eq "v"} {
        R m1 $a [expr {$b - 0.05}] $c [expr {$d + 0.05}]; R m2 [expr {$a - 0.05}] $b [expr {$c + 0.05}] $d
    } else {
        R m1 [expr {$a - 0.05}] $b [expr {$c + 0.05}] $d; R m2 $a [expr {$b - 0.05}] $c [expr {$d + 0.05}]
    }
}
# via2 at (x, y): m2 0.045 past it along m2dir, m3 all round
proc v2 {x y {m2dir h}} {
    set a [expr {$x - 0.14}]; set b [expr {$y - 0.14}]; set c [expr {$x + 0.14}]; set d [expr {$y + 0.14}]
    R via2 $a $b $c $d
    if {$m2dir eq "h"} { R m2 [expr {$a - 0.05}] $b [expr {$c + 0.05}] $d } else { R m2 $a [expr {$b - 0.05}] $c [expr {$d + 0.05}] }
    R m3 [expr {$a - 0.025}] [expr {$b - 0.025}] [expr {$c + 0.025}] [expr {$d + 0.025}]
}
# via3 at (x, y): m3 0.04 past it along m3dir, m4 all round
proc v3 {x y {m3dir h}} {
    set a [expr {$x - 0.16}]; set b [expr {$y - 0.16}]; set c [expr {$x + 0.16}]; set d [expr {$y + 0.16}]
    R via3 $a $b $c $d
    if {$m3dir eq "h"} { R m3 [expr {$a - 0.04}] [expr {$b - 0.005}] [expr {$c + 0.04}] [expr {$d + 0.005}] } else { R m3 [expr {$a - 0.005}] [expr {$b - 0.04}] [expr {$c + 0.005}] [expr {$d + 0.04}] }
    R m4 [expr {$a - 0.01}] [expr {$b - 0.01}] [expr {$c + 0.01}] [expr {$d + 0.01}]
}

# finger pitch: L and one contact strip; short gates wider apart for their contact heads
proc fp {l} { expr {$l + ($l < 0.33 ? 0.41 : 0.29)} }
# one diffusion of fingers: strip centres a finger pitch apart from x0, diffusion y0 .. y0 + W; strips: nf + 1 nets;
# gates: nf {net side}, side t (contact above), b (below) or - (none); kind n, nl, p, pl (l: low Vt);
# sm1 0: strips in li only. Pins go to the global lists STRIPS {x y1 y2 net} and PADS {x1 x2 yc net}.
proc fet {kind W L x0 y0 strips gates {sm1 1}} {
    global STRIPS PADS
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} { error "fet: [llength $strips] strips for $nf gates" }
    # strip centres; a gate may carry its own L as a third element
    set sx [list $x0]
    foreach g $gates {
        set l [expr {[llength $g] > 2 ? [lindex $g 2] : $L}]
        lappend sx [expr {[lindex $sx end] + [fp $l]}]
    }
    set nt [string match n* $kind]
    set dt [expr {$nt ? "ndiff" : "pdiff"}]; set ct [expr {$nt ? "ndiffc" : "pdiffc"}]
    set gt [dict get {n nfet nl nfetlvt p pfet pl pfetlvt} $kind]
    # poly contact centre from the diffusion edge: licon.14, and licon.9 for P; farther for short gates
    set y1 [expr {$y0 + $W}]
    R $dt [expr {$x0 - 0.145}] $y0 [expr {[lindex $sx end] + 0.145}] $y1
    for {set j 0} {$j <= $nf} {incr j} {
        set s [lindex $sx $j]
        R $ct [expr {$s - 0.085}] [expr {$y0 + 0.06}] [expr {$s + 0.085}] [expr {$y1 - 0.06}]
        R li [expr {$s - 0.085}] [expr {$y0 - 0.02}] [expr {$s + 0.085}] [expr {$y1 + 0.02}]
        if {$sm1} {
            R mcon [expr {$s - 0.085}] [expr {$y0 + 0.06}] [expr {$s + 0.085}] [expr {$y1 - 0.06}]
            R m1 [expr {$s - 0.115}] $y0 [expr {$s + 0.115}] $y1
        }
        lappend STRIPS [list $s $y0 $y1 [lindex $strips $j]]
    }
    for {set i 0} {$i < $nf} {incr i} {
        lassign [lindex $gates $i] net side l
        if {$l eq ""} { set l $L }
        set gc [expr {($nt && $l >= 0.49) ? 0.275 : 0.33}]
        set gl [expr {[lindex $sx $i] + ([fp $l] - $l) / 2.0}]; set gr [expr {$gl + $l}]; set xc [expr {($gl + $gr) / 2.0}]
        set pb [expr {$y0 - 0.13}]; set pt [expr {$y1 + 0.13}]
        if {$side eq "t"} { set yc [expr {$y1 + $gc}]; set pt [expr {$yc + 0.165}] }
        if {$side eq "b"} { set yc [expr {$y0 - $gc}]; set pb [expr {$yc - 0.165}] }
        R poly $gl $pb $gr $pt
        R $gt $gl $y0 $gr $y1
        if {$side eq "-"} continue
        if {$l < 0.33} {
            R poly [expr {$xc - 0.165}] [expr {$yc - 0.165}] [expr {$xc + 0.165}] [expr {$yc + 0.165}]
            R pc [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
            R li [expr {$xc - 0.17}] [expr {$yc - 0.085}] [expr {$xc + 0.17}] [expr {$yc + 0.085}]
        } else {
            R pc [expr {$gl + 0.08}] [expr {$yc - 0.085}] [expr {$gr - 0.08}] [expr {$yc + 0.085}]
            R li $gl [expr {$yc - 0.085}] $gr [expr {$yc + 0.085}]
        }
        if {$l >= 0.49} { set ma [expr {$gl + 0.16}]; set mb [expr {$gr - 0.16}] } else { set ma [expr {$xc - 0.085}]; set mb [expr {$xc + 0.085}] }
        R mcon $ma [expr {$yc - 0.085}] $mb [expr {$yc + 0.085}]
        set ha [expr {max($mb - $ma + 0.06, 0.26) / 2.0}]
        R m1 [expr {($ma + $mb) / 2.0 - $ha}] [expr {$yc - 0.18}] [expr {($ma + $mb) / 2.0 + $ha}] [expr {$yc + 0.18}]
        lappend PADS [list [expr {($ma + $mb) / 2.0 - $ha}] [expr {($ma + $mb) / 2.0 + $ha}] $yc $net]
    }
    return $sx
}

# tap strip (p: p-tap, n: n-tap) on the centre line x1 y1 - x2 y2 (horizontal or vertical), contacts and
# metal 1 along it; ends: contacts stop 0.3 short, so strips can meet at corners
proc tap {kind x1 y1 x2 y2} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]; set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    lassign [expr {$y1 == $y2 ? {0.3 -0.085} : {-0.085 0.3}}] ex ey
    foreach l [list $d li] { R $l [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}] }
    foreach l [list $c mcon] { R $l [expr {$x1 + $ex}] [expr {$y1 + $ey}] [expr {$x2 - $ex}] [expr {$y2 - $ey}] }
    R m1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}
proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 $y1; tap $kind $x1 $y2 $x2 $y2; tap $kind $x1 $y1 $x1 $y2; tap $kind $x2 $y1 $x2 $y2
}

drc off
cellname create ota1
load ota1
box values 0 0 0 0
set STRIPS {}; set PADS {}; set TRACKS {}; set V3 {}; set V4 {}; set H3 {}
if {![info exists DEBUG]} { set DEBUG 0 }

# ---------------- trim DAC sink array ----------------
set fw 1.5       ;# sink unit W (MB0..MB6, MR)
set fl 20        ;# its L
set dacmap {
    RRRR66RRR
    RR45RR66R
    64RR66RRR
    RR55RR66R
    55RR56RRR
    RR64RR56R
    66RR35RRR
    RR66RR454
    66RR36RRR
    RR56RR64R
    56RR24RRR
    RR66RR65R
    66RR25RRR
    RR66RR56R
    65RR13RRR
    564303465
    RRR31RR56
    R65RR66RR
    RRR52RR66
    R56RR66RR
    RRR42RR65
    R46RR65RR
    RRR63RR66
    454RR66RR
    RRR53RR66
    R65RR46RR
    RRR65RR55
    R66RR55RR
    RRR66RR46
    R66RR54RR
    RRR66RRRR
}
# rows bottom to top, one character a unit: R the reference MR (gate VN, drain RSR), k bit k (gate Gk, drain SK);
# every unit and its image through the centre slot (row 15, column 4) alike, so each bit and MR have their
# centroid there; bit 0 at the centre, bits 1-3 round it. Two units share a drain strip: in rows 0-15 columns
# (0 1) (2 3) (4 5) (6 7), column 8 alone; in rows 16-30 column 0 alone, then (1 2) (3 4) (5 6) (7 8).
set dacrows [lmap r $dacmap {string trim $r}]
set dnr [llength $dacrows]; set dnc [string length [lindex $dacrows 0]]
set drowp [expr {$fw + 0.78}]   ;# row pitch: gate contact above, poly space to the next row
set dp [expr {$fl + 0.29}]      ;# finger pitch
set dx0 [expr {-($dnc + 2) * $dp / 2.0}]   ;# first strip: the centre unit on the axis
set dtaps {10 21}               ;# p-tap strips below these rows: no n-diffusion 15 um from a tap (LU.2)
# gate lines a column (met2), the column's left half first; mirrored in the right-hand columns
set dgnets {VN G6 G5 G4 G3 G2 G1 G0}

proc dac_y {r} {
    global drowp dtaps dy0
    set y [expr {$dy0 + ($r + 1) * $drowp}]
    foreach t $dtaps { if {$r >= $t} { set y [expr {$y + 0.6}] } }
    return $y
}
# gate line x of net in column c (units, 0 .. dnc - 1)
proc dac_gx {c net} {
    global dx0 dp fl dnc dgnets
    set xc [expr {$dx0 + ($c + 1) * $dp + 0.145 + $fl / 2.0}]
    set k [lsearch -exact $dgnets $net]
    set off [expr {($k - 3.5) * 0.5}]
    if {$c > ($dnc - 1) / 2} { set off [expr {-$off}] }
    return [expr {$xc + $off}]
}

proc trim_array {} {
    global dacrows dnr dnc drowp dp dx0 fw fl dtaps dgnets dy0 DAC
    set DAC [dict create]
    set xl [expr {$dx0 - 0.145}]; set xr [expr {$dx0 + ($dnc + 2) * $dp + 0.145}]
    # met2 buses either side: RSR inner, SK outer; p-tap ring outside them
    set bl [expr {$xl - 0.5}]; set br [expr {$xr + 0.5}]; set kl [expr {$xl - 1.0}]; set kr [expr {$xr + 1.0}]
    set gl [expr {$xl - 1.7}]; set gr [expr {$xr + 1.7}]
    for {set r -1} {$r <= $dnr} {incr r} {
        set y0 [dac_y $r]
        if {$r < 0 || $r == $dnr} {
            # dummy row: every finger off and shorted to VSS
            set strips [lrepeat [expr {$dnc + 3}] VSS]; set gates [lrepeat [expr {$dnc + 2}] {VSS t}]
        } else {
            set row [lindex $dacrows $r]
            set single [expr {$r <= ($dnr - 1) / 2 ? $dnc - 1 : 0}]
            set strips {}; set gates {}
            set dn {}
            for {set c 0} {$c < $dnc} {incr c} {
                set u [string index $row $c]
                lappend dn [expr {$u eq "R" ? "RSR" : "SK"}]
                lappend gates [list [expr {$u eq "R" ? "VN" : "G$u"}] t]
            }
            # strips: between units c-1 and c; drains shared by the pairs, VSS between pairs
            set s [list]
            set odd [expr {$single == 0}]
            for {set j 0} {$j <= $dnc} {incr j} {
                if {($j + $odd) % 2 == 0} { lappend s VSS; continue }
                set a [expr {$j - 1}]; set b $j
                if {$a >= 0 && $b < $dnc && [lindex $dn $a] ne [lindex $dn $b]} { error "dac row $r: units $a $b share a drain" }
                lappend s [lindex $dn [expr {$a >= 0 ? $a : $b}]]
            }
            set strips [concat [list [lindex $s 0]] $s [list [lindex $s end]]]
            set gates [concat [list [list [lindex $s 0] t]] $gates [list [list [lindex $s end] t]]]
        }
        fet n $fw $fl $dx0 $y0 $strips $gates 0
        # end dummies: gate to the outer strip in li
        set yc [expr {$y0 + $fw + 0.275}]
        foreach {xs xg} [list $dx0 [expr {$dx0 + 0.145 + 1.0}] [expr {$dx0 + ($dnc + 2) * $dp}] [expr {$dx0 + ($dnc + 2) * $dp - 0.145 - 1.0}]] {
            R li [expr {min($xs, $xg) - 0.085}] [expr {$y0 + $fw - 0.3}] [expr {max($xs, $xg) + 0.085}] [expr {$yc + 0.085}]
        }
        # tracks in met1 over the diffusion: SK, VSS, RSR; mcon where a strip meets its track
        set ty [dict create SK [expr {$y0 + 0.26}] VSS [expr {$y0 + 0.75}] RSR [expr {$y0 + 1.24}]]
        for {set j 0} {$j < [llength $strips]} {incr j} {
            set net [lindex $strips $j]
            mc [expr {$dx0 + $j * $dp}] [dict get $ty $net]
        }
        dict for {net yt} $ty {
            if {[lsearch $strips $net] < 0} continue
            set a [dict get [dict create RSR $bl SK $kl VSS $gl] $net]
            set b [dict get [dict create RSR $br SK $kr VSS $gr] $net]
            R m1 $a [expr {$yt - 0.115}] $b [expr {$yt + 0.115}]
        }
        if {[lsearch $strips RSR] >= 0} { v1 $bl [dict get $ty RSR] h; v1 $br [dict get $ty RSR] h }
        if {[lsearch $strips SK] >= 0} { v1 $kl [dict get $ty SK] h; v1 $kr [dict get $ty SK] h }
        # gate pads: a via to the unit's gate line; dummy rows: one met1 bar to the ring
        if {$r < 0 || $r == $dnr} {
            R m1 $gl [expr {$yc - 0.145}] $gr [expr {$yc + 0.145}]
        } else {
            for {set c 0} {$c < $dnc} {incr c} {
                v1 [dac_gx $c [lindex $gates [expr {$c + 1}] 0]] $yc h
            }
        }
        if {[lsearch $dtaps [expr {$r + 1}]] >= 0} { tap p $gl [expr {$y0 + $drowp + 0.14}] $gr [expr {$y0 + $drowp + 0.14}] }
    }
    set yb [expr {[dac_y -1] - 0.6}]; set yt [expr {[dac_y $dnr] + $fw + 0.85}]
    ring p $gl $yb $gr $yt
    foreach x [list $bl $br $kl $kr] { R m2 [expr {$x - 0.13}] [dac_y 0] [expr {$x + 0.13}] [expr {$yt + 1.0}] }
    # gate lines over every active column
    for {set c 0} {$c < $dnc} {incr c} {
        foreach net $dgnets {
            set x [dac_gx $c $net]
            R m2 [expr {$x - 0.13}] [expr {[dac_y 0] + $fw}] [expr {$x + 0.13}] [expr {[dac_y [expr {$dnr - 1}]] + $fw + 0.5}]
        }
    }
    # comb: one met3 track a gate net over the top rows, joining its lines in every column
    set yc [expr {[dac_y [expr {$dnr - 1}]] + $fw + 0.3}]
    # (out to x 97 either side, where the bit switches' lines come down)
    set xa -97.0; set xb 97.0
    foreach net $dgnets {
        set yc [expr {$yc - 0.7}]
        R m3 $xa [expr {$yc - 0.15}] $xb [expr {$yc + 0.15}]
        lappend ::H3 [list $net $yc $xa $xb]
        for {set c 0} {$c < $dnc} {incr c} { v2 [dac_gx $c $net] $yc v }
        dict set DAC comb,$net $yc
    }
    dict set DAC combx [list $xa $xb]
    dict set DAC ycomb $yc
    dict set DAC xl $gl; dict set DAC xr $gr; dict set DAC yb $yb; dict set DAC yt $yt
    dict set DAC bl $bl; dict set DAC br $br; dict set DAC kl $kl; dict set DAC kr $kr
}

set dy0 0
trim_array

# ---------------- mirrored rows ----------------
# the right half is the left half mirrored with each net swapped for its partner
array set SW {X1 X2 INP INN YA YB OUTP OUTN S7A S7B ZA ZB RTP RTN RBP RBN GCP GCN TS TSB}
foreach {a b} [array get SW] { set SW($b) $a }
proc sw {n} { global SW; expr {[info exists SW($n)] ? $SW($n) : $n} }
proc swg {g} { lset g 0 [sw [lindex $g 0]]; return $g }
# a whole row from its left half (strips s0 .. sn, sn on the axis) or, with centre, a centre finger between
proc symrow {strips gates {centre {}}} {
    set rs [lmap s [lreverse $strips] {sw $s}]
    set rg [lmap g [lreverse $gates] {swg $g}]
    if {$centre eq ""} {
        if {[sw [lindex $strips end]] ne [lindex $strips end]} { error "axis strip [lindex $strips end] has a partner" }
        return [list [concat $strips [lrange $rs 1 end]] [concat $gates $rg]]
    }
    return [list [concat $strips $rs] [concat $gates [list $centre] $rg]]
}
proc rowlen {L gates} {
    set n 0.0
    foreach g $gates { set n [expr {$n + [fp [expr {[llength $g] > 2 ? [lindex $g 2] : $L}]]}] }
    return $n
}
# shorted end dummy: gate pad to its outer strip in li (gate index i of the strip list sx, side t or b)
proc dumtie {sx i side y0 W {L 0}} {
    set xs [lindex $sx [expr {$i == 0 ? 0 : $i + 1}]]
    set xg [expr {$i == 0 ? $xs + 0.3 : $xs - 0.3}]
    if {$side eq "t"} { R li [expr {min($xs, $xg) - 0.085}] [expr {$y0 + $W - 0.2}] [expr {max($xs, $xg) + 0.085}] [expr {$y0 + $W + 0.3}]
    } else { R li [expr {min($xs, $xg) - 0.085}] [expr {$y0 - 0.3}] [expr {max($xs, $xg) + 0.085}] [expr {$y0 + 0.2}] }
}

# ---------------- tracks ----------------
# label net at the point (x, y)
proc lbl {net x y layer} { box values [um [sn $x]] [um [sn $y]] [um [sn $x]] [um [sn $y]]; label $net c $layer }
# met2 track at y from xa to xb, labelled once a net; vias 1: a via to each strip of net it crosses and each
# pad of net it lies on
proc trk {net y xa xb {vias 1}} {
    global STRIPS PADS TRACKS
    R m2 $xa [expr {$y - 0.13}] $xb [expr {$y + 0.13}]
    lappend TRACKS [list $net $y $xa $xb]
    if {$::DEBUG || ![info exists ::LABELLED($net)]} { lbl $net [expr {($xa + $xb) / 2.0}] $y metal2; set ::LABELLED($net) 1 }
    if {!$vias} return
    foreach s $STRIPS {
        lassign $s x y1 y2 n
        if {$n eq $net && $x >= $xa && $x <= $xb && $y >= $y1 + 0.18 && $y <= $y2 - 0.18} { v1 $x $y v }
    }
    foreach p $PADS {
        lassign $p x1 x2 yc n
        set xc [expr {($x1 + $x2) / 2.0}]
        if {$n eq $net && abs($yc - $y) < 0.01 && $xc >= $xa && $xc <= $xb} { v1 $xc $y v }
    }
}
# slot k of a diffusion at y0, W tall: 0.42 apart about its centre line
proc slot {y0 W k} { sn [expr {$y0 + $W / 2.0 + 0.42 * $k}] }
# a drawn row: ROWS(name) = {kind W L y0 strips sx}
proc frow {name kind W L y0 strips gates {x0 {}}} {
    global ROWS
    if {$x0 eq ""} { set x0 [expr {-[rowlen $L $gates] / 2.0}] }
    set sx [fet $kind $W $L $x0 $y0 $strips $gates]
    set ROWS($name) [list $kind $W $L $y0 $strips $sx]
    # shorted end dummies: gate net the same as the outer strip
    set n [llength $gates]
    foreach i [list 0 [expr {$n - 1}]] {
        lassign [lindex $gates $i] g side
        set so [lindex $strips [expr {$i == 0 ? 0 : $n}]]
        if {$g eq $so && $side ne "-"} { dumtie $sx $i $side $y0 $W }
    }
    return $sx
}
# x extent of the strips of net in a row, with margin
proc span {name net {m 0.3}} {
    global ROWS
    lassign $ROWS($name) - - - - strips sx
    set xs {}
    foreach x $sx n $strips { if {$n eq $net} { lappend xs $x } }
    if {$xs eq ""} { error "no $net in row $name" }
    list [expr {[tcl::mathfunc::min {*}$xs] - $m}] [expr {[tcl::mathfunc::max {*}$xs] + $m}]
}
proc rx {name {m 0.3}} {
    global ROWS
    set sx [lindex $ROWS($name) 5]
    list [expr {[lindex $sx 0] - $m}] [expr {[lindex $sx end] + $m}]
}
# a track at slot k of row name over the strips of net (or from xa to xb)
proc rtrk {name net k {xa {}} {xb {}}} {
    global ROWS
    lassign $ROWS($name) kind W L y0
    if {$xa eq ""} { lassign [span $name $net] xa xb }
    set y [slot $y0 $W $k]
    trk $net $y $xa $xb
    return $y
}
# zone track of row name (t or b) for net from xa to xb
proc ztrk {name net side xa xb} {
    global ROWS
    lassign $ROWS($name) kind W L y0
    set y [zone $kind $L $y0 $W $side]
    trk $net $y $xa $xb
    return $y
}
# zone track centre of a row: above (t) or below (b) its diffusion
proc zone {kind L y0 W side} {
    set gc [expr {([string match n* $kind] && $L >= 0.49) ? 0.275 : 0.33}]
    sn [expr {$side eq "t" ? $y0 + $W + $gc : $y0 - $gc}]
}
# met3 line from (x, ya) to (x, yb), via2 at each end that lands on met2 (ends: list of flags)
proc vm3 {x ya yb {va 1} {vb 1}} {
    R m3 [expr {$x - 0.15}] [expr {min($ya, $yb) - 0.165}] [expr {$x + 0.15}] [expr {max($ya, $yb) + 0.165}]
    if {$va} { v2 $x $ya }
    if {$vb} { v2 $x $yb }
}

# supply strips of a row carried in met1 to the tap strips at ya and yb
proc tie {name net ya yb} {
    global ROWS
    lassign $ROWS($name) - - - - strips sx
    foreach x $sx n $strips { if {$n eq $net} { R m1 [expr {$x - 0.115}] $ya [expr {$x + 0.115}] $yb } }
}

# ---------------- small devices ----------------
# a channel from its table: each net's track and its span over its pins, 0.3 past the outer ones; two nets
# on one track 0.4 apart or more
proc chan {tab pins} {
    set out {}
    foreach {net k} $tab {
        set xs [lmap p $pins {expr {[lindex $p 0] eq $net ? [lindex $p 1] : [continue]}}]
        if {$xs eq ""} { error "chan: $net has no pin" }
        set a [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]; set b [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        foreach t $out {
            lassign $t n j c e
            if {$j == $k && $a < $e + 0.4 && $c < $b + 0.4} { error "chan: $net and $n meet on track $k" }
        }
        lappend out [list $net $k $a $b]
    }
    foreach p $pins { if {[lsearch -exact -index 0 $out [lindex $p 0]] < 0} { error "chan: [lindex $p 0] has no track" } }
    list [expr {[tcl::mathfunc::max {*}[lmap t $out {lindex $t 1}]] + 1}] $out
}
# A cluster: NMOS and PMOS rows either side of a met2 channel of their strips at the well edge (the P row
# beyond the N row's end) yb; gate pads outward, each row's gates on a channel of its own beyond them, then a tap strip. d 1: N row
# above the edge, -1: below. devs: {kind W strips gates}, a gate {net L}. tracks: the channels' tables
# (s: the strips' channel, track 0 at its top; n, p: each row's gate channel, track 0 nearest its
# pads), each {net track ...} with the nets in order of their left ends; one track a net in each channel,
# nets whose spans do not meet may share one. A cluster is planned once and drawn as is or mirrored
# (x -> -x, each net for its partner), so mirrored clusters are alike to the last via.
# exits {net side}: a met3 vertical from the net's track out past the tap on side n or p
# taps: {n|p {y xa xb}} puts a row's tap at y from xa to xb (clusters side by side share one strip)
proc cluster {x0 yb d ndevs pdevs tracks {exits {}} {taps {}}} {
    set plan {}
    set sp {}; set gp(n) {}; set gp(p) {}; set gt(n) {}; set gt(p) {}; set xr $x0
    set x $x0
    foreach kind {n p} devs [list $ndevs $pdevs] {
        if {$kind eq "p"} { set x [expr {$x + 0.6}]; set xp $x }
        set pl($kind) {}; set W($kind) 0
        foreach dv $devs {
            lassign $dv k w strips gates
            set sx [list $x]
            foreach g $gates { lappend sx [expr {[lindex $sx end] + [fp [lindex $g 1]]}] }
            lappend pl($kind) [list $k $w $x $strips $gates $sx]
            foreach s $strips xs $sx { lappend sp [list $s $xs $kind] }
            foreach g $gates xs [lrange $sx 0 end-1] { lappend gp($kind) [list [lindex $g 0] [expr {$xs + [fp [lindex $g 1]] / 2.0}] [lindex $g 1]] }
            set W($kind) [expr {max($W($kind), $w)}]
            set x [expr {[lindex $sx end] + 0.9}]
        }
        set xr [expr {max($xr, $x)}]
    }
    # a net that exits has room for its vertical: its track runs 1 um on either side of its pins
    foreach e $exits {
        lassign $e net side
        foreach p $sp { if {[lindex $p 0] eq $net} { lappend sx1 [lindex $p 1] } }
        if {[info exists sx1]} {
            lappend sp [list $net [expr {[tcl::mathfunc::min {*}$sx1] - 1.5}] -] [list $net [expr {[tcl::mathfunc::max {*}$sx1] + 1.5}] -]
            unset sx1
        } else {
            set xs [lmap g $gp($side) {expr {[lindex $g 0] eq $net ? [lindex $g 1] : [continue]}}]
            lappend gp($side) [list $net [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] 0 phantom] [list $net [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] 0 phantom]
        }
    }
    # supplies reach past the rows' ends, where their verticals to the taps go
    if {[lsearch -exact -index 0 $sp VSS] >= 0} { lappend sp [list VSS [expr {$x0 - 0.7}] n] }
    if {[lsearch -exact -index 0 $sp VDD] >= 0} { lappend sp [list VDD [expr {$xr - 0.2}] p] }
    lassign [chan [dict get $tracks s] $sp] ns st
    # a net on both rows' gates but no strip: its N gate track runs on over the P pins
    set snets [lsort -unique [lmap p $sp {lindex $p 0}]]
    set pg [lsort -unique [lmap p $gp(p) {lindex $p 0}]]
    set ng [lsort -unique [lmap g $gp(n) {lindex $g 0}]]
    set gpn $gp(n)
    foreach g $gp(p) {
        if {[lsearch -exact $snets [lindex $g 0]] < 0 && [lsearch -exact $ng [lindex $g 0]] >= 0} { lappend gp(n) [list {*}$g phantom] }
    }
    foreach g $gpn {
        if {[lsearch -exact $snets [lindex $g 0]] < 0 && [lsearch -exact $pg [lindex $g 0]] >= 0} { lappend gp(p) [list {*}$g phantom] }
    }
    # a gate net that is a strip too: its gate track spans the strips, so the two can be joined anywhere
    foreach kind {n p} {
        set gn [lsort -unique [lmap g $gp($kind) {lindex $g 0}]]
        foreach p $sp { if {[lsearch -exact $gn [lindex $p 0]] >= 0} { lappend gp($kind) [list [lindex $p 0] [lindex $p 1] 0 phantom] } }
    }
    set hs [expr {($ns - 1) * 0.21}]
    foreach kind {n p} {
        if {$pl($kind) eq ""} continue
        set up [expr {$kind eq "n" ? $d : -$d}]
        set e [expr {$hs + 0.6}]
        # row edge nearest the channel
        set ye($kind) [expr {$yb + $up * $e}]
        lassign [chan [dict get $tracks $kind] $gp($kind)] ng gt($kind)
        set gc [expr {$kind eq "n" ? 0.275 : 0.33}]
        foreach g $gp($kind) { if {[lindex $g 2] < 0.49} { set gc 0.33 } }
        set yz($kind) [expr {$ye($kind) + $up * ($W($kind) + $gc)}]
        set yg0($kind) [expr {$yz($kind) + $up * 0.45}]
        set ytap($kind) [expr {$yg0($kind) + $up * (($ng - 1) * 0.42 + 0.5)}]
        set tx($kind) [list [expr {$kind eq "n" ? $x0 - 1.2 : $xp - 0.6}] [expr {$xr - 0.3}]]
        if {[dict exists $taps $kind]} {
            lassign [dict get $taps $kind] yt txa txb
            if {($yt - $ytap($kind)) * $up < -1e-6} { error "cluster: tap at $yt inside the cluster ($ytap($kind))" }
            set ytap($kind) $yt; set tx($kind) [list $txa $txb]
        }
        foreach dv $pl($kind) {
            lassign $dv k w x strips gates sx
            set y0 [expr {$up > 0 ? $ye($kind) : $ye($kind) - $w}]
            set side [expr {$up > 0 ? "t" : "b"}]
            lappend plan [list fet $k $w $x $y0 $strips [lmap g $gates {list [lindex $g 0] $side [lindex $g 1]}]]
            # strips to the channel, pads to theirs
            foreach s $strips xs $sx {
                set t [lsearch -exact -index 0 -inline $st $s]
                set yt [expr {$yb + $hs - 0.42 * [lindex $t 1]}]
                lappend plan [list m1 $xs [expr {$up > 0 ? $y0 : $y0 + $w}] $yt] [list via $xs $yt]
            }
            foreach g $gates xs [lrange $sx 0 end-1] {
                set gc [expr {$kind eq "n" && [lindex $g 1] >= 0.49 ? 0.275 : 0.33}]
                set yp [expr {$up > 0 ? $y0 + $w + $gc : $y0 - $gc}]
                set xc [expr {$xs + [fp [lindex $g 1]] / 2.0}]
                set t [lsearch -exact -index 0 -inline $gt($kind) [lindex $g 0]]
                set yt [expr {$yg0($kind) + $up * 0.42 * [lindex $t 1]}]
                lappend plan [list m1w $xc $yp $yt] [list via $xc $yt]
            }
        }
        foreach t $gt($kind) {
            lassign $t net k a b
            lappend plan [list trk $kind $net [expr {$yg0($kind) + $up * 0.42 * $k}] $a $b]
        }
        lappend plan [list tap [expr {$kind eq "n" ? "p" : "n"}] [lindex $tx($kind) 0] $ytap($kind) [lindex $tx($kind) 1]]
    }
    foreach t $st {
        lassign $t net k a b
        lappend plan [list trk s $net [expr {$yb + $hs - 0.42 * $k}] $a $b]
    }
    # verticals in met3: nets on two channels joined, supplies taken to their taps; each at the first x in
    # the tracks' common span that is 0.7 from the verticals already placed
    set vs {}
    foreach kind {n p} {
        if {$pl($kind) eq ""} continue
        set up [expr {$kind eq "n" ? $d : -$d}]
        foreach t $gt($kind) {
            lassign $t net k a b
            set u [lsearch -exact -index 0 -inline $st $net]
            if {$u eq ""} continue
            lappend vs [list join:$net [expr {max($a, [lindex $u 2]) + 0.3}] [expr {min($b, [lindex $u 3]) - 0.3}] \
                [expr {$yb + $hs - 0.42 * [lindex $u 1]}] [expr {$yg0($kind) + $up * 0.42 * $k}]]
        }
    }
    foreach t $gt(n) {
        lassign $t net k a b
        set u [lsearch -exact -index 0 -inline $gt(p) $net]
        if {$u eq "" || [lsearch -exact -index 0 $st $net] >= 0} continue
        lappend vs [list join:$net [expr {max($a, [lindex $u 2]) + 0.3}] [expr {min($b, [lindex $u 3]) - 0.3}] \
            [expr {$yg0(n) + $d * 0.42 * $k}] [expr {$yg0(p) - $d * 0.42 * [lindex $u 1]}]]
    }
    foreach t $st {
        lassign $t net k a b
        set kind [expr {$net eq "VSS" ? "n" : ($net eq "VDD" ? "p" : "-")}]
        if {$kind eq "-"} continue
        set vs [linsert $vs 0 [list tie:$net [expr {$net eq "VSS" ? $a + 0.3 : $b - 0.3}] [expr {$net eq "VSS" ? $a + 0.3 : $b - 0.3}] [expr {$yb + $hs - 0.42 * $k}] $ytap($kind)]]
    }
    foreach e $exits {
        lassign $e net side
        set up [expr {$side eq "n" ? $d : -$d}]
        set yo [expr {[info exists ytap($side)] ? $ytap($side) + $up * 0.7 : $yb + $up * ($hs + 0.7)}]
        set u [lsearch -exact -index 0 -inline $st $net]
        if {$u ne ""} {
            set ys [expr {$yb + $hs - 0.42 * [lindex $u 1]}]
        } else {
            set u [lsearch -exact -index 0 -inline $gt($side) $net]
            set ys [expr {$yg0($side) + $up * 0.42 * [lindex $u 1]}]
        }
        lappend vs [list exit:$net [expr {[lindex $u 2] + 0.3}] [expr {[lindex $u 3] - 0.3}] $ys $yo [lindex $e 2]]
    }
    # ties and exits first (their spans are narrow), then the joins
    set vs [concat [lsearch -all -inline -not -glob $vs join:*] [lsearch -all -inline -glob $vs join:*]]
    set placed {}
    foreach v $vs {
        lassign $v what a b ya yb2 dir
        set lo [expr {min($ya, $yb2)}]; set hi [expr {max($ya, $yb2)}]
        set x [expr {$dir eq "r" ? $b : $a}]; set st [expr {$dir eq "r" ? -0.05 : 0.05}]
        while {$x <= $b + 1e-6 && $x >= $a - 1e-6} {
            set ok 1
            foreach q $placed {
                lassign $q qx qlo qhi
                if {abs($qx - $x) < 0.7 && $qlo < $hi + 0.5 && $qhi > $lo - 0.5} { set ok 0; break }
            }
            if {$ok} break
            set x [expr {$x + $st}]
        }
        if {$x > $b + 1e-6 || $x < $a - 1e-6} { error "cluster: no room for a $what vertical between $a and $b" }
        lappend placed [list $x $lo $hi]
        lassign [split $what :] w net
        lappend plan [list $w $x $ya $yb2 $net]
    }
    if {$pdevs ne ""} {
        # nwell: the P row's side of the edge out past its tap
        set a [expr {min($yb, $ytap(p))}]; set b [expr {max($yb, $ytap(p))}]
        lappend plan [list nwell [expr {min($xp - 1.0, [lindex $tx(p) 0] - 0.4)}] [expr {$a - ($d > 0 ? 0.3 : 0)}] [expr {max($xr + 0.1, [lindex $tx(p) 1] + 0.4)}] [expr {$b + ($d > 0 ? 0 : 0.3)}]]
    }
    return $plan
}
# draw a plan: m 1 as planned, -1 mirrored; tracks to TRK(tag,channel,net) = {y xa xb}
proc render {plan m tag} {
    global TRK
    foreach e $plan {
        switch [lindex $e 0] {
            fet {
                lassign $e - k w x y0 strips gates
                if {$m < 0} {
                    set x [expr {-$x - [rowlen 0.15 $gates]}]
                    set strips [lmap s [lreverse $strips] {sw $s}]; set gates [lmap g [lreverse $gates] {swg $g}]
                }
                fet $k $w 0.15 $x $y0 $strips $gates
            }
            m1 { lassign $e - x ya yb; set x [expr {$m * $x}]; R m1 [expr {$x - 0.115}] $ya [expr {$x + 0.115}] $yb }
            m1w { lassign $e - x ya yb; set x [expr {$m * $x}]; R m1 [expr {$x - 0.13}] $ya [expr {$x + 0.13}] $yb }
            via { lassign $e - x y; v1 [expr {$m * $x}] $y v }
            trk {
                lassign $e - ch net y a b
                if {$m < 0} { set net [sw $net]; lassign [list [expr {-$b}] [expr {-$a}]] a b }
                trk $net $y $a $b 0
                set TRK($tag,$ch,$net) [list $y $a $b]
            }
            tap { lassign $e - kind a y b; if {$m < 0} { lassign [list [expr {-$b}] [expr {-$a}]] a b }; tap $kind $a $y $b $y }
            join { lassign $e - x ya yb; set x [expr {$m * $x}]; vm3 $x $ya $yb }
            exit {
                lassign $e - x ya yb net; set x [expr {$m * $x}]
                if {$m < 0} { set net [sw $net] }
                R m3 [expr {$x - 0.165}] [expr {min($ya, $yb) - 0.165}] [expr {$x + 0.165}] [expr {max($ya, $yb) + 0.165}]
                v2 $x $ya
                lappend TRK($tag,xs,$net) [list $x $yb]
                lappend ::V3 [list $net $x [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
            }
            tie {
                lassign $e - x ya yb; set x [expr {$m * $x}]
                R m3 [expr {$x - 0.15}] [expr {min($ya, $yb) - 0.165}] [expr {$x + 0.15}] [expr {max($ya, $yb) + 0.165}]
                v2 $x $ya; v2 $x $yb; v1 $x $yb h
            }
            nwell { lassign $e - a ya b yb; if {$m < 0} { lassign [list [expr {-$b}] [expr {-$a}]] a b }; R nwell $a $ya $b $yb }
        }
    }
}

# the tap lines of a plan: {kind y}
proc planTaps {plan} { lmap e $plan { expr {[lindex $e 0] eq "tap" ? [list [lindex $e 1] [lindex $e 3]] : [continue]} } }

# ---------------- amplifier, bottom to top ----------------
set xe [dict get $DAC xr]     ;# ring sides: the DAC's
set y [expr {[dict get $DAC yt] + 0.5}]

# ---- nwell B: second-stage PMOS stacks in two rows, M7A with M7CA left, M7B with M7CB right, the CMFB
# replica MRP1/MRP2 at the centre; a unit is two stacks round one output strip, VDD shared with the next
set strips {VDD VDD}; set gates {{VDD t 2}}
foreach {n s o} {10 S7A OUTP 2 SRP VPR} {
    for {set i 0} {$i < $n} {incr i} {
        lappend strips $s $o $s VDD
        lappend gates {VBP t 2} {VBPC b 0.5} {VBPC b 0.5} {VBP t 2}
    }
}
lappend strips SRP VPR; lappend gates {VBP t 2} {VBPC b 0.5}
lassign [symrow $strips $gates] m7s m7g
set nwB1 $y
tap n -$xe $y $xe $y
foreach r {M7L M7U} {
    set y0 [expr {$y + 0.78}]
    frow $r p 4 2 $y0 $m7s $m7g
    lassign [rx $r] xa xb
    foreach k {-3 -1 1 3} { rtrk $r VDD $k $xa $xb }
    foreach net {S7A SRP S7B} { rtrk $r $net -2 }
    foreach net {OUTP VPR OUTN} { rtrk $r $net 2 }
    ztrk $r VBP t $xa $xb; ztrk $r VBPC b $xa $xb
    tie $r VDD $y [expr {$y0 + 4 + 0.78}]
    set y [expr {$y0 + 4 + 0.78}]
    tap n [expr {$xa - 1.0}] $y [expr {$xb + 1.0}] $y
}
set nwB2 $y

# ---- N3: CMFB devices M6CA left, M6CB right, replica M6RC at the centre; NMOS cascodes MQA, MQB beside them
set y [expr {$y + 0.5}]
set y0 [expr {$y + 0.72}]
set strips {VSS VSS}; set gates {{VSS t 2}}
for {set i 0} {$i < 6} {incr i} { lappend strips YA VSS; lappend gates {CMC t 2} {CMC t 2} }
lappend strips YR VSS YR; lappend gates {VPR b 2} {VPR b 2} {VPR b 2}
lassign [symrow $strips $gates] s g
frow M6C nl 8 2 $y0 $s $g
lassign [rx M6C] xa xb
set strips {}; set gates {}
for {set i 0} {$i < 6} {incr i} { lappend strips YA OUTP; lappend gates {VCN t 0.5} {VCN t 0.5} }
lappend strips YA
set xq [expr {$xb + 2.0}]
set n [rowlen 0.5 $gates]
frow MQA nl 4 0.5 [expr {$y0 + 2}] $strips $gates [expr {-$xq - $n}]
frow MQB nl 4 0.5 [expr {$y0 + 2}] [lmap s [lreverse $strips] {sw $s}] [lmap g [lreverse $gates] {swg $g}] $xq
set xn3 [expr {$xq + $n + 1.0}]
tap p -$xn3 $y $xn3 $y
foreach k {-1 1 -3} { rtrk M6C VSS $k $xa $xb }
lassign [span MQA YA] a -; lassign [span M6C YA] - b; rtrk M6C YA 0 $a $b
lassign [span M6C YB] a -; lassign [span MQB YB] - b; rtrk M6C YB 0 $a $b
rtrk M6C YR 0
rtrk MQA OUTP 3; rtrk MQB OUTN 3
ztrk M6C CMC t $xa $xb
ztrk M6C VPR b -43.5 43.5
trk VSS [expr {$y0 - 0.72}] $xa $xb; rtrk M6C VSS -9 $xa $xb
lassign [rx MQA] a b; ztrk MQA VCN t $a $b
lassign [rx MQB] a b; ztrk MQB VCN t $a $b
tie M6C VSS $y [expr {$y0 + 8 + 0.72}]
set y [expr {$y0 + 8 + 0.72}]
tap p -$xe $y $xe $y

# ---- N2: second-stage inputs M6A (A), M6B (B) and the replica's M6R1/M6R2 (R), one row, common centroid:
# the left half from its end RBAABRABBARABBA, the right half its mirror with A and B swapped; X1 gates
# contacted above on the left, below on the right (X2 the other way), so the row mirrors as a whole
set y0 [expr {$y + 0.72}]
set strips {VSS VSS}; set gates {{VSS t 1}}
foreach u {R B A A B R A B B A R A B B A} {
    switch $u {
        A { lappend strips YA VSS; lappend gates {X1 t} {X1 t} }
        B { lappend strips YB VSS; lappend gates {X2 b} {X2 b} }
        R { lappend strips YR VSS; lappend gates {X1 t} {X2 b} }
    }
}
lassign [symrow $strips $gates] s g
frow M6 nl 4 1 $y0 $s $g
lassign [rx M6] xa xb
set strips {VPR YR VPR YR}; set gates {{VCN t 0.5} {VCN t 0.5} {VCN t 0.5}}
set n [rowlen 0.5 $gates]
set xq [expr {$xb + 1.5}]
frow MQRL nl 4 0.5 $y0 $strips $gates [expr {-$xq - $n}]
frow MQRR nl 4 0.5 $y0 [lreverse $strips] $gates $xq
# trim sign steering cascodes: MCP on X1 left, MCN on X2 right, SK between them
set xc [expr {$xq + $n + 1.5}]
frow MCP n 4 0.5 $y0 {SK X1} {{GCP t}} [expr {-$xc - 0.79}]
frow MCN n 4 0.5 $y0 {X2 SK} {{GCN t}} $xc
foreach k {-4 0 4} { rtrk M6 VSS $k $xa $xb }
rtrk M6 YA -1; rtrk M6 YB 1
lassign [span MQRL YR] a -; lassign [span MQRR YR] - b
rtrk M6 YR -3 $a $b; rtrk M6 YR 3 $a $b
rtrk MQRL VPR -2; rtrk MQRR VPR -2
lassign [rx MQRL] a b; ztrk MQRL VCN t $a $b
lassign [rx MQRR] a b; ztrk MQRR VCN t $a $b
ztrk M6 X1 t $xa -0.6; ztrk M6 X2 t 0.6 $xb
ztrk M6 X2 b $xa -0.6; ztrk M6 X1 b 0.6 $xb
rtrk MCP X1 -1; rtrk MCN X2 -1; rtrk MCP SK 1; rtrk MCN SK 1
lassign [rx MCP] a b; ztrk MCP GCP t -49.3 $b
lassign [rx MCN] a b; ztrk MCN GCN t $a 49.3
tie M6 VSS $y [expr {$y0 + 4 + 0.72}]
set y [expr {$y0 + 4 + 0.72}]
set xn2 [expr {$xc + 2.0}]
tap p -$xn2 $y $xn2 $y
set pN1 $y

# ---- N1: loads, split into a diode half (M3A on X1, M4A on X2) and a cross half (M3B, M4B), W 2 L 4 units
# in two diffusions about the axis; the diode halves' centroids coincide (sum of distances 2 + 9 = 1 + 4 + 6
# pitches), the cross halves' are half a pitch apart. Miller nulling devices MZA, MZB beside them.
set y0 [expr {$y + 0.72}]
set strips {VSS VSS}; set gates {{VSS t 4}}
foreach u {3A 3B 4B 4A 4B 4A 3B 3A 4A} d {X1 - X2 - X2 - X1 - X2} {
    lappend gates [dict get {3A {X1 t} 3B {X2 b} 4A {X2 b} 4B {X1 t}} $u]
    lappend strips [expr {$d eq "-" ? "VSS" : $d}]
}
set n [rowlen 4 $gates]
frow LDL nl 2 4 $y0 $strips $gates [expr {-2.145 - $n}]
frow LDR nl 2 4 $y0 [lmap s [lreverse $strips] {sw $s}] [lmap g [lreverse $gates] {swg $g}] 2.145
lassign [rx LDL] xa -; lassign [rx LDR] - xb
set xz [expr {$xb + 1.5}]
frow MZA n 2 0.5 $y0 {ZA X1} {{VDD t}} [expr {-$xz - 0.79}]
frow MZB n 2 0.5 $y0 {X2 ZB} {{VDD t}} $xz
lassign [span MZA X1] a -; lassign [span MZB X2] - b
trk X1 [slot $y0 2 -1] $a $xb
trk VSS [slot $y0 2 0] $xa $xb
trk X2 [slot $y0 2 1] $xa $b
rtrk MZA ZA 1; rtrk MZB ZB -1
trk X1 [zone nl 4 $y0 2 t] $xa -0.6; trk X2 [zone nl 4 $y0 2 t] 0.6 $xb
trk X2 [zone nl 4 $y0 2 b] $xa -0.6; trk X1 [zone nl 4 $y0 2 b] 0.6 $xb
lassign [rx MZA] a -; lassign [rx MZB] - b; set yzv [zone n 0.5 $y0 2 t]
trk VDD $yzv $a [expr {$a + 1.2}]; trk VDD $yzv [expr {$b - 1.2}] $b
tie LDL VSS $y [expr {$y0 + 2.72}]; tie LDR VSS $y [expr {$y0 + 2.72}]
set y [expr {$y0 + 2 + 0.72}]
set pN2 $y
set xn1 72
tap p -$xn1 $y $xn1 $y

# ---- nwell A: input pair in one row, M1 (A) and M2 (B) units of two fingers round a drain, ABBAABBA on
# the left, the mirror BAABBAAB on the right; INP gates contacted above on the left, below on the right;
# tail stacks MT1/MT2 either side, then the trim reference and bias stacks
set y [expr {$y + 0.5}]
set nwA1 $y
tap n -$xn1 $y $xn1 $y
set y0 [expr {$y + 0.78}]
set strips {TAIL TAIL}; set gates {{TAIL t}}
foreach u {A B B A A B B A} {
    if {$u eq "A"} { lappend strips X1 TAIL; lappend gates {INP t} {INP t} } else { lappend strips X2 TAIL; lappend gates {INN b} {INN b} }
}
lassign [symrow $strips $gates] s g
set pw [expr {170 / 16.0}]
frow PR pl $pw 1.5 $y0 $s $g
lassign [rx PR] xa xb
rtrk PR X1 -1 $xa $xb; rtrk PR X2 1 $xa $xb
ztrk PR INP t $xa -0.6; ztrk PR INN t 0.6 $xb
ztrk PR INN b $xa -0.6; ztrk PR INP b 0.6 $xb
# tail: two stacks a side, TAIL shared; trim reference: MTR1S1-S3, MTR1 in series, two chains a side
# (TR1 shared), MTR2 on the left; cascode bias stacks MCS1/MCS2 left, MCB1/MCB2 right
set ty0 [sn [expr {$y0 + $pw / 2.0 - 2}]]
set strips {VDD TC TAIL TC VDD}; set gates {{VBP t 2} {VBPC b 0.5} {VBPC b 0.5} {VBP t 2}}
set n [rowlen 2 $gates]
frow MTL p 4 2 $ty0 $strips $gates [expr {$xa - 2.5 - $n}]
frow MTR p 4 2 $ty0 $strips $gates [expr {$xb + 2.5}]
set strips {VDD TRS1 TRS2 TRS3 TR1 TRS3 TRS2 TRS1 VDD TRS1 TRS2 TRS3 TR1 TRS3 TRS2 TRS1 VDD}
set gates [lrepeat 16 {VBP t 2}]
set n [rowlen 2 $gates]
lassign [rx MTL] a -; lassign [rx MTR] - b
frow TR p 4 2 $ty0 $strips $gates [expr {$a - 1.5 - $n}]
frow MCS p 4 2 $ty0 {VDD SCS VCN} {{VBP t 2} {VBPC b 0.5}} [expr {$b + 1.5}]
lassign [rx MCS] - b
frow MCB12 p 2 2 $ty0 {VDD CB1 VCASN} {{VBP t 2} {VBPC b 0.5}} [expr {$b + 1.5}]
lassign [rx TR] a -
frow MTR2 p 4 0.5 $ty0 {VN TR1} {{VBPC b 0.5}} [expr {$a - 1.5 - 0.79}]
lassign [rx MTR2] a -; lassign [rx MCB12] - b
set xbias [list $a $b]
lassign [rx MTL] a -; lassign [rx MTR] - b
trk VDD [slot $y0 $pw 0] [expr {$xa - 3}] [expr {$xb + 3}]
trk TAIL [slot $y0 $pw -2] $a $b; trk TAIL [slot $y0 $pw 2] $a $b
trk TC [slot $y0 $pw -4] $a $b
lassign $xbias a b
trk VBP [zone p 2 $ty0 4 t] $a [expr {max($b, 65.0)}]
trk VBPC [zone p 2 $ty0 4 b] $a [expr {max($b, 65.0)}]
trk VBP [zone p 2 $ty0 2 t] [expr {$b - 3.0}] [expr {$b - 1.8}]
foreach {net k} {TRS1 -3 TRS2 -1 TRS3 1} { rtrk TR $net $k }
lassign [span MTR2 TR1] a -; lassign [span TR TR1] - b; trk TR1 [slot $ty0 4 3] $a $b
lassign [span MTR2 VN] - b; trk VN [slot $ty0 4 -3] -84.5 $b
rtrk MCS SCS -1; lassign [span MCS VCN] - b; trk VCN [slot $ty0 4 1] 41.7 $b
rtrk MCB12 CB1 0; rtrk MCB12 VCASN 1
foreach r {MTL MTR TR MCS MCB12} { tie $r VDD $y [expr {$y0 + $pw + 0.78}] }
set y [expr {$y0 + $pw + 0.78}]
tap n -$xe $y $xe $y
set nwA2 $y

# well and ring sides
R nwell [expr {-$xe - 0.265}] [expr {$nwB1 - 0.265}] [expr {$xe + 0.265}] [expr {$nwB2 + 0.265}]
R nwell [expr {-$xe - 0.265}] [expr {$nwA1 - 0.265}] [expr {$xe + 0.265}] [expr {$nwA2 + 0.265}]
foreach x [list -$xe $xe] {
    tap n $x $nwB1 $x $nwB2; tap n $x $nwA1 $x $nwA2
    tap p $x [expr {$nwB2 + 0.5}] $x $pN2
}

# ---------------- small devices, placed ----------------
# at nwell B's upper edge: CMFB switches either side, SP1 beside the left-hand ones, then the trim DAC's
# bit switches and inverters (bits 0-3 left, 4-6 and the sign inverter right); their taps shared, out to
# the ring
set yb [expr {$nwB2 + 0.265}]
set swn [list {nl 0.42 {VCMREF RBP OUTP} {{P2 0.15} {P1 0.15}}} {nl 0.42 {VPR RTP CMC} {{P2 0.15} {P1 0.15}}} \
              {nl 1 {OUTP VCMREF} {{PRE 0.15}}}]
set swp [list {pl 0.42 {VCMREF RBP OUTP VCMREF} {{P2B 0.35} {P1B 0.35} {PREB 0.35}}} {pl 0.42 {VPR RTP CMC} {{P2B 0.35} {P1B 0.35}}}]
proc bitdevs {ks} {
    set n {}; set p {}
    foreach {a b} $ks {
        if {$b eq ""} {
            lappend n [list n 0.5 [list T${a}B VSS G$a VN] [list [list T$a 0.15] [list T${a}B 0.15] [list T$a 0.15]]]
            lappend p [list p 1 [list T${a}B VDD] [list [list T$a 0.15]]]
        } else {
            lappend n [list n 0.5 [list T${a}B VSS G$a VN G$b VSS T${b}B] \
                [list [list T$a 0.15] [list T${a}B 0.15] [list T$a 0.15] [list T$b 0.15] [list T${b}B 0.15] [list T$b 0.15]]]
            lappend p [list p 1 [list T${a}B VDD T${b}B] [list [list T$a 0.15] [list T$b 0.15]]]
        }
    }
    list $n $p
}
lassign [bitdevs {0 1 2 3}] bln blp
lassign [bitdevs {4 5 6}] brn brp
lappend brn {n 0.5 {TSB VSS} {{TS 0.15}}}; lappend brp {p 1 {TSB VDD} {{TS 0.15}}}
# CMFB switches: every net on a track of its own (SWB their mirror)
set TT(SWA) {s {VCMREF 0 RBP 1 OUTP 2 VPR 3 RTP 4 CMC 5} n {P2 0 P1 1 PRE 2} p {P2B 0 P1B 1 PREB 2}}
# SP1: one track each
set TT(SP1) {s {CMC 0 VPR 1} n {PRE 0} p {PREB 0}}
# bits 0-3: VSS and VDD share track 0 at the two ends, G0 with G2 and G1 with G3 (left and right pairs)
set TT(BL) {s {VSS 0 G0 1 T0B 2 VN 3 G1 4 T1B 5 G2 1 T2B 6 G3 4 T3B 7 VDD 0}
    n {T0 0 T0B 1 T1 2 T1B 3 T2 4 T2B 5 T3 6 T3B 7} p {T0 0 T1 1 T2 2 T3 3}}
# bits 4-6 and the sign inverter: VSS with VDD, G4 with G6, G5 with TSB
set TT(BR) {s {VSS 0 G4 1 T4B 2 VN 3 G5 4 T5B 5 G6 1 T6B 6 TSB 4 VDD 0}
    n {T4 0 T4B 1 T5 2 T5B 3 T6 4 T6B 5 TS 6} p {T4 0 T5 1 T6 2 TS 3}}
set groups [list \
    SWA [list -111.0 $swn $swp {{OUTP p} {RBP p} {RTP p} {CMC p} {VPR p} {VCMREF p} {P1 n} {P2 n} {PRE n} {P1B p} {P2B p} {PREB p}}] \
    SP1 [list -98.8 [list {nl 1 {CMC VPR} {{PRE 0.15}}}] [list {pl 0.42 {CMC VPR} {{PREB 0.35}}}] {{CMC p} {VPR p} {PRE n} {PREB p}}] \
    BL [list -94.4 $bln $blp {{G0 p} {G1 p} {G2 p} {G3 p} {VN p} {T0 n} {T1 n} {T2 n} {T3 n}}] \
    BR [list 82.9 $brn $brp {{G4 p} {G5 p} {G6 p} {VN p} {T4 n} {T5 n} {T6 n} {TS n} {TSB n}}]]
set ytn -1e9; set ytp 1e9
foreach {tag g} $groups {
    lassign $g x0 n p ex
    foreach t [planTaps [cluster $x0 $yb 1 $n $p $TT($tag) $ex]] {
        lassign $t k y
        if {$k eq "p"} { set ytn [expr {max($ytn, $y)}] } else { set ytp [expr {min($ytp, $y)}] }
    }
}
# the P-side tap on nwell B's middle one, so they join
set ytp [expr {[lindex $ROWS(M7L) 3] + 4.78}]
set xg [expr {[lindex [rx M7L] 0] - 0.5}]
foreach {tag g} $groups {
    lassign $g x0 n p ex
    set taps [dict create n [list $ytn -$xe $xg] p [list $ytp -$xe $xg]]
    if {$tag eq "BR"} { set taps [dict create n [list $ytn [expr {-$xg}] $xe] p [list $ytp [expr {-$xg}] $xe]] }
    set plan [cluster $x0 $yb 1 $n $p $TT($tag) $ex $taps]
    render $plan 1 $tag
    if {$tag eq "SWA"} { render $plan -1 SWB }
}
# trim sign steering gates beside MCP and MCN, tap on N2's upper one
set yb [expr {$pN1 - 3.6}]
set TT(SGA) {s {VCASN 0 GCP 1 VSS 2} n {TSB 0 TS 1}}   ;# one track each (SGB their mirror)
set plan [cluster -58 $yb 1 [list {n 0.5 {VCASN GCP VSS} {{TSB 0.15} {TS 0.15}}}] {} $TT(SGA) {{GCP p} {VCASN p} {TS n} {TSB n}} \
    [dict create n [list $pN1 -60.0 [expr {-$xn2 + 0.5}]]]]
render $plan 1 SGA; render $plan -1 SGB
# trim reference cascode, power-down keeper and pull-downs, cascode bias diodes (left); VCN diode and
# pull-downs (right); taps on N1's upper one, out to the ring
set yb [expr {$pN1 - 4.0}]
set TT(MSL) {s {VN 0 RSR 1 VSS 2 IREF 3 VCASN 4 VPR 0} n {VCASN 0 PD 1}}   ;# VPR on VN's track, right of it
set TT(MSR) {s {VCN 0 VSS 1 CMC 2} n {VCN 0 PD 1}}   ;# one track each
render [cluster -80.0 $yb 1 [list {n 4 {VN RSR} {{VCASN 0.5}}} {n 1 {IREF VN RSR} {{PD 1} {PD 1}}} \
    {n 0.6 {VCASN VSS} {{VCASN 4}}} {n 1 {VCASN VSS VPR} {{PD 0.15} {PD 0.15}}}] {} $TT(MSL) \
    {{VN n} {VN p r} {RSR p} {IREF p} {VCASN n} {PD n} {VPR p}} [dict create n [list $pN2 -$xe -66.0]]] 1 MSL
render [cluster 67.0 $yb 1 [list {nl 1 {VCN VSS} {{VCN 6}}} {n 1 {VCN VSS} {{PD 0.15}}} {n 0.42 {CMC VSS} {{PD 1}}}] {} $TT(MSR) \
    {{VCN p} {CMC p} {PD n}} [dict create n [list $pN2 66.0 $xe]]] 1 MSR

# ---------------- capacitors over the trim array ----------------
# MIM: plate lower-left (x, y); bottom plate met3 0.2 round, top plate met4
proc mim {top bot W L x y} {
    R m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $W + 0.2}] [expr {$y + $L + 0.2}]
    R mimcap $x $y [expr {$x + $W}] [expr {$y + $L}]
    R mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $W - 0.2}] [expr {$y + $L - 0.2}]
    R m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $W - 0.195}] [expr {$y + $L - 0.195}]
}
set cy [expr {[dict get $DAC yb] + 3.0}]
# CSP (CMC on OUTP) outermost under the switches, CRP (refresh) next, CCA (Miller) under MZA; mirrored
foreach {top bot w x} {CMC OUTP 10 -112 RTP RBP 14 -99 ZA OUTP 25 -72} {
    mim $top $bot $w $w $x $cy
    mim [sw $top] [sw $bot] $w $w [expr {-$x - $w}] $cy
}
# a VSS shield in met2 under each capacitor, between the trim array's gate lines, tied to the rows' VSS
# tracks: the plates see the same thing on either side (the array's units are point-symmetric only)
proc capshield {x1 y1 x2 y2} {
    global dnc dnr dp dx0 fl fw
    set cut {}
    for {set c 0} {$c < $dnc} {incr c} {
        set xc [expr {$dx0 + ($c + 1) * $dp + 0.145 + $fl / 2.0}]
        lappend cut [list [expr {$xc - 2.2}] [expr {$xc + 2.2}]]
    }
    lappend cut {-46.9 -46.0} {46.0 46.9} {-113.5 -111.8} {111.8 113.5}
    set segs [list [list $x1 $x2]]
    foreach c $cut {
        lassign $c a b
        set out {}
        foreach s $segs {
            lassign $s p q
            if {$b <= $p || $a >= $q} { lappend out $s; continue }
            if {$a > $p} { lappend out [list $p $a] }
            if {$b < $q} { lappend out [list $b $q] }
        }
        set segs $out
    }
    foreach s $segs {
        lassign $s p q
        if {$q - $p < 1.0} continue
        R m2 $p $y1 $q $y2
        for {set r -1} {$r <= $dnr} {incr r} {
            set yv [expr {[dac_y $r] + 0.75}]
            if {$yv > $y1 + 0.3 && $yv < $y2 - 0.3} { v1 [expr {($p + $q) / 2.0}] $yv h }
        }
    }
}
# over the whole array below the comb: everything routed over it sees VSS, left as right
capshield [expr {-$xe + 0.3}] [expr {[dac_y -1] - 0.3}] [expr {$xe - 0.3}] [expr {[dict get $DAC ycomb] - 0.6}]

# ---------------- wiring between rows ----------------
# in the amplifier met3 runs vertically and met4 horizontally; over the trim array met4 vertically and met3
# horizontally (the comb and the capacitors' bottom plates are met3)
# met3 vertical at x from ya to yb, a via2 onto each met2 track of net it crosses
proc vc {net x ya yb} {
    global TRACKS V3 H3 V4
    set lo [expr {min($ya, $yb)}]; set hi [expr {max($ya, $yb)}]
    R m3 [expr {$x - 0.165}] [expr {$lo - 0.165}] [expr {$x + 0.165}] [expr {$hi + 0.165}]
    foreach t $TRACKS {
        lassign $t n y a b
        if {$n eq $net && $y > $lo - 0.01 && $y < $hi + 0.01 && $x > $a + 0.15 && $x < $b - 0.15} { v2 $x $y }
    }
    lappend V3 [list $net $x $lo $hi]
    if {$::DEBUG} { lbl $net $x $lo metal3 }
}
# met4 horizontal at y from xa to xb, a via3 onto each met3 vertical of net it meets
proc h4 {net y xa xb} {
    global V3
    lassign [lsort -real [list $xa $xb]] xa xb
    R m4 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    foreach v $V3 {
        lassign $v n x lo hi
        if {$n eq $net && $x > $xa - 0.01 && $x < $xb + 0.01 && $y > $lo - 0.01 && $y < $hi + 0.01} { v3 $x $y v }
    }
    if {$::DEBUG} { lbl $net $xa $y metal4 }
}
# met4 vertical at x from ya to yb, a via3 onto each met3 vertical end or horizontal of net it meets
proc v4 {net x ya yb} {
    global V3 H3 V4
    set lo [expr {min($ya, $yb)}]; set hi [expr {max($ya, $yb)}]
    R m4 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
    foreach h $H3 {
        lassign $h n y a b
        if {$n eq $net && $y > $lo - 0.01 && $y < $hi + 0.01 && $x > $a - 0.01 && $x < $b + 0.01} { v3 $x $y h }
    }
    lappend V4 [list $net $x $lo $hi]
    if {$::DEBUG} { lbl $net $x $lo metal4 }
}
# met3 horizontal at y from xa to xb, a via3 onto each met4 vertical of net it meets
proc h3 {net y xa xb} {
    global V4 H3
    lassign [lsort -real [list $xa $xb]] xa xb
    R m3 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    foreach v $V4 {
        lassign $v n x lo hi
        if {$n eq $net && $x > $xa - 0.01 && $x < $xb + 0.01 && $y > $lo - 0.01 && $y < $hi + 0.01} { v3 $x $y h }
    }
    lappend H3 [list $net $y $xa $xb]
}

set yP [lindex $ROWS(PR) 3]; set yL [lindex $ROWS(LDL) 3]; set yM [lindex $ROWS(M6) 3]; set yC [lindex $ROWS(M6C) 3]
set yQ [lindex $ROWS(MQA) 3]; set yM7L [lindex $ROWS(M7L) 3]; set yM7U [lindex $ROWS(M7U) 3]
set ytr [expr {[dict get $DAC yt] - 0.3}]     ;# met3 to met4 at the trim array's upper edge

# an exit of a cluster carried on in met3 to y; xs: that exit's x
proc xv {tag net {i 0}} { global TRK; lindex $TRK($tag,xs,$net) $i 0 }
proc ext {tag net y {i 0}} {
    global TRK
    lassign [lindex $TRK($tag,xs,$net) $i] x y0
    vc $net $x $y0 $y
    return $x
}
# down from an exit (or a met3 line at x) into the trim array's area: met3 to its upper edge, met4 below
proc drop {net x y0 y} {
    global ytr
    vc $net $x $y0 $ytr
    v3 $x $ytr v
    v4 $net $x $ytr $y
}

# ---- first-stage outputs X1, X2: pair, loads' drains and gates, M6 gates, MCP/MCN, MZA/MZB
foreach m {1 -1} {
    set A [expr {$m > 0 ? "X1" : "X2"}]
    vc $A [expr {-29.0 * $m}] [slot $yP $pw [expr {-$m}]] [zone nl 1 $yM 4 t]
    vc $A [expr {27.0 * $m}] [slot $yL 2 [expr {-$m}]] [zone nl 1 $yM 4 b]
}
# the trim sign cascodes' drains onto the loads' drain tracks
vc X1 [lindex $ROWS(MCP) 5 1] [slot $yL 2 -1] [slot $yM 4 -1]
vc X2 [lindex $ROWS(MCN) 5 0] [slot $yL 2 1] [slot $yM 4 -1]
# ---- second-stage nodes YA, YB, YR; the stacks' middles S7A, S7B, SRP
vc YA -22.0 [slot $yM 4 -1] [slot $yC 8 0]; vc YB 22.0 [slot $yM 4 1] [slot $yC 8 0]
vc YR -4.0 [slot $yM 4 3] [slot $yC 8 0]; vc YR 4.0 [slot $yM 4 3] [slot $yC 8 0]
foreach m {1 -1} {
    vc [expr {$m > 0 ? "S7A" : "S7B"}] [expr {-60.0 * $m}] [slot $yM7L 4 -2] [slot $yM7U 4 -2]
    vc SRP [expr {-12.0 * $m}] [slot $yM7L 4 -2] [slot $yM7U 4 -2]
}

# ---- global lines in met4: clocks and control across the amplifier, each side's switches to both
set yh [dict create VCMREF 77.6 P1B 78.3 P2B 79.0 VPR 80.4 PREB 81.8 CMC 82.5 VCN 95.0 P1 96.2 P2 96.9 PRE 97.6 \
    TS 104.6 TSB 105.3 VCASN 106.0 PD 106.7 INP 121.0 INN 121.7]
foreach net {VCMREF P1B P2B PREB VPR CMC P1 P2 PRE} {
    foreach tag {SWA SWB} { ext $tag $net [dict get $yh $net] }
}
foreach net {VPR CMC PRE PREB} { ext SP1 $net [dict get $yh $net] }
# ---- outputs: cascodes to the stacks, down to the Miller and sense capacitors' bottom plates
set ycb [expr {$cy + 7.6}]
foreach m {1 -1} {
    set O [expr {$m > 0 ? "OUTP" : "OUTN"}]; set tag [expr {$m > 0 ? "SWA" : "SWB"}]
    set x [expr {-44.5 * $m}]
    drop $O $x [slot $yQ 4 3] $ycb
    h3 $O $ycb [expr {-46.9 * $m}] [expr {-44.3 * $m}]
    # the switches' side: onto CSP's plate, and a bridge over CRP to CCA's plate
    set x [xv $tag $O]
    drop $O $x [lindex $TRK($tag,xs,$O) 0 1] [expr {$cy + 11.6}]
    R m3 [expr {$x - 0.2}] [expr {$cy + 10.0}] [expr {$x + 0.2}] [expr {$cy + 11.8}]
    h3 $O [expr {$cy + 11.6}] [expr {$x - 0.3}] [expr {$x + 0.3}]
    h3 $O [expr {$cy + 17.6}] [expr {$x - 0.3 * $m}] [expr {-72.0 * $m}]
    # refresh capacitor: bottom plate from RBP, top plate from RTP; sense capacitor's top plate from CMC
    set B [expr {$m > 0 ? "RBP" : "RBN"}]; set T [expr {$m > 0 ? "RTP" : "RTN"}]; set C CMC
    set x [xv $tag $B]; drop $B $x [lindex $TRK($tag,xs,$B) 0 1] [expr {$cy + 15.6}]
    h3 $B [expr {$cy + 15.6}] [expr {$x - 0.3 * $m}] [expr {-98.4 * $m}]
    R m3 [expr {-98.8 * $m}] [expr {$cy + 14.0}] [expr {-98.4 * $m}] [expr {$cy + 15.75}]
    set x [xv $tag $T]; drop $T $x [lindex $TRK($tag,xs,$T) 0 1] [expr {$cy + 19.6}]
    h3 $T [expr {$cy + 19.6}] [expr {$x - 0.3 * $m}] [expr {-91.8 * $m}]
    v4 $T [expr {-92.0 * $m}] [expr {$cy + 19.6}] [expr {$cy + 13.6}]
    set x [xv $tag $C]; drop $C $x [dict get $yh CMC] [expr {$cy + 9.6}]
}
# ---- CMFB replica output VPR: stacks, M6C gates, MQR drains, switches, pull-down
foreach m {1 -1} {
    vc VPR [expr {8.0 * $m}] [dict get $yh VPR] [zone n 2 $yC 8 b]
    vc VPR [expr {43.0 * $m}] [zone n 2 $yC 8 b] [slot $yM 4 -2]
}
ext MSL VPR [dict get $yh VPR]
# VPR's line across between two VDD lines, tied to the lower stack row's VDD tracks
foreach m {1 -1} { vc VDD [expr {20.0 * $m}] [slot $yM7L 4 -1] [expr {[dict get $yh VPR] + 0.7}] }
foreach d {-0.7 0.7} { h4 VDD [expr {[dict get $yh VPR] + $d}] -108.9 108.9 }
# ---- CMFB control CMC: M6C gates, sense capacitors, switches, pull-down
foreach m {1 -1} { vc CMC [expr {36.5 * $m}] [zone n 2 $yC 8 t] [dict get $yh CMC] }
ext MSR CMC [dict get $yh CMC]
# ---- NMOS cascode bias VCN
vc VCN -42.0 [zone nl 0.5 $yM 4 t] [dict get $yh VCN]; vc VCN 42.0 [slot $ty0 4 1] [dict get $yh VCN]
ext MSR VCN [dict get $yh VCN]
# ---- PMOS bias VBP, VBPC: the stacks' rows to the tail and bias stacks, either side; MCB1's gate
foreach m {1 -1} {
    vc VBP [expr {-64.5 * $m}] [zone p 2 $yM7L 4 t] [zone p 2 $ty0 4 t]
    vc VBPC [expr {-63.8 * $m}] [zone p 2 $yM7L 4 b] [zone p 2 $ty0 4 b]
}
lassign [rx MCB12] a -; vc VBP [expr {$a + 0.3 + 1.145}] [zone p 2 $ty0 2 t] [zone p 2 $ty0 4 t]
# ---- inputs: each side's gate lines joined above the pair
foreach m {1 -1} {
    set I [expr {$m > 0 ? "INP" : "INN"}]
    vc $I [expr {-25.0 * $m}] [zone pl 1.5 $yP $pw t] [dict get $yh $I]
    vc $I [expr {23.0 * $m}] [zone pl 1.5 $yP $pw b] [dict get $yh $I]
}
# ---- the input lines above the pair between VDD lines, so each sees the same
foreach yv [list [expr {[dict get $yh INP] - 0.7}] [expr {[dict get $yh INN] + 0.7}]] {
    R m4 -26.0 [expr {$yv - 0.15}] 26.0 [expr {$yv + 0.15}]
    foreach x {-26.0 26.0} { v1 $x $nwA2 h; v2 $x $nwA2; vc VDD $x $nwA2 $yv; v3 $x $yv v }
}
# ---- Miller nulling nodes ZA, ZB down to CCA, CCB top plates
foreach m {1 -1} {
    set Z [expr {$m > 0 ? "ZA" : "ZB"}]
    lassign [span [expr {$m > 0 ? "MZA" : "MZB"}] $Z] a b
    drop $Z [expr {($a + $b) / 2.0}] [slot $yL 2 $m] [expr {$cy + 24.6}]
}
# ---- trim: sink node SK from the array's top row up to MCP, MCN; RSR; VN; the bit gates
foreach m {1 -1} {
    set x [expr {-46.45 * $m}]; set ys [expr {[dac_y [expr {$dnr - 1}]] + 0.26}]
    v1 $x $ys v
    R m2 [expr {$x - 0.13}] $ys [expr {$x + 0.13}] [expr {$ytr + 0.5}]
    v2 $x [expr {$ytr + 0.5}] v
    vc SK $x [expr {$ytr + 0.5}] [slot $yM 4 1]
}
set yr [expr {$ytr - 0.7}]
v2 [dict get $DAC bl] $yr v
set x [lindex $TRK(MSL,xs,RSR) 0 0]
R m3 [dict get $DAC bl] [expr {$yr - 0.15}] $x [expr {$yr + 0.15}]
vc RSR $x $yr [lindex $TRK(MSL,xs,RSR) 0 1]
foreach {tag i} {BL 0 BR 0 MSL 1} {
    lassign [lindex $TRK($tag,xs,VN) $i] x y
    drop VN $x $y [dict get $DAC comb,VN]
}
lassign [lindex $TRK(MSL,xs,VN) 0] x y; vc VN $x $y [slot $ty0 4 -3]
foreach {tag ks} {BL {0 1 2 3} BR {4 5 6}} {
    foreach k $ks { lassign [lindex $TRK($tag,xs,G$k) 0] x y; drop G$k $x $y [dict get $DAC comb,G$k] }
}
# ---- trim sign: GCP/GCN to MCP/MCN gates; TS, TSB; VCASN
foreach m {1 -1} {
    set G [expr {$m > 0 ? "GCP" : "GCN"}]; set tag [expr {$m > 0 ? "SGA" : "SGB"}]
    lassign [lindex $TRK($tag,xs,$G) 0] x y
    vc $G [expr {-49.0 * $m}] $y [zone n 0.5 $yM 4 t]
    h4 $G $y [expr {min($x, -49.0 * $m)}] [expr {max($x, -49.0 * $m)}]
    v3 $x $y v
    foreach net {TS TSB} { ext $tag $net [dict get $yh $net] }
    lassign [lindex $TRK($tag,xs,VCASN) 0] x y; vc VCASN $x $y [dict get $yh VCASN]
}
foreach net {TS TSB} { ext BR $net [dict get $yh $net] }
lassign [span MCB12 VCASN 0] x -; vc VCASN $x [slot $ty0 2 1] [dict get $yh VCASN]
# ---- supplies between the wells' rings: VDD nwell B to nwell A, VSS trim array to the amplifier
foreach m {1 -1} {
    set x [expr {16.0 * $m}]
    vc VDD $x [slot $yM7U 4 3] $nwA1
    v2 $x $nwA1; v1 $x $nwA1 h
    set x [expr {14.0 * $m}]
    set yv [dict get $DAC yt]
    v1 $x $yv h; v2 $x $yv
    vc VSS $x $yv [expr {$yC - 0.72}]
}
foreach m {1 -1} {
    set x [expr {[lindex $ROWS([expr {$m > 0 ? "MZA" : "MZB"}]) 5 0] + 0.395}]
    vc VDD $x [zone n 0.5 $yL 2 t] $nwA1
    v2 $x $nwA1; v1 $x $nwA1 h
}
# ---- the met4 lines, after the met3 they join
dict for {net y} $yh {
    set xs [lmap v $V3 {expr {[lindex $v 0] eq $net && $y > [lindex $v 2] - 0.01 && $y < [lindex $v 3] + 0.01 ? [lindex $v 1] : [continue]}}]
    if {[llength $xs] < 2} { puts "h4 $net: [llength $xs] lines"; continue }
    h4 $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# ---------------- ports, in the schematic's order ----------------
proc port_at {net layer x y idx} {
    box values [um [sn [expr {$x - 0.1}]]] [um [sn [expr {$y - 0.1}]]] [um [sn [expr {$x + 0.1}]]] [um [sn [expr {$y + 0.1}]]]
    label $net c $layer
    port make
    port index $idx
}
set pl [list VDD metal1 0 $nwA2  VSS metal1 0 [dict get $DAC yb]  INP metal4 -1.0 [dict get $yh INP]  INN metal4 -1.0 [dict get $yh INN] \
    OUTP metal3 -44.5 [expr {$ytr + 2.0}]  OUTN metal3 44.5 [expr {$ytr + 2.0}]  VCMREF metal4 -1.0 [dict get $yh VCMREF] \
    VBP metal3 -64.5 [expr {$nwA1 + 1.0}]  VBPC metal3 -63.8 [expr {$nwA1 + 1.0}]]
foreach net {P1 P1B P2 P2B PRE PREB PD} { lappend pl $net metal4 -1.0 [dict get $yh $net] }
foreach k {0 1 2 3 4 5 6} {
    set tag [expr {$k < 4 ? "BL" : "BR"}]
    lassign [lindex $TRK($tag,xs,T$k) 0] x y
    lappend pl T$k metal3 $x $y
}
lappend pl TS metal4 -1.0 [dict get $yh TS]
lassign [lindex $TRK(MSL,xs,IREF) 0] x y; lappend pl IREF metal3 $x $y
set i 0
foreach {net layer x y} $pl { port_at $net $layer $x $y [incr i] }
select top cell
puts "ota1 bbox [box values]"
save ota1
gds write ota1.gds
quit -noprompt
