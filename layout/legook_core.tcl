# SIZES (um), as in build/xschem/legook_core.spice
set drv_nx 8
set ce_nx 4
set cb_nx 8
set cap_in_drv 20.0      ;# driver C1
set cap_de 40.0          ;# driver C5, C6
set cap_vcc_drv 40.0     ;# driver C2
set cap_mid 12.5         ;# core Cmid
set cap_in 8.0           ;# cell C1
set cap_base 12.0        ;# cell C2, C8
set cap_decap 36.0       ;# cell C3, C4
set cap_lo 30.0          ;# cell CLO
set res_bs {12 0.5}      ;# driver R1, w l
set res_vb_drv {2 1.65}  ;# driver R2
set res_de {20 0.5}      ;# driver R3
set res_mid {1 1.11}     ;# core Rmid
set res_vb_pa {2 1.65}   ;# cell R1
set res_lo {1 36}        ;# cell RLO
# name {kind finger_w l fingers source_is_bulk}
set mos {
    m1  {p 5 0.4 24 1}
    m2  {n 5 0.45 8 0}
    m3  {n 5 0.45 12 0}
    m4  {p 4 0.4 24 1}
    m5  {n 4 0.45 16 1}
    m6  {n 5 0.45 8 0}
    m7  {n 5 0.45 12 0}
    m8  {p 4 0.4 18 1}
    m9  {n 4 0.45 12 1}
    m10 {p 5 0.4 12 1}
}

# FLOORPLAN
set col_w 48.0           ;# one cell column
set col_gap 5.0          ;# leaves room for the output trunk in the centre gap
set pitch [expr {$col_w + $col_gap}]
set rf_w 4.0             ;# TopMetal2 feed width
set edge [expr {2 * $col_w + 1.5 * $col_gap + 10.0}]

set out [lindex $argv end]
set kit [file join [file dirname $out] kit_cells.gds]
set markers [file join [file dirname $out] line_markers.gds]
set split "[file rootname $out]_split.gds"

# KIT CELLS
set specs [list q_drv=npn13G2:Nx=$drv_nx q_ce=npn13G2:Nx=$ce_nx q_cb=npn13G2:Nx=$cb_nx q_lo=npn13G2:Nx=1]
foreach {name size} [list r_bs $res_bs r_vb_drv $res_vb_drv r_de $res_de r_mid $res_mid r_vb_pa $res_vb_pa r_lo $res_lo] {
    lappend specs "$name=rppd:w=[lindex $size 0]u:l=[lindex $size 1]u"
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python [file join [file dirname [info script]] kit_cells.py] $kit {*}$specs
drc off
gds readonly true
gds read $kit

# HELPERS
proc snap {value} { return [expr {round($value * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# contacts from metal $low up to metal $high on one box. Magic packs the cuts
# close to the box edge, so the metals are grown past it to meet the endcap
# rules, and TopMetal1 by 0.5 to cover TopVia1 by 0.42.
proc stack {low high x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] x1 y1 x2 y2
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {$level == 6 && $low < 6 ? 0.5 : 0.1}]
        rect metal$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
}

proc label_net {name layer x y} {
    box [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $name c $layer
}

proc place {cell x y {orient 0}} {
    box [snap $x] [snap $y] [snap $x] [snap $y]
    return [getcell $cell $orient child 0 0 parent [snap $x] [snap $y]]
}

# one generated cell for each set of parameters
proc generated {device args} {
    global made
    if {![info exists made($device,$args)]} {
        set made($device,$args) [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    return $made($device,$args)
}

proc cap {size x y} {
    place [generated cap_cmim w $size l $size wmax 0 lmax 0] $x $y
}

# top plate of a MIM centred at x y, reached from TopMetal2. A large plate gets
# two strips with a gap, since TopMetal2 wider than 30 um needs slits.
proc top_plate {size x y} {
    set inner [expr {$size / 2.0 - 1.5}]
    if {$size > 28} {
        rect via6 [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x - 1.5}] [expr {$y + $inner}]
        rect via6 [expr {$x + 1.5}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
    } else {
        rect via6 [expr {$x - $inner}] [expr {$y - $inner}] [expr {$x + $inner}] [expr {$y + $inner}]
    }
}

# A MOS with fingers strapped on Metal2: even strips down to one bar, odd strips
# up to another, gates out on a Metal1 stub to a Metal2 line above both. Gate
# contacts go on both ends, since with one end only the generator's pSD falls
# short of the hv gate rules.
proc mos {name x y} {
    global mos geo
    lassign [dict get $mos $name] kind w l nf tie
    set cell [generated sg13_hv_${kind}mos w $w l $l nf $nf \
        guard 1 topc 1 botc 1 conn_gates 1 viagate 0 gtc 0 full_metal 0]
    place $cell $x $y
    set step [expr {$l + 0.38}]
    set dtop [expr {$y + $w / 2.0}]
    set dbot [expr {$y - $w / 2.0}]
    set rt [expr {$dtop + 0.74}]
    set rb [expr {$dbot - 0.74}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * $step}]
        if {$k % 2} {
            rect metal2 [expr {$xs - 0.1}] [expr {$dtop - 0.5}] [expr {$xs + 0.1}] [expr {$rt + 0.85}]
        } else {
            rect metal2 [expr {$xs - 0.1}] [expr {$rb - 0.85}] [expr {$xs + 0.1}] [expr {$dbot + 0.5}]
            # the guard ring is the bulk, which is this source
            if {$tie} { rect via1 [expr {$xs - 0.15}] [expr {$rb - 0.05}] [expr {$xs + 0.15}] [expr {$rb + 0.25}] }
        }
    }
    set half [expr {$nf / 2.0 * $step}]
    set geo($name,even) [list [expr {$x - $half - 0.25}] [expr {$rb - 0.85}] [expr {$x + $half + 0.25}] [expr {$rb - 0.35}]]
    set geo($name,odd) [list [expr {$x - $half + $step - 0.25}] [expr {$rt + 0.35}] [expr {$x + $half - $step + 0.25}] [expr {$rt + 0.85}]]
    set geo($name,gate) [list [expr {$x - 0.3}] [expr {$rt + 1.35}] [expr {$x + 0.3}] [expr {$rt + 1.85}]]
    rect metal1 [expr {$x - 0.3}] [expr {$dtop + 0.14}] [expr {$x + 0.3}] [expr {$rt + 1.85}]
    rect via1 {*}$geo($name,gate)
    foreach part {even odd} { rect metal2 {*}$geo($name,$part) }
    return [expr {$rt + 1.85}]
}

# run a device's bar or gate line on Metal2 to a track and drop a via there
proc tap {name part track} {
    global geo tracks reach
    lassign $geo($name,$part) x1 y1 x2 y2
    set xt $tracks($track)
    rect metal2 [expr {min($x1, $xt - 0.25)}] $y1 [expr {max($x2, $xt + 0.25)}] $y2
    rect via2 [expr {$xt - 0.25}] $y1 [expr {$xt + 0.25}] $y2
    lappend reach($track) $y1 $y2
}

proc track {name args} {
    global tracks reach
    set ys [concat $reach($name) $args]
    set xt $tracks($name)
    rect metal3 [expr {$xt - 0.25}] [tcl::mathfunc::min {*}$ys] [expr {$xt + 0.25}] [tcl::mathfunc::max {*}$ys]
}

# STRAPS AND FEEDS (y, shared by the columns and the top cell)
set strap(vb_pa)  {0.0 0.6}
set strap(vcc_pa) {38.5 40.5}
set strap(sw_n)   {60.0 62.0}
set strap(vcc)    {63.0 65.0}
set strap(vcb)    {66.0 68.0}
set strap(gnd)    {69.0 71.0}
set out_start 38.6       ;# each cell's output line leaves its col stack here
set in_start 0.4         ;# and its input line its input MIM's contact
set mim_base 58.0

# CELL COLUMN
load legook_core_column -silent
set xc [expr {$col_w / 2.0}]
set q2_x 6.2
set q3_x 28.85
set row_y 32.0
set col_x [expr {$q2_x + ($cb_nx - 1) * 0.925}]
array set tracks {
    vcc 0.8 sw_n 2.0 sw 3.2 vcb 5.6 gnd 6.8 bcb 8.0 vcc_pa 9.2
    bdump 47.2 sw_r 46.0 swb_r 44.8 vcb_r 43.6 gnd_r 42.4
}
foreach name [array names tracks] { set reach($name) {} }

# input MIM, bias resistor and CE device
cap $cap_in $xc 7.0
top_plate $cap_in $xc 7.0
rect metal7 [expr {$xc - 3.0}] $in_start [expr {$xc + 3.0}] [expr {7.0 + $cap_in / 2.0 - 0.5}]
place r_vb_pa 31.5 3.0
rect metal1 31.52 0.0 33.48 2.87
stack 1 2 31.6 [lindex $strap(vb_pa) 0] 33.4 [lindex $strap(vb_pa) 1]
rect metal1 31.6 4.78 32.2 15.6
rect metal1 22.7 15.0 32.2 15.6
set ce_x [expr {$xc - ($ce_nx - 1) * 0.925}]
place q_ce $ce_x 19.5
rect metal1 22.7 14.0 25.3 18.48
stack 1 5 22.7 14.0 25.3 16.6
rect metal5 22.7 [expr {7.0 + $cap_in / 2.0}] 25.3 16.6

# CE emitter to the base MIMs' bottom plates (gnd), both sides
rect metal2 13.0 18.715 35.0 20.27
stack 2 5 13.0 18.2 15.6 20.8
stack 2 5 32.4 18.2 35.0 20.8

# base MIMs of the CB pair
cap $cap_base 9.0 19.5
cap $cap_base 39.0 19.5
top_plate $cap_base 9.0 19.5
top_plate $cap_base 39.0 19.5

# CB device (Q2, to col) and dump device (Q3, to vcc_pa)
place q_cb $q2_x $row_y
place q_cb $q3_x $row_y

# mid: CE collector to both CB emitters
rect metal1 22.5 20.52 25.5 27.0
stack 1 2 22.6 25.0 25.4 26.9
rect metal2 22.6 25.0 25.4 32.77
rect metal2 20.0 31.215 28.0 32.77

# bcb and bdump: bases to their MIMs and down from the switches
rect metal1 8.5 27.0 11.1 30.98
stack 1 7 8.5 27.6 11.1 30.2
rect metal7 4.0 14.5 14.0 30.2
rect metal1 36.9 27.0 39.5 30.98
stack 1 7 36.9 27.6 39.5 30.2
rect metal7 34.0 14.5 44.0 30.2
rect metal3 7.75 27.5 8.6 30.3
rect metal3 39.0 28.4 47.45 29.0
lappend reach(bcb) 28.0
lappend reach(bdump) 28.4

# col: CB collector up to TopMetal2
# The strap sits 1.3 um above the device's collector bar, joined by four teeth,
# and the stack stands clear of the emitter strap, because col metal beside mid
# couples the carrier into the output while the cell is off.
foreach k {0.5 2.5 4.5 6.5} {
    set xt [expr {$q2_x + $k * 1.85}]
    rect metal1 [expr {$xt - 0.4}] 33.02 [expr {$xt + 0.4}] 35.0
}
rect metal1 5.3 34.8 20.0 36.4
stack 1 7 10.4 35.4 14.95 37.5
rect metal7 [expr {$col_x - $rf_w / 2}] 35.4 [expr {$col_x + $rf_w / 2}] $out_start

# dump collector to the vcc_pa strap
rect metal1 27.925 33.02 42.725 40.5
lassign $strap(vcc_pa) s1 s2
stack 1 4 28.5 $s1 42.2 $s2

# gnd down to the base MIMs' plates
stack 3 5 6.55 19.0 7.05 21.0
lappend reach(gnd) 19.0

# OFF LEVEL: RLO across the column under the straps, QLO beside its vlo end
set rlo_y 58.5
set lo_x1 [expr {$tracks(vcc) + 0.6}]       ;# pad centres
set lo_x2 [expr {$lo_x1 + [lindex $res_lo 1] + 0.56}]
place r_lo [expr {$lo_x1 + 0.28}] [expr {$rlo_y + 0.5}] 90
rect metal1 [expr {$tracks(vcc) - 0.45}] [expr {$rlo_y - 0.48}] [expr {$lo_x1 + 0.15}] [expr {$rlo_y + 0.48}]
stack 1 3 [expr {$tracks(vcc) - 0.25}] [expr {$rlo_y - 0.35}] [expr {$tracks(vcc) + 0.25}] [expr {$rlo_y + 0.35}]
lappend reach(vcc) $rlo_y

set qlo_x 30.0
set qlo_y 65.0
place q_lo $qlo_x $qlo_y
# collector and base joined round the right side of the device
set u_x [expr {$qlo_x + 3.6}]
rect metal1 [expr {$qlo_x - 0.975}] [expr {$qlo_y - 5.4}] [expr {$qlo_x + 0.975}] [expr {$qlo_y - 1.02}]
rect metal1 [expr {$qlo_x - 0.925}] [expr {$qlo_y + 1.01}] [expr {$qlo_x + 0.925}] [expr {$qlo_y + 5.0}]
rect metal1 [expr {$qlo_x - 0.975}] [expr {$qlo_y - 5.4}] [expr {$u_x + 0.6}] [expr {$qlo_y - 4.8}]
rect metal1 [expr {$qlo_x - 0.925}] [expr {$qlo_y + 4.4}] [expr {$u_x + 0.6}] [expr {$qlo_y + 5.0}]
rect metal1 $u_x [expr {$rlo_y - 0.5}] [expr {$u_x + 0.6}] [expr {$qlo_y + 5.0}]
rect metal1 $u_x [expr {$rlo_y - 0.5}] [expr {$lo_x2 + 0.5}] [expr {$rlo_y + 0.5}]
# emitter up to the gnd strap
lassign $strap(gnd) g1 g2
stack 2 3 [expr {$qlo_x - 0.6}] [expr {$qlo_y - 0.6}] [expr {$qlo_x + 0.6}] [expr {$qlo_y + 0.5}]
rect metal3 [expr {$qlo_x - 0.4}] [expr {$qlo_y - 0.7}] [expr {$qlo_x + 0.4}] [expr {$g2 - 0.1}]
rect via3 [expr {$qlo_x - 0.4}] [expr {$g1 + 0.2}] [expr {$qlo_x + 0.4}] [expr {$g2 - 0.2}]

# SWITCHES
set left 10.4
set right 41.4
set gap 1.6
set y 73.0
proc row {left_name {right_name ""}} {
    global mos y gap left right col_w
    set w [lindex [dict get $mos $left_name] 1]
    set yc [expr {$y + 0.85 + $w / 2.0 + 0.74}]
    if {$right_name eq ""} {
        set top [mos $left_name [expr {$col_w / 2.0 + 1.9}] $yc]
    } else {
        foreach {name side} [list $left_name 1 $right_name -1] {
            lassign [dict get $mos $name] kind fw l nf
            set half [expr {$nf / 2.0 * ($l + 0.38) + 0.66}]
            set x [expr {$side > 0 ? $left + $half : $right - $half}]
            set top [mos $name $x $yc]
        }
    }
    set y [expr {$top + $gap}]
}

row m2 m6
tap m2 odd bcb; tap m2 gate sw_n
tap m6 odd bdump; tap m6 gate sw_r
row m3 m7
tap m3 even vcb; tap m3 odd bcb; tap m3 gate sw
tap m7 even vcb_r; tap m7 odd bdump; tap m7 gate swb_r
row m1
tap m1 even vcb; tap m1 odd bcb; tap m1 gate sw_n
row m10
tap m10 even vcb_r; tap m10 odd bdump; tap m10 gate sw_r
row m5 m9
tap m5 even gnd; tap m5 odd sw; tap m5 gate sw_n
tap m9 even gnd_r; tap m9 odd swb_r; tap m9 gate sw_r
row m4
tap m4 even vcc; tap m4 odd sw; tap m4 odd sw_r; tap m4 gate sw_n
row m8
tap m8 even vcc; tap m8 odd swb_r; tap m8 gate sw
set sw_top $y

# vlo: the pull-down sources joined under their row, down to QLO, up to CLO
lassign $geo(m2,even) x1 y1
lassign $geo(m6,even) - - x2 y2
rect metal2 $x1 $y1 $x2 $y2
rect metal1 [expr {$qlo_x - 0.5}] [expr {$qlo_y + 4.4}] [expr {$qlo_x + 0.5}] [expr {$y2 + 0.1}]
rect via1 [expr {$qlo_x - 0.3}] $y1 [expr {$qlo_x + 0.3}] $y2
set vlo_x 39.3

# MIMS over the switches: C3 (vcb), C4 (vcc_pa), CLO (vlo)
set c3_y [expr {$mim_base + $cap_decap / 2.0}]
set c4_y [expr {$c3_y + $cap_decap + 2.4}]
set clo_x [expr {$xc - 4.0}]
set clo_y [expr {$c4_y + $cap_decap / 2.0 + 2.4 + $cap_lo / 2.0}]
cap $cap_decap $xc $c3_y
cap $cap_decap $xc $c4_y
cap $cap_lo $clo_x $clo_y
set strip [expr {$cap_decap / 2.0 - 1.5}]
foreach {net c_y} [list vcb $c3_y vcc_pa $c4_y] {
    rect metal4 1.9 [expr {$c_y - 0.3}] [expr {$tracks($net) + 0.25}] [expr {$c_y + 0.3}]
    rect via3 [expr {$tracks($net) - 0.25}] [expr {$c_y - 0.3}] [expr {$tracks($net) + 0.25}] [expr {$c_y + 0.3}]
    lappend reach($net) $c_y
    stack 4 7 1.6 [expr {$c_y - 1.3}] 3.6 [expr {$c_y + 1.3}]
    top_plate $cap_decap $xc $c_y
    rect metal7 1.6 [expr {$c_y - 1.3}] [expr {$xc + 1.5}] [expr {$c_y + 1.3}]
}
# bottom plates to the gnd track, clear of the jogs
foreach c_y [list $c3_y $c4_y $clo_y] {
    stack 3 5 6.55 [expr {$c_y + 7.0}] 7.05 [expr {$c_y + 9.0}]
    lappend reach(gnd) [expr {$c_y + 9.0}]
}
# CLO's top plate is reached on TopMetal1 from a stack on the vlo riser
rect metal3 [expr {$vlo_x - 0.25}] $y1 [expr {$vlo_x + 0.25}] $clo_y
rect via2 [expr {$vlo_x - 0.25}] $y1 [expr {$vlo_x + 0.25}] $y2
stack 3 6 [expr {$vlo_x - 1.0}] [expr {$clo_y - 1.3}] [expr {$vlo_x + 1.0}] [expr {$clo_y + 1.3}]
rect metal6 [expr {$clo_x + $cap_lo / 2.0 - 2.0}] [expr {$clo_y - 1.3}] [expr {$vlo_x + 1.0}] [expr {$clo_y + 1.3}]
set mim_top [expr {$clo_y + $cap_lo / 2.0}]

# TRACKS and their vias to the straps
foreach {name net} {vcc vcc sw_n sw_n vcb vcb vcb_r vcb gnd gnd gnd_r gnd vcc_pa vcc_pa} {
    lassign $strap($net) s1 s2
    rect via3 [expr {$tracks($name) - 0.25}] [expr {$s1 + 0.2}] [expr {$tracks($name) + 0.25}] [expr {$s2 - 0.2}]
    lappend reach($name) $s1
}
foreach name [array names tracks] { track $name }

# CORE
load legook_core -silent
# cells 1 and 2 are mirror images of 4 and 3 about the centre
proc column_x {index x} {
    global col_gap pitch
    if {$index <= 2} { return [expr {-$col_gap / 2.0 - (2 - $index) * $pitch - $x}] }
    return [expr {$col_gap / 2.0 + ($index - 3) * $pitch + $x}]
}
foreach index {1 2 3 4} {
    place legook_core_column [column_x $index 0] 0 [expr {$index <= 2 ? "h" : 0}]
    lappend col_x_top [column_x $index $col_x]
    lappend in_x_top [column_x $index $xc]
}

# straps across the four columns
foreach net {vcc_pa sw_n vcc vcb gnd} {
    lassign $strap($net) s1 s2
    rect metal4 [expr {-$edge}] $s1 $edge $s2
}
lassign $strap(vb_pa) s1 s2
rect metal2 [expr {-$edge}] $s1 $edge $s2

# LINES: each RF segment is the kit's two-terminal inductor device, so that LVS
# keeps the node at each end of it. Its TopMetal2 runs from pin to pin inside
# the IND marker, and the T-junctions and leads between segments lie outside.
proc segment {name width points} {
    global segments
    set half [expr {$width / 2.0}]
    set last [expr {[llength $points] / 2 - 1}]
    set boxes {}
    for {set k 0} {$k < $last} {incr k} {
        lassign [lrange $points [expr {2 * $k}] [expr {2 * $k + 3}]] x1 y1 x2 y2
        set grow1 [expr {$k > 0 ? $half : 0.0}]
        set grow2 [expr {$k < $last - 1 ? $half : 0.0}]
        if {$y1 == $y2} {
            set sign [expr {$x2 > $x1 ? 1 : -1}]
            lappend boxes [list [expr {$x1 - $sign * $grow1}] [expr {$y1 - $half}] [expr {$x2 + $sign * $grow2}] [expr {$y1 + $half}]]
        } else {
            set sign [expr {$y2 > $y1 ? 1 : -1}]
            lappend boxes [list [expr {$x1 - $half}] [expr {$y1 - $sign * $grow1}] [expr {$x1 + $half}] [expr {$y2 + $sign * $grow2}]]
        }
    }
    foreach one $boxes { rect metal7 {*}$one }
    lappend segments [list $name $width $points $boxes]
}

# OUTPUT TREE, 4 um over the Metal5 return: each cell to its pair's T, each pair
# to the root T, and the trunk to the col pin
set out_w 4.0
set out_y2 46.0
set out_y1 54.0
set out_mid [expr {([lindex $col_x_top 2] + [lindex $col_x_top 3]) / 2.0}]
set top_y [expr {$mim_top + 2.0}]
foreach index {1 2 3 4} x $col_x_top {
    set mid [expr {$x < 0 ? -$out_mid : $out_mid}]
    set sign [expr {$mid > 0 ? 1 : -1}]
    set end [expr {abs($x) < abs($mid) ? $mid - 3.0 * $sign : $mid + 3.0 * $sign}]
    segment lc$index $out_w [list $x $out_start $x $out_y2 $end $out_y2]
    label_net col$index metal7 $x [expr {$out_start - 0.5}]
}
foreach side {-1 1} pair {col12 col34} {
    set mid [expr {$side * $out_mid}]
    rect metal7 [expr {$mid - 3.0}] [expr {$out_y2 - 2.0}] [expr {$mid + 3.0}] [expr {$out_y2 + 2.0}]
    rect metal7 [expr {$mid - 2.0}] [expr {$out_y2 + 2.0}] [expr {$mid + 2.0}] [expr {$out_y2 + 3.0}]
    label_net $pair metal7 $mid $out_y2
    segment l$pair $out_w [list $mid [expr {$out_y2 + 3.0}] $mid $out_y1 [expr {$side * 3.0}] $out_y1]
}
rect metal7 -3.0 [expr {$out_y1 - 2.0}] 3.0 [expr {$out_y1 + 2.0}]
rect metal7 -2.0 [expr {$out_y1 + 2.0}] 2.0 [expr {$out_y1 + 3.0}]
label_net colr metal7 0 $out_y1
segment ltrunk $out_w [list 0 [expr {$out_y1 + 3.0}] 0 [expr {$top_y - 3.0}]]
rect metal7 -2.0 [expr {$top_y - 3.0}] 2.0 $top_y

# INPUT TREE, 6 um: the driver's riser to the root T, each pair's bar, and each
# cell's riser to its input MIM
set in_w 6.0
set in_y2 -6.0
set in_y1 -14.0
set in_mid [expr {([lindex $in_x_top 2] + [lindex $in_x_top 3]) / 2.0}]
foreach index {1 2 3 4} x $in_x_top {
    set mid [expr {$x < 0 ? -$in_mid : $in_mid}]
    set sign [expr {$mid > 0 ? 1 : -1}]
    set end [expr {abs($x) < abs($mid) ? $mid - 4.0 * $sign : $mid + 4.0 * $sign}]
    segment ld$index $in_w [list $x $in_start $x $in_y2 $end $in_y2]
    label_net cin$index metal7 $x [expr {$in_start + 0.5}]
}
foreach side {-1 1} pair {dt12 dt34} {
    set mid [expr {$side * $in_mid}]
    rect metal7 [expr {$mid - 4.0}] [expr {$in_y2 - 3.0}] [expr {$mid + 4.0}] [expr {$in_y2 + 3.0}]
    rect metal7 [expr {$mid - 3.0}] [expr {$in_y2 - 4.0}] [expr {$mid + 3.0}] [expr {$in_y2 - 3.0}]
    label_net $pair metal7 $mid $in_y2
    segment l$pair $in_w [list $mid [expr {$in_y2 - 4.0}] $mid $in_y1 [expr {$side * 4.0}] $in_y1]
}
rect metal7 -4.0 [expr {$in_y1 - 3.0}] 4.0 [expr {$in_y1 + 3.0}]
rect metal7 -3.0 [expr {$in_y1 - 4.0}] 3.0 [expr {$in_y1 - 3.0}]
label_net dt metal7 0 $in_y1

# DRIVER
set yq -48.0
set q_x [expr {-($drv_nx - 1) * 0.925}]
place q_drv $q_x $yq
set de_x 33.5

# dout: collector up to the shunt MIM's plate, then the riser to the input tree
rect metal1 -7.4 [expr {$yq + 1.02}] 7.4 [expr {$yq + 4.6}]
stack 1 7 -3.0 [expr {$yq + 2.0}] 3.0 [expr {$yq + 4.6}]
rect metal7 -3.0 [expr {$yq + 2.0}] 3.0 [expr {$yq + 21.0}]
cap $cap_mid 0 [expr {$yq + 13.0}]
top_plate $cap_mid 0 [expr {$yq + 13.0}]
rect metal7 -5.5 [expr {$yq + 7.0}] 5.5 [expr {$yq + 19.0}]
segment ldrv $in_w [list 0 [expr {$yq + 21.0}] 0 [expr {$in_y1 - 4.0}]]

# de: emitter to R3 and the two emitter MIMs
rect metal2 -10.1 [expr {$yq - 0.785}] 10.1 [expr {$yq + 0.77}]
foreach side {-1 1} {
    set x1 [expr {$side * 7.5}]
    set x2 [expr {$side * 10.1}]
    stack 2 7 $x1 [expr {$yq - 1.3}] $x2 [expr {$yq + 1.3}]
    cap $cap_de [expr {$side * $de_x}] $yq
    top_plate $cap_de [expr {$side * $de_x}] $yq
    rect metal7 $x1 [expr {$yq - 1.3}] [expr {$side * ($de_x + $cap_de / 2.0 - 1.5)}] [expr {$yq + 1.3}]
}

# bd: base to R1 and R2
set r1_y [expr {$yq - 4.93}]
place r_bs -6.0 $r1_y
rect metal1 -6.0 [expr {$r1_y + 0.63}] 6.0 [expr {$yq - 1.02}]
set r2_y [expr {$yq - 8.0}]
place r_vb_drv 7.5 $r2_y
rect metal1 6.0 [expr {$r1_y + 0.63}] 9.48 [expr {$r1_y + 1.33}]
rect metal1 7.52 [expr {$r2_y + 1.78}] 9.48 [expr {$r1_y + 1.33}]
rect metal1 7.52 [expr {$r2_y - 2.0}] 9.48 [expr {$r2_y - 0.13}]

# bs: R1 to the input MIM's bottom plate
set c1_y [expr {$yq - 20.0}]
cap $cap_in_drv 0 $c1_y
rect metal1 -1.3 [expr {$r1_y - 4.0}] 1.3 [expr {$r1_y - 0.13}]
set bs_top [expr {$c1_y + $cap_in_drv / 2.0 + 0.6}]
stack 1 5 -1.3 [expr {$bs_top - 0.6}] 1.3 [expr {$bs_top + 2.0}]
top_plate $cap_in_drv 0 $c1_y

# R3 under the left emitter MIM
set r3_y [expr {$yq - 26.0}]
set r3_x [expr {-$de_x - 10.0}]
set r3_tap [expr {-$de_x + 7.5}]
place r_de $r3_x $r3_y
stack 1 7 [expr {$r3_tap - 1.3}] [expr {$r3_y + 0.63}] [expr {$r3_tap + 1.3}] [expr {$r3_y + 3.23}]
rect metal7 [expr {$r3_tap - 1.3}] [expr {$r3_y + 0.63}] [expr {$r3_tap + 1.3}] [expr {$yq - 16.0}]
stack 1 5 $r3_x [expr {$r3_y - 2.5}] [expr {$r3_x + 2.6}] [expr {$r3_y - 0.13}]
rect metal5 $r3_x [expr {$r3_y - 2.5}] [expr {$r3_x + 2.6}] [expr {$yq - 20.0}]

# Rmid and vcc_drv
set rm_y [expr {$yq + 2.5}]
place r_mid 10.5 $rm_y
rect metal1 7.4 [expr {$rm_y - 0.43}] 10.6 [expr {$rm_y - 0.13}]
set rm_top [expr {$rm_y + [lindex $res_mid 1] + 0.13}]
rect metal1 10.52 $rm_top 11.48 [expr {$yq + 6.0}]
stack 1 4 10.3 [expr {$yq + 5.5}] 12.3 [expr {$yq + 7.5}]
set c2_y [expr {$yq - 44.0}]
set vx [expr {$de_x + 24.0}]
rect metal4 10.3 [expr {$yq + 5.5}] [expr {$vx + 1.3}] [expr {$yq + 7.5}]
rect metal4 [expr {$vx - 1.0}] [expr {$c2_y - 1.3}] [expr {$vx + 1.0}] [expr {$yq + 7.5}]
stack 4 7 [expr {$vx - 1.3}] [expr {$c2_y - 1.3}] [expr {$vx + 1.3}] [expr {$c2_y + 1.3}]
cap $cap_vcc_drv $de_x $c2_y
top_plate $cap_vcc_drv $de_x $c2_y
rect metal7 [expr {$de_x - $cap_vcc_drv / 2.0 + 1.5}] [expr {$c2_y - 1.3}] [expr {$vx + 1.3}] [expr {$c2_y + 1.3}]

# gnd: bottom plates joined on Metal5, then up both edges to the gnd strap
rect metal5 -12.9 [expr {$yq + 8.0}] 12.9 [expr {$yq + 18.0}]
set plate [expr {$cap_de / 2.0 + 0.6}]
rect metal5 [expr {$de_x - $plate}] [expr {$c2_y + $plate - 0.5}] [expr {$de_x + $plate}] [expr {$yq - $plate + 0.5}]
foreach side {-1 1} {
    rect metal5 [expr {$side * ($de_x + $plate - 0.5)}] [expr {$yq - 4.0}] [expr {$side * $edge}] [expr {$yq + 4.0}]
    rect metal5 [expr {$side * ($edge - 3.0)}] [expr {$yq - 4.0}] [expr {$side * $edge}] [lindex $strap(gnd) 1]
    rect via4 [expr {$side * ($edge - 3.0)}] [expr {[lindex $strap(gnd) 0] + 0.2}] [expr {$side * $edge}] [expr {[lindex $strap(gnd) 1] - 0.2}]
}

# RETURN: Metal5 ground 5.65 um under every line. The output band meets the trunk's
# plane, which narrows beside the decoupling MIMs' vcb and vcc_pa stacks and is
# tied to the gnd strap; the input band meets the shunt MIM's plate. The plane
# stops 0.6 um below C3's bottom plates (each plate runs 0.6 um past its MIM),
# the space the kit's rule M5.f asks beside a line over 10 um wide.
set plane_top [expr {$c3_y - $cap_decap / 2.0 - 0.6 - 0.6}]
rect metal5 -72.0 38.1 72.0 $plane_top
rect metal5 -3.5 $plane_top 3.5 $top_y
foreach {low high} [list $plane_top [expr {$c3_y - 1.9}] [expr {$c3_y + 1.9}] [expr {$c4_y - 1.9}] [expr {$c4_y + 1.9}] $top_y] {
    rect metal5 -7.3 $low 7.3 $high
}
lassign $strap(gnd) s1 s2
rect via4 -3.0 [expr {$s1 + 0.2}] 3.0 [expr {$s2 - 0.2}]
rect metal5 -84.0 -21.0 84.0 0.4
rect metal5 -7.0 [expr {$yq + 18.0}] 7.0 -21.0

# MARKERS of the line devices, on the layers of the kit's inductor
set specs {}
foreach one $segments {
    lassign $one name width points
    lappend specs "ind_$name=segment:w=$width:points=[join $points ,]"
}
exec $python [file join [file dirname [info script]] kit_cells.py] $markers {*}$specs
gds read $markers
load legook_core -silent
foreach one $segments {
    place ind_[lindex $one 0] 0 0
}

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make
}
pin din metal7 -3.0 [expr {$c1_y - 1.0}] 3.0 [expr {$c1_y + 1.0}]
pin dout metal7 -3.0 [expr {$yq + 17.0}] 3.0 [expr {$yq + 19.0}]
pin col metal7 -2.0 [expr {$top_y - 2.0}] 2.0 $top_y
pin vb_drv metal1 7.52 [expr {$r2_y - 2.0}] 9.48 [expr {$r2_y - 1.4}]
pin vcc_drv metal7 [expr {$de_x - 2.0}] [expr {$c2_y - 2.0}] [expr {$de_x + 2.0}] [expr {$c2_y + 2.0}]
foreach net {vb_pa vcb sw_n vcc_pa vcc gnd} {
    set layer [expr {$net eq "vb_pa" ? "metal2" : "metal4"}]
    pin $net $layer [expr {-$edge}] [lindex $strap($net) 0] [expr {-$edge + 2.0}] [lindex $strap($net) 1]
}

# inner nets of each cell, named as in the schematic for the benches' probes
set inner [list mid metal2 24.0 29.0 bce metal1 28.0 15.3 bcb metal7 6.0 28.0 bdump metal7 42.0 28.0 \
    sw metal3 $tracks(sw) 100.0 swb metal3 $tracks(swb_r) 110.0 vlo metal3 $vlo_x 110.0]
foreach index {1 2 3 4} {
    foreach {net layer x y} $inner {
        label_net xcell${index}_$net $layer [column_x $index $x] $y
    }
}

select top cell
puts "area [box width] x [box height]"
gds write $out

# SPLIT VIEW, read by the capacitance extraction alone: TopMetal2's resistor marker
# over each line makes Magic end the nets at its pins, and a label names the line's
# body, whose capacitance the netlist then splits between its ends
foreach one $segments {
    foreach body [lindex $one 3] {
        box [snap [lindex $body 0]] [snap [lindex $body 1]] [snap [lindex $body 2]] [snap [lindex $body 3]]
        paint rm7
    }
    lassign [lindex $one 3 0] x1 y1 x2 y2
    label_net [lindex $one 0]_body rm7 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}
gds write $split
quit -noprompt
