# run by make layout; writes build/layout/abc_filter_core.gds

drc off
snap internal
set top abc_filter_core

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {type x y half} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# tracks: horizontal metal2 with one via1 at every vertical metal1 that ends on them
proc track {key y} {
    global tracks
    dict set tracks $key [list $y {} {}]
}

proc track_y {key} {
    global tracks
    return [lindex [dict get $tracks $key] 0]
}

proc reach {key x} {
    global tracks
    lassign [dict get $tracks $key] y low high
    if {$low eq "" || $x < $low} {set low $x}
    if {$high eq "" || $x > $high} {set high $x}
    dict set tracks $key [list $y $low $high]
}

proc hit {key x} {
    reach $key $x
    via via1 $x [track_y $key] 0.15
}

proc draw_tracks {} {
    global tracks
    dict for {key value} $tracks {
        lassign $value y low high
        if {$low eq ""} {error "track $key has no connection"}
        rect m2 [expr {$low - 0.4}] [expr {$y - 0.2}] [expr {$high + 0.4}] [expr {$y + 0.2}]
    }
}

proc vline {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect m1 [expr {$x - 0.15}] [expr {$y1 - 0.2}] [expr {$x + 0.15}] [expr {$y2 + 0.2}]
}

# a vertical metal1 that joins tracks of one net
proc riser {x keys} {
    set ys {}
    foreach key $keys {lappend ys [track_y $key]}
    vline $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach key $keys {hit $key $x}
}

# devices from the kit's generators, one cell per size
proc device {name type w l nf gates_up} {
    global top geometry
    load $name -silent
    box values 0 0 0 0
    set params [list w $w l $l nf $nf guard 0 topc $gates_up botc [expr {1 - $gates_up}]]
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    if {$nf == 1} {
        set contacts [list [expr {-$l / 2.0 - 0.145}] d [expr {$l / 2.0 + 0.145}] s]
        set gates {0}
    } else {
        set contacts [list [expr {-$l - 0.29}] d 0 s [expr {$l + 0.29}] d]
        set gates [list [expr {-$l / 2.0 - 0.145}] [expr {$l / 2.0 + 0.145}]]
    }
    set pad [expr {$w / 2.0 + ([string match *pfet* $type] ? 0.14 : 0.12)}]
    if {!$gates_up} {set pad [expr {-$pad}]}
    set geometry($name) [list $contacts $gates $pad $l]
    load $top
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# one device: drains and sources to the tracks of channel sd, the gate to channel g
proc unit {cell x y sd g nets} {
    global geometry
    place $cell $x $y
    lassign $geometry($cell) contacts gates pad l
    foreach {offset terminal} $contacts {
        set key $sd.[dict get $nets $terminal]
        vline [expr {$x + $offset}] $y [track_y $key]
        hit $key [expr {$x + $offset}]
    }
    set pad_y [expr {$y + $pad}]
    if {[llength $gates] == 2} {
        set reach [expr {$l / 2.0 - 0.02}]
        rect m1 [expr {$x + [lindex $gates 0] - $reach}] [expr {$pad_y - 0.115}] \
            [expr {$x + [lindex $gates 1] + $reach}] [expr {$pad_y + 0.115}]
    }
    set key $g.[dict get $nets g]
    set gate_x [expr {$x + [lindex $gates 0]}]
    vline $gate_x $pad_y [track_y $key]
    hit $key $gate_x
}

# substrate and well ties: a vertical strip with its metal1 taken to the tracks named
proc tie {kind x y1 y2 keys} {
    box values [grid [expr {$x - 0.085}]]um [grid $y1]um [grid [expr {$x + 0.085}]]um [grid $y2]um
    if {$kind eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsc
        box grow n 0.08um
        box grow s 0.08um
        paint li
        box grow n 0.04um
        box grow s 0.04um
        paint nsd
    }
    box values [grid [expr {$x - 0.085}]]um [grid $y1]um [grid [expr {$x + 0.085}]]um [grid $y2]um
    sky130::mcon_draw vert
    set ys [list $y1 $y2]
    foreach key $keys {lappend ys [track_y $key]}
    vline $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach key $keys {hit $key $x}
}

# a horizontal tie strip in local interconnect alone, under the metal1 stubs, ends on tie columns
proc tie_strip {kind x1 x2 y} {
    box values [grid $x1]um [grid [expr {$y - 0.085}]]um [grid $x2]um [grid [expr {$y + 0.085}]]um
    if {$kind eq "p"} {
        sky130::subconn_draw
    } else {
        paint nsc
        box grow e 0.08um
        box grow w 0.08um
        paint li
        box grow e 0.04um
        box grow w 0.04um
        paint nsd
    }
}

# the top contact covers a fifth of the plate: magic counts metal4 over the plate as wiring
# capacitance to the bottom plate, which the plate itself shields, about 0.32 pf per state unit
proc capacitor {name size} {
    global top
    load $name -silent
    box values 0 0 0 0
    set params [list w $size l $size ccov 20]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $params]
    load $top
}

# cap terminals down to the bus: the bottom plate in metal3, the top plate in metal4
proc land_m3 {x y_from net width} {
    set y [track_y bus.$net]
    rect m3 [expr {$x - $width / 2.0}] [expr {$y - 0.2}] [expr {$x + $width / 2.0}] $y_from
    via via2 $x $y 0.2
    reach bus.$net $x
}

proc land_m4 {x y_from net width} {
    set y [track_y bus.$net]
    rect m4 [expr {$x - $width / 2.0}] [expr {$y + 0.6}] [expr {$x + $width / 2.0}] $y_from
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 1.15}]
    via via3 $x [expr {$y + 0.85}] 0.2
    via via2 $x $y 0.2
    reach bus.$net $x
}

load $top -silent
set tracks [dict create]

device n12b sky130_fd_pr__nfet_01v8 12 2 2 0
device n12t sky130_fd_pr__nfet_01v8 12 2 2 1
device n125b sky130_fd_pr__nfet_01v8 12.5 2 2 0
device n125t sky130_fd_pr__nfet_01v8 12.5 2 2 1
device n2l10b sky130_fd_pr__nfet_01v8 2 10 1 0
device n8t sky130_fd_pr__nfet_01v8 8 2 2 1
device n26t sky130_fd_pr__nfet_01v8 2.6 2 1 1
device n4l1t sky130_fd_pr__nfet_01v8 4 1 1 1
device p2l10b sky130_fd_pr__pfet_01v8 2 10 1 0
device p2l10t sky130_fd_pr__pfet_01v8 2 10 1 1
device p4b sky130_fd_pr__pfet_01v8 4 2 1 0
capacitor cap_unit 61.2
capacitor cap_100 100
capacitor cap_20 20
capacitor cap_16 16

# bus between the transistors and the capacitors
# neighbours of each loop node and state node are quiet nets
set bus_nets {p1 g1 n1 vin d1 vdd v1 ibias idac v2 vss d2 dampn n2 g2 p2}
set bus_y 48.0
foreach net $bus_nets {
    track bus.$net $bus_y
    set bus_y [expr {$bus_y + 1.0}]
}

# exponential devices: two rows, the upper one the lower one reversed and half a pitch
# to the right, so that every device has its centroid at the middle of the pair
proc exponential_block {name x0 y0 units gate_nets main_nets left right} {
    set y 0
    foreach net $gate_nets {track $name.ga.$net [expr {$y0 + $y}]; incr y}
    set row1 [expr {$y0 + [llength $gate_nets] - 1 + 7.5}]
    set y 7.5
    foreach net $main_nets {track $name.m.$net [expr {$row1 + $y}]; set y [expr {$y + 1}]}
    set row2 [expr {$row1 + 19}]
    set y 7.5
    foreach net [lreverse $gate_nets] {track $name.gb.$net [expr {$row2 + $y}]; set y [expr {$y + 1}]}

    set slots [concat dummy $units dummy]
    set count [llength $slots]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $slots $k] cell d g
        if {$cell eq "dummy"} {set cell n12; set d vss; set g vss; set s vss} else {set s [lindex $main_nets 3]}
        unit ${cell}b [expr {$x0 + 6 * $k}] $row1 $name.m $name.ga [list d $d s $s g $g]
        lassign [lindex $slots [expr {$count - 1 - $k}]] cell d g
        if {$cell eq "dummy"} {set cell n12; set d vss; set g vss; set s vss} else {set s [lindex $main_nets 3]}
        unit ${cell}t [expr {$x0 + 3 + 6 * $k}] $row2 $name.m $name.gb [list d $d s $s g $g]
    }
    set right_tie [expr {$x0 + 6 * ($count - 1) + 7.5}]
    tie p [expr {$x0 - 4.5}] [expr {$row1 - 7.2}] [expr {$row2 + 7.2}] [list $name.m.vss]
    tie p $right_tie [expr {$row1 - 7.2}] [expr {$row2 + 7.2}] [list $name.m.vss]
    foreach y [list [expr {$row1 - 7}] [expr {$row1 + 9.5}] [expr {$row2 + 7}]] {
        tie_strip p [expr {$x0 - 4.5}] $right_tie $y
    }

    set x [expr {$x0 - 7}]
    foreach net $left {
        set keys [list bus.$net]
        foreach channel {ga m gb} {if {[dict exists $::tracks $name.$channel.$net]} {lappend keys $name.$channel.$net}}
        riser $x $keys
        set x [expr {$x - 1}]
    }
    set x [expr {$right_tie + 2.5}]
    foreach net $right {
        set keys [list bus.$net]
        foreach channel {ga m gb} {if {[dict exists $::tracks $name.$channel.$net]} {lappend keys $name.$channel.$net}}
        riser $x $keys
        set x [expr {$x + 1}]
    }
}

# first integrator: m4 (a), m5a to m5c (b), m6 (c), m7 (d) on p1
set a {n12 n1 vin}
set b {n12 n1 ibias}
set c {n125 d1 v1}
set d {n125 v1 v2}
exponential_block p1 12 0 [list $b $a $b $c $b $b $d $b $a $b] \
    {vss vin ibias v1 v2} {n1 d1 v1 p1 vss} {vin ibias v1 v2} {n1 d1 p1 vss}

# second integrator: m9 (e), m10a to m10c (f), m11 (g) on p2
set e {n125 n2 v1}
set f {n12 v2 ibias}
set g {n125 d2 v2}
exponential_block p2 105 0 [list $f $f $e $f $f $g $f $f] \
    {vss v1 ibias v2} {n2 v2 d2 p2 vss} {v1 ibias v2} {n2 d2 p2 vss}

# time-constant and damping legs: t (mtd), a (mt1), b (mt2), d (mdd), interleaved in three rows
set legs_x 297.0
set legs_y 0.0
track legs.ga.idac $legs_y
track legs.ga.vdd [expr {$legs_y + 1}]
set row_a [expr {$legs_y + 3.5}]
set row_b [expr {$row_a + 9.5}]
set row_c [expr {$row_b + 6.5}]
foreach {channel base} [list legs.m1 $row_a legs.m2 $row_c] {
    set y [expr {$base + 2.5}]
    foreach net {idac d1 d2 dampn vdd} {track $channel.$net $y; set y [expr {$y + 1}]}
}
track legs.gb.idac [expr {$row_b + 2.5}]
track legs.gb.vdd [expr {$row_b + 3.5}]
set leg_drain [dict create t idac a d1 b d2 d dampn]
set leg_rows [list \
    [list $row_a 0 b legs.m1 legs.ga {a t b a t d t b a t b}] \
    [list $row_b 5.75 t legs.m1 legs.gb {b a t b a d a t b a t}] \
    [list $row_c 0 b legs.m2 legs.gb {t b a t b d b a t b a}]]
foreach row $leg_rows {
    lassign $row y shift side sd g pattern
    set slots [concat x $pattern x]
    for {set k 0} {$k < [llength $slots]} {incr k} {
        set leg [lindex $slots $k]
        if {$leg eq "x"} {
            set nets {d vdd s vdd g vdd}
        } else {
            set nets [list d [dict get $leg_drain $leg] s vdd g idac]
        }
        unit p2l10$side [expr {$legs_x + $shift + 11.5 * $k}] $y $sd $g $nets
    }
}
set legs_right [expr {$legs_x + 151}]
foreach x [list [expr {$legs_x - 7.5}] $legs_right] {
    tie n $x [expr {$row_a - 1}] [expr {$row_c + 2.2}] {legs.m1.vdd legs.gb.vdd legs.m2.vdd}
}
tie_strip n [expr {$legs_x - 7.5}] $legs_right [expr {$row_a + 4.5}]
tie_strip n [expr {$legs_x - 7.5}] $legs_right [expr {$row_c + 2}]
rect nwell [expr {$legs_x - 9}] [expr {$row_a - 2}] [expr {$legs_x + 152.5}] [expr {$row_c + 3}]
set x [expr {$legs_right + 3}]
foreach net {idac d1 d2 dampn vdd} {
    set keys [list bus.$net legs.m1.$net legs.m2.$net]
    if {$net in {idac vdd}} {lappend keys legs.ga.$net legs.gb.$net}
    riser $x $keys
    set x [expr {$x + 1}]
}

# pmos mirrors of the two integrators
set mirror_x 470.0
set mirror_row 6.0
set y 0
foreach net {n1 n2 vdd} {track mirror.g.$net [expr {$y}]; incr y}
set y [expr {$mirror_row + 3.5}]
foreach net {n1 v1 n2 v2 vdd} {track mirror.m.$net $y; set y [expr {$y + 1}]}
set k 0
foreach nets {{d vdd s vdd g vdd} {d n1 s vdd g n1} {d v1 s vdd g n1} {d v2 s vdd g n2} {d n2 s vdd g n2} {d vdd s vdd g vdd}} {
    unit p4b [expr {$mirror_x + 4 * $k}] $mirror_row mirror.m mirror.g $nets
    incr k
}
foreach x [list [expr {$mirror_x - 3}] [expr {$mirror_x + 23}]] {
    tie n $x [expr {$mirror_row - 2}] [expr {$mirror_row + 2.5}] {mirror.m.vdd}
}
rect nwell [expr {$mirror_x - 5}] [expr {$mirror_row - 3.5}] [expr {$mirror_x + 25}] [expr {$mirror_row + 3}]
set x [expr {$mirror_x + 28}]
foreach net {n1 n2 v1 v2 vdd} {
    set keys [list bus.$net mirror.m.$net]
    if {$net in {n1 n2 vdd}} {lappend keys mirror.g.$net}
    riser $x $keys
    set x [expr {$x + 1}]
}

# log compressors, source sinks and the damping mirror
set misc_x 185.0
set misc_row1 3.5
track misc.ga.dampn 0
track misc.ga.vss 1
set y [expr {$misc_row1 + 2.5}]
foreach net {dampn v2 vss vin ibias p1 p2} {track misc.m.$net $y; set y [expr {$y + 1}]}
set misc_row2 [expr {$misc_row1 + 14}]
set y [expr {$misc_row2 + 5.5}]
foreach net {vin ibias g1 g2} {track misc.gb.$net $y; set y [expr {$y + 1}]}
set k 0
foreach leg {x n s n s n s x} {
    switch $leg {
        x {set nets {d vss s vss g vss}}
        n {set nets {d dampn s vss g dampn}}
        s {set nets {d v2 s vss g dampn}}
    }
    unit n2l10b [expr {$misc_x + 11.5 * $k}] $misc_row1 misc.m misc.ga $nets
    incr k
}
unit n8t [expr {$misc_x + 11.5}] $misc_row2 misc.m misc.gb {d vin s vss g vin}
unit n26t [expr {$misc_x + 23}] $misc_row2 misc.m misc.gb {d ibias s vss g ibias}
unit n4l1t [expr {$misc_x + 46}] $misc_row2 misc.m misc.gb {d p1 s vss g g1}
unit n4l1t [expr {$misc_x + 57.5}] $misc_row2 misc.m misc.gb {d p2 s vss g g2}
foreach x [list [expr {$misc_x - 7.5}] [expr {$misc_x + 88}]] {
    tie p $x [expr {$misc_row1 - 1}] [expr {$misc_row2 + 5}] {misc.m.vss}
}
tie_strip p [expr {$misc_x - 7.5}] [expr {$misc_x + 88}] [expr {$misc_row1 + 1.9}]
tie_strip p [expr {$misc_x - 7.5}] [expr {$misc_x + 88}] [expr {$misc_row2 + 4.8}]
set x [expr {$misc_x + 91}]
foreach net {dampn v2 vss vin ibias p1 p2 g1 g2} {
    set keys [list bus.$net]
    foreach channel {ga m gb} {if {[dict exists $tracks misc.$channel.$net]} {lappend keys misc.$channel.$net}}
    riser $x $keys
    set x [expr {$x + 1}]
}

# state capacitors: eight units, v1 on a and v2 on b, rows a b b a and b a a b. v1 runs
# in metal5 between the rows and v2 along the outer edges, so that neither crosses a plate
# of the other
set pitch_x 66.0
set pitch_y 64.6
set cap_x0 45.0
set cap_y0 101.0
set plate 30.405
set pattern {{a b b a} {b a a b}}
set v1_y [expr {$cap_y0 + $pitch_y / 2}]
set v2_low [expr {$cap_y0 - $plate - 3.4}]
set v2_high [expr {$cap_y0 + $pitch_y + $plate + 3.4}]
set v1_end 0
for {set row 0} {$row < 2} {incr row} {
    set cy [expr {$cap_y0 + $pitch_y * $row}]
    set inner [expr {$row == 0 ? $cy + $plate - 1.5 : $cy - $plate + 1.5}]
    set outer [expr {$row == 0 ? $cy - $plate + 1.5 : $cy + $plate - 1.5}]
    for {set col 0} {$col < 4} {incr col} {
        set cx [expr {$cap_x0 + $pitch_x * $col}]
        place cap_unit $cx $cy
        set plate_x [expr {$cx - 0.73}]
        if {[lindex $pattern $row $col] eq "a"} {
            set y $inner
            set strip_y $v1_y
            set v1_end [expr {max($v1_end, $plate_x)}]
        } else {
            set y $outer
            set strip_y [expr {$row == 0 ? $v2_low : $v2_high}]
        }
        via via4 $plate_x $y 1.0
        rect m5 [expr {$plate_x - 1}] [expr {min($y, $strip_y) - 1}] [expr {$plate_x + 1}] [expr {max($y, $strip_y) + 1}]
    }
}
rect m5 7 [expr {$v1_y - 1}] [expr {$v1_end + 1}] [expr {$v1_y + 1}]
rect m5 [expr {$cap_x0 - 1.73}] [expr {$v2_low - 1}] 282 [expr {$v2_low + 1}]
rect m5 [expr {$cap_x0 - 1.73}] [expr {$v2_high - 1}] 282 [expr {$v2_high + 1}]
rect m5 280 [expr {$v2_low - 1}] 282 [expr {$v2_high + 1}]
via via4 8 $v1_y 1.0
via via4 281 $v2_low 1.0
set array_low [expr {$cap_y0 - 30.8}]
set array_high [expr {$cap_y0 + $pitch_y + 30.8}]
rect m3 [expr {$cap_x0 - 31.53}] $array_low [expr {$cap_x0 + 3 * $pitch_x + 31.53}] $array_high
land_m4 8 [expr {$v1_y + 1}] v1 2
land_m4 281 [expr {$v2_low + 1}] v2 2
land_m3 140 [expr {$array_low + 1}] vss 2

# pre-bias, idac filter and loop compensation capacitors
foreach {cell size cx cy top_net bottom_net} {
    cap_100 100 340 125.2 ibias vss
    cap_20 20 415 95 idac vdd
    cap_16 16 445 95 d1 vss
    cap_16 16 470 95 d2 vss
} {
    place $cell $cx $cy
    land_m4 [expr {$cx - 1}] $cy $top_net 2
    land_m3 [expr {$cx + $size / 2.0 - 0.5}] $cy $bottom_net 2
}

draw_tracks

# ports on the bus
foreach net {vdd vss vin idac ibias v2 d1 g1 d2 g2} {
    lassign [dict get $tracks bus.$net] y low high
    box values [grid [expr {$low - 0.3}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$low + 0.3}]]um [grid [expr {$y + 0.15}]]um
    label $net c metal2
    port make
}

select top cell
set size [box size]
puts "abc_filter_core: [expr {[lindex $size 0] * 0.005}] x [expr {[lindex $size 1] * 0.005}] um"
file mkdir build/layout
gds write build/layout/abc_filter_core.gds
quit -noprompt
