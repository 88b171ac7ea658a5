proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The kit's generator always draws at the origin, so each device is a cell of its own, placed by its origin.
proc device {parent instance type x y parameters} {
    load ${parent}_$instance
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${type}_defaults]
    sky130::sky130_fd_pr__${type}_draw [dict merge $defaults $parameters]
    load $parent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell ${parent}_$instance child 0 0
    identify $instance
}

# where the generator puts the contact columns, the guard ring sides and the rows of gate contacts
proc columns {x nf l} {
    set pitch [expr {$l + 0.29}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }
    return $result
}

proc ring_side {nf l} {
    expr {$nf * ($l + 0.29) / 2.0 + 0.67}
}

proc gate_row {nf l} {
    expr {($nf - 1) * ($l + 0.29) / 2.0 + $l / 2.0 - 0.02}
}

# metal1 column of 0.23 um widened to enclose the via
proc via1 {x y1 y2} {
    rect metal1 [expr {$x - 0.18}] [expr {$y1 - 0.05}] [expr {$x + 0.18}] [expr {$y2 + 0.05}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc via2 {x y1 y2} {
    rect via2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

proc band {x1 x2 y vias} {
    rect metal2 $x1 [expr {$y - 1}] $x2 [expr {$y + 1}]
    foreach x $vias {
        via1 $x [expr {$y - 0.8}] [expr {$y + 0.8}]
    }
}

proc strap {x y1 y2 vias} {
    rect metal3 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    foreach y $vias {
        via2 $x [expr {$y - 0.8}] [expr {$y + 0.8}]
    }
}

# Each row of gate contacts is joined in metal1 and carried over the guard ring, and a metal3 strap outside the
# ring joins the two rows, so that no end of a finger is fed through the poly alone.
proc gate {x half contact ring strap_x} {
    foreach side {1 -1} {
        set y1 [expr {$side * ($contact - 0.115)}]
        set y2 [expr {$side * ($ring + 1.2)}]
        set via_y1 [expr {$side * ($ring + 0.7)}]
        set via_y2 [expr {$side * ($ring + 1.1)}]
        set pad_y1 [expr {$side * ($ring + 0.6)}]
        rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
        rect via1 [expr {$x - $half + 0.1}] [expr {min($via_y1, $via_y2)}] [expr {$x + $half - 0.1}] [expr {max($via_y1, $via_y2)}]
        rect metal2 [expr {min($x - $half, $strap_x - 0.4)}] [expr {min($pad_y1, $y2)}] [expr {max($x + $half, $strap_x + 0.4)}] [expr {max($pad_y1, $y2)}]
        via2 $strap_x [expr {min($via_y1, $via_y2)}] [expr {max($via_y1, $via_y2)}]
    }
    rect metal3 [expr {$strap_x - 0.4}] [expr {-$ring - 1.2}] [expr {$strap_x + 0.4}] [expr {$ring + 1.2}]
}

proc pin {name index x y} {
    rect metal3 [expr {$x - 0.4}] [expr {$y - 1}] [expr {$x + 0.4}] [expr {$y + 1}]
    label $name c metal3
    port make $index
}

# cells that are drawn once at the origin and placed wherever they are needed
proc part {cell type parameters} {
    global drawn
    if {[info exists drawn($cell)]} {
        return
    }
    set drawn($cell) 1
    load $cell
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${type}_defaults]
    sky130::sky130_fd_pr__${type}_draw [dict merge $defaults $parameters]
}

proc put {parent cell x y} {
    load $parent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# A device with its gate contacts on top only, placed by the bottom of its diffusion. The generator centres such a
# device on its bounding box, which moves the diffusion down by half the gate contact's reach.
proc mos {parent cell type x bottom parameters} {
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set nf [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}]
    if {[string match pfet* $type]} {
        set reach 0.32
        set shift 0.18
    } else {
        set reach 0.275
        set shift 0.155
    }
    part $cell $type [dict merge {guard 0 botc 0} $parameters]
    put $parent $cell $x [expr {$bottom + $w / 2.0 + $shift}]
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x + ($i + 0.5 - $nf / 2.0) * ($l + 0.29)}]
    }
    return [dict create columns [columns $x $nf $l] gates $gates middle [expr {$bottom + $w / 2.0}] \
        top [expr {$bottom + $w}] contact [expr {$bottom + $w + $reach}]]
}

# leg unit, a cascode and its limiter sharing the inner diffusion column, placed by its drain column
proc unit {parent x bottom w cascode_l limit_l} {
    set cascode_x [expr {$x + ($cascode_l + 0.29) / 2.0}]
    set limit_x [expr {$x + $cascode_l + 0.29 + ($limit_l + 0.29) / 2.0}]
    set cascode [mos $parent ${parent}_unit_cascode nfet_g5v0d10v5 $cascode_x $bottom [dict create w $w l $cascode_l]]
    set limit [mos $parent ${parent}_unit_limit nfet_g5v0d10v5 $limit_x $bottom [dict create w $w l $limit_l]]
    lassign [dict get $cascode columns] drain inner
    lassign [dict get $limit columns] - source
    return [dict create drain $drain inner $inner source $source cascode $cascode_x limit $limit_x \
        middle [dict get $cascode middle] contact [dict get $cascode contact]]
}

# tap ring of the kit's generator, with metal1 on its left and right sides only, so that wires cross its top and bottom
# The generator's p+ tap of 0.29 um has less than the 0.84 um minimum of HVI alone, which Magic widens in the ring's own
# cell but not where the devices' HVI joins it, and reports as a parent and child that disagree. A tap of 0.49 um is
# wide enough alone.
proc ring {parent instance well x1 y1 x2 y2} {
    load ${parent}_$instance
    box values 0 0 0 0
    if {$well eq "nwell"} {
        set types {plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_surround 0.33}
    } else {
        set types {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub diff_surround 0.16}
    }
    tech unlock *
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $types {viagl 100 viagr 100}]
    tech revert
    put $parent ${parent}_$instance [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

proc width {net} {
    switch -- $net {
        GP6 - VPP {return 2.0}
        VSS {return 1.2}
        default {return 0.8}
    }
}

# Metal2 bands of a group, stacked upwards from an edge. The ring's own net reaches the ring's sides, with a via on
# each, a net given in spans covers only its own stretch, nets listed together share a track in their stretches,
# and gp4's track keeps twice the spacing, since every femtofarad on gp4 weakens the kick.
proc stack {x1 x2 ring edge tracks {spans {}}} {
    global wires
    set found {}
    foreach track $tracks {
        set h [tcl::mathfunc::max {*}[lmap net $track {width $net}]]
        set clear [expr {"gp4" in $track ? 0.6 : 0}]
        set y [expr {$edge + $clear + $h / 2.0}]
        set edge [expr {$edge + 2 * $clear + $h + 0.6}]
        set y1 [expr {$y - $h / 2.0}]
        set y2 [expr {$y + $h / 2.0}]
        foreach net $track {
            if {$net eq $ring} {
                rect metal2 $x1 $y1 $x2 $y2
                via1 $x1 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
                via1 $x2 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
                lappend wires [list $net $x1 $x2 $y $h]
            } else {
                lassign [expr {[dict exists $spans $net] ? [dict get $spans $net] : [list [expr {$x1 + 0.6}] [expr {$x2 - 0.6}]]}] from to
                rect metal2 $from $y1 $to $y2
                lappend wires [list $net [expr {$from - 0.6}] [expr {$to + 0.6}] $y $h]
            }
            dict set found $net [list $y $h]
        }
    }
    return [list $found $edge]
}

# metal1 from a device to its band, with a via in the band
proc tap {x from band} {
    lassign $band y h
    rect metal1 [expr {$x - 0.115}] [expr {min($from, $y)}] [expr {$x + 0.115}] [expr {max($from, $y)}]
    via1 $x [expr {$y - $h / 2.0 + 0.1}] [expr {$y + $h / 2.0 - 0.1}]
}

# metal3 at x through every band of the net that reaches x, with a via in each, returning the first band's height
proc trunk {net x {ends {}}} {
    global wires
    set first {}
    foreach wire $wires {
        lassign $wire name x1 x2 y h
        if {$name ne $net || $x < $x1 + 1 || $x > $x2 - 1} {
            continue
        }
        via2 $x [expr {$y - $h / 2.0 + 0.1}] [expr {$y + $h / 2.0 - 0.1}]
        lappend ends [expr {$y - $h / 2.0}] [expr {$y + $h / 2.0}]
        if {$first eq ""} {
            set first $y
        }
    }
    rect metal3 [expr {$x - 0.4}] [tcl::mathfunc::min {*}$ends] [expr {$x + 0.4}] [tcl::mathfunc::max {*}$ends]
    return $first
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# an inner net's name on a short piece of metal1 over its contact column
proc name {net x y} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.3}] [expr {$x + 0.115}] [expr {$y + 0.3}]
    label $net c metal1
}

proc tag {net x y layer} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

# MIM unit placed by the centre of its capacitor layer, which the generator draws left of the cell's origin by half the
# reach of its bottom plate contact
proc mim {parent cell type side x y} {
    part $cell $type [dict create w $side l $side]
    put $parent $cell [expr {$x + [dict get {cap_mim_m3_1 0.73 cap_mim_m3_2 1.345} $type]}] $y
}

proc draw_weylift_outpair {} {
    load weylift_outpair

    # output PMOS M6, a finger on each side of the shared drain
    set nf6 2
    set l6 0.6
    set w6 30
    device weylift_outpair m6 pfet_g5v0d10v5 0 0 [dict create w $w6 l $l6 nf $nf6 viagl 100 viagr 100]
    lassign [columns 0 $nf6 $l6] source_left drain source_right
    set ring6 [ring_side $nf6 $l6]

    # output NMOS M3, a finger on each side of the shared drain
    set nf3 2
    set x3 6.5
    set l3 1
    set w3 8
    device weylift_outpair m3 nfet_g5v0d10v5 $x3 0 [dict create w $w3 l $l3 nf $nf3 viagl 100 viagr 100]
    lassign [columns $x3 $nf3 $l3] source3_left drain3 source3
    set ring3 [ring_side $nf3 $l3]

    # metal2 bands of 2 um, OUT and VPP in turn along M6, the middle OUT band carried on to M3
    set out_bands {}
    set vpp_bands {}
    for {set k -4} {$k <= 4} {incr k} {
        set y [expr {3 * $k}]
        if {$k % 2 != 0} {
            lappend vpp_bands $y
            band [expr {-$ring6 - 0.3}] [expr {$ring6 + 0.3}] $y [list -$ring6 $source_left $source_right $ring6]
        } elseif {$k == 0} {
            lappend out_bands $y
            band [expr {-$ring6 - 0.3}] [expr {$drain3 + 0.5}] $y [list $drain]
        } else {
            lappend out_bands $y
            band [expr {-$ring6 - 0.3}] [expr {$ring6 + 0.3}] $y [list $drain]
        }
    }
    set vss_bands {-3 3}
    foreach y $vss_bands {
        band [expr {$x3 - $ring3 - 0.3}] [expr {$x3 + $ring3 + 0.3}] $y [list [expr {$x3 - $ring3}] $source3_left $source3 [expr {$x3 + $ring3}]]
    }

    # M3's drain meets OUT over 3.2 um between the VSS bands, ten vias for 2.9 mA
    rect metal2 [expr {$drain3 - 0.5}] -1.8 [expr {$drain3 + 0.5}] 1.8
    via1 $drain3 -1.6 1.6

    # metal3 straps joining the bands of each net
    set vpp_strap [expr {-$ring6 + 0.1}]
    strap $vpp_strap -13 13 $vpp_bands
    strap [expr {-$vpp_strap}] -13 13 $vpp_bands
    strap $drain -13 13 $out_bands
    strap $source3 -4 4 $vss_bands

    # gates, poly contacts 0.32 um beyond the PMOS channel and 0.275 um beyond the NMOS one
    set contact6 [expr {$w6 / 2.0 + 0.32}]
    gate 0 [gate_row $nf6 $l6] $contact6 [expr {$contact6 + 0.69}] -3
    set contact3 [expr {$w3 / 2.0 + 0.275}]
    gate $x3 [gate_row $nf3 $l3] $contact3 [expr {$contact3 + 0.69}] [expr {$x3 + 3}]

    # ports on the straps
    pin GP6 1 -3 0
    pin GN3 2 [expr {$x3 + 3}] 0
    pin OUT 3 $drain 0
    pin VPP 4 $vpp_strap 3
    pin VSS 5 $source3 3
}

proc draw_weylift_levelup {} {
    global wires
    set cell weylift_levelup
    set wires {}
    load $cell

    # sizes as in the schematic
    set unit_w 3
    set cascode_l 1
    set limit_l 2
    set m5_w 2
    set m5_l 0.5
    set release_w 1
    set release_l 2
    set keeper_w 1
    set keeper_l 2
    set restore_w 2
    set restore_l 5
    set m1_w 5
    set m1_l 0.5
    set hold_w 1
    set hold_l 0.5
    set reference_l 2
    set references 16
    set c1_side 27
    set kick_side 15.5

    # leg, keeper and match units
    # Two rows of one orientation with a dummy unit at each end. The lower row holds the ten keeper units between
    # legs, around a dummy unit in the middle, the upper one the fifteen match units among the other legs, under the
    # rest of gp4. The match units stay left of GP6's second trunk and of the keeper mirror, so that neither trunk
    # crosses gp4.
    set pitch 4.4
    set row_a {dummy base keeper trim2 keeper base trim1 keeper base keeper base base keeper dummy keeper trim0 base keeper base keeper trim1 base keeper trim2 keeper base dummy}
    set row_b {dummy base trim2 match match match match match match match match match match match match match match match trim2 base base base base base base dummy}
    set drain_net {base GP6 trim0 GP6 trim1 GP6 trim2 GP6 match gp4 keeper keep dummy VSS}
    set line_net {base LINE_BASE trim0 LINE_TRIM0 trim1 LINE_TRIM1 trim2 LINE_TRIM2 match VSS keeper VSS dummy VSS}
    # Every row's outer contact columns sit 1.145 um inside its ring's centre line.
    set units_x2 [expr {1.145 + ([llength $row_a] - 1) * $pitch + $cascode_l + $limit_l + 0.58 + 1.145}]
    set count {base 0 trim1 0 trim2 0 match 0 keeper 0}
    set edge 0.8
    foreach row [list $row_a $row_b] {
        set lines VDDL
        foreach kind $row {
            if {[dict get $line_net $kind] ni $lines} {
                lappend lines [dict get $line_net $kind]
            }
        }
        # VSS between GP6 and the nets that it would disturb
        set spans {}
        set matches [lsearch -all $row match]
        if {$matches ne ""} {
            set from [expr {1.145 + [lindex $matches 0] * $pitch}]
            set to [expr {1.145 + [lindex $matches end] * $pitch}]
            dict set spans gp4 [list [expr {$from - 0.2}] [expr {$to + 0.2}]]
            set nets {GP6 VSS gp4}
        } else {
            set keepers [lsearch -all $row keeper]
            set from [expr {1.145 + [lindex $keepers 0] * $pitch}]
            set to [expr {1.145 + [lindex $keepers end] * $pitch}]
            dict set spans keep [list [expr {$from - 0.2}] [expr {$to + 0.2}]]
            set nets {GP6 VSS keep}
        }
        lassign [stack 0 $units_x2 VSS $edge $nets $spans] below edge
        set bottom [expr {$edge - 0.2}]
        set top [expr {$bottom + $unit_w + 0.275 + 0.115}]
        lassign [stack 0 $units_x2 VSS [expr {$top + 0.5}] [concat [lsearch -all -inline -not $lines VSS] VSS]] above edge
        set x 1.145
        foreach kind $row {
            set u [unit $cell $x $bottom $unit_w $cascode_l $limit_l]
            tap [dict get $u drain] [dict get $u middle] [dict get $below [dict get $drain_net $kind]]
            tap [dict get $u source] [dict get $u middle] [dict get $below VSS]
            tap [dict get $u limit] [dict get $u contact] [dict get $above [dict get $line_net $kind]]
            if {$kind eq "dummy"} {
                tap [dict get $u inner] [dict get $u middle] [dict get $below VSS]
                tap [dict get $u cascode] [dict get $u contact] [dict get $above VSS]
            } else {
                tap [dict get $u cascode] [dict get $u contact] [dict get $above VDDL]
                switch -- $kind {
                    base - trim1 - trim2 {
                        set inner leg_${kind}[expr {$kind eq "base" ? "" : "_"}][dict get $count $kind]
                        dict incr count $kind
                    }
                    match - keeper {
                        set inner ${kind}_[dict get $count $kind]
                        dict incr count $kind
                    }
                    trim0 {
                        set inner leg_trim0
                    }
                }
                name $inner [dict get $u inner] [dict get $u middle]
            }
            set x [expr {$x + $pitch}]
        }
    }
    set units_y2 [expr {$edge + 0.2}]
    ring $cell units_ring pwell 0 0 $units_x2 $units_y2

    # hold leg and restore path, on one row
    # The references come first, then the hold leg and the restore path, whose gp4 columns end the row next to M5.
    # M1 and the narrower restore cascode have diffusions of their own, joined in metal1.
    set level [expr {$units_y2 + 3}]
    set reference_x [expr {1.145 + $references * ($reference_l + 0.29) / 2.0}]
    set hold_x [expr {$reference_x + $references * ($reference_l + 0.29) / 2.0 + $hold_l + 0.29}]
    set m1_x [expr {$hold_x + $hold_l + 0.29 + 1 + ($m1_l + 0.29) / 2.0}]
    set restore_x [expr {$m1_x + ($m1_l + 0.29) / 2.0 + 0.82 + ($restore_l + 0.29) / 2.0}]
    set hold_x2 [expr {$restore_x + ($restore_l + 0.29) / 2.0 + 1.145}]
    set spans [dict create gp4 [list [expr {$hold_x + $hold_l + 0.09}] [expr {$hold_x2 - 0.6}]]]
    lassign [stack 0 $hold_x2 VSS [expr {$level + 0.8}] {gp4 hold_source VSS} $spans] below edge
    set bottom [expr {$edge - 0.2}]
    set reference [mos $cell ${cell}_reference nfet_g5v0d10v5 $reference_x $bottom [dict create w $hold_w l $reference_l nf $references]]
    set hold [mos $cell ${cell}_hold nfet_g5v0d10v5 $hold_x $bottom [dict create w $hold_w l $hold_l nf 2]]
    set m1 [mos $cell ${cell}_m1 nfet_g5v0d10v5 $m1_x $bottom [dict create w $m1_w l $m1_l]]
    set restore [mos $cell ${cell}_restore nfet_g5v0d10v5 $restore_x $bottom [dict create w $restore_w l $restore_l]]
    set top [expr {$bottom + max($restore_w, $m1_w) + 0.275 + 0.115}]
    lassign [stack 0 $hold_x2 VSS [expr {$top + 0.5}] {VDDL VGN1 HOLD VSS}] above hold_y2

    set k 0
    foreach x [dict get $reference columns] {
        tap $x [dict get $reference middle] [dict get $below [expr {$k % 2 ? "VSS" : "hold_source"}]]
        incr k
    }
    foreach x [dict get $reference gates] {
        tap $x [dict get $reference contact] [dict get $above VSS]
    }
    lassign [dict get $hold columns] source inner drain
    lassign [dict get $hold gates] switch cascode
    tap $drain [dict get $hold middle] [dict get $below gp4]
    tap $switch [dict get $hold contact] [dict get $above HOLD]
    tap $cascode [dict get $hold contact] [dict get $above VDDL]
    name hold_drain $inner [dict get $hold middle]
    tag hold_source [expr {$source - 0.5}] [lindex [dict get $below hold_source] 0] metal2
    tag gp4 [expr {$drain + 0.5}] [lindex [dict get $below gp4] 0] metal2
    tap [lindex [dict get $m1 columns] 0] [dict get $m1 middle] [dict get $below VSS]
    tap [dict get $m1 gates] [dict get $m1 contact] [dict get $above VGN1]
    lassign [dict get $restore columns] inner drain
    set y [dict get $restore middle]
    rect metal1 [expr {[lindex [dict get $m1 columns] 1] - 0.115}] [expr {$y - 0.3}] [expr {$inner + 0.115}] [expr {$y + 0.3}]
    tap $drain [dict get $restore middle] [dict get $below gp4]
    tap [dict get $restore gates] [dict get $restore contact] [dict get $above VDDL]
    name restore $inner [dict get $restore middle]
    set hold_y2 [expr {$hold_y2 + 0.2}]
    ring $cell hold_ring pwell 0 $level $hold_x2 $hold_y2

    # release, then M4 and M5, sixteen M5 units around M4 with a dummy at each end, then the keeper mirror
    set x1 [expr {$hold_x2 + 3}]
    set x [expr {$x1 + 1.145 + ($release_l + 0.29) / 2.0}]
    set devices [list [list release $x]]
    set x [expr {$x + ($release_l + 0.29) / 2.0 + 1 + ($m5_l + 0.29) / 2.0}]
    set m5_first [expr {$x + 1.6}]
    foreach kind [concat dummy [lrepeat 8 m5] m4 [lrepeat 8 m5] dummy] {
        lappend devices [list $kind $x]
        if {$kind eq "m4"} {
            set m4_x $x
        } elseif {$kind eq "m5"} {
            set m5_last $x
        }
        set x [expr {$x + 1.6}]
    }
    set x [expr {$x - 1.6 + ($m5_l + 0.29) / 2.0 + 1 + ($keeper_l + 0.29) / 2.0}]
    set mirror_x1 $x
    foreach kind {keeper_0 keeper_diode keeper_1 keeper_2} {
        lappend devices [list $kind $x]
        if {$kind eq "keeper_diode"} {
            set diode_x $x
        }
        set x [expr {$x + $keeper_l + 0.29 + 0.81}]
    }
    set mirror_x2 [expr {$x - $keeper_l - 0.29 - 0.81}]
    set pmos_x2 [expr {$mirror_x2 + ($keeper_l + 0.29) / 2.0 + 1.145}]

    # gp4 at the hold row's height, and VPP between gp4 and GP6
    # The gp4 bands reach only the release and M4 below, and the gates of M5 above, with room for the trunks that
    # join them and lead to the kick capacitor. keep shares gp4's tracks over the mirror, far from gp4's ends.
    set join_x [expr {$m4_x - 0.8}]
    set kick_trunk [expr {$m5_last + 0.8}]
    set keep_trunk $diode_x
    set spans [dict create gp4 [list [expr {$x1 + 0.6}] [expr {$m4_x - 0.2}]] \
        keep [list [expr {$diode_x - ($keeper_l + 0.29) / 2.0 - 0.2}] [expr {$keep_trunk + 0.6}]]]
    lassign [stack $x1 $pmos_x2 VPP [expr {$level + 0.8}] {{gp4 keep} VPP GP6} $spans] below edge
    set bottom [expr {$edge - 0.2}]
    set top [expr {$bottom + max($keeper_w, $m5_w) + 0.32 + 0.115}]
    set spans [dict create gp4 [list [expr {$m5_first - 0.2}] [expr {$kick_trunk + 0.6}]] \
        keep [list [expr {$mirror_x1 - 0.2}] [expr {$mirror_x2 + 0.2}]]]
    lassign [stack $x1 $pmos_x2 VPP [expr {$top + 0.5}] {{gp4 keep} VPP GP6} $spans] above pmos_y2
    foreach device $devices {
        lassign $device kind x
        switch -glob -- $kind {
            dummy - m4 - m5 {
                set d [mos $cell ${cell}_m5 pfet_g5v0d10v5 $x $bottom [dict create w $m5_w l $m5_l]]
                lassign [dict get $d columns] drain source
                set nets [dict get {dummy {VPP VPP} m4 {gp4 gp4} m5 {GP6 gp4}} $kind]
                tap $drain [dict get $d middle] [dict get $below [lindex $nets 0]]
                tap $source [dict get $d middle] [dict get $below VPP]
                tap $x [dict get $d contact] [dict get $above [lindex $nets 1]]
            }
            release {
                set d [mos $cell ${cell}_release pfet_g5v0d10v5 $x $bottom [dict create w $release_w l $release_l]]
                lassign [dict get $d columns] drain source
                tap $drain [dict get $d middle] [dict get $below gp4]
                tap $source [dict get $d middle] [dict get $below VPP]
                tap $x [dict get $d contact] [dict get $above GP6]
            }
            keeper_* {
                set d [mos $cell ${cell}_keeper pfet_g5v0d10v5 $x $bottom [dict create w $keeper_w l $keeper_l]]
                lassign [dict get $d columns] drain source
                tap $drain [dict get $d middle] [dict get $below [expr {$kind eq "keeper_diode" ? "keep" : "GP6"}]]
                tap $source [dict get $d middle] [dict get $below VPP]
                tap $x [dict get $d contact] [dict get $above keep]
                if {$kind eq "keeper_diode"} {
                    tag keep [expr {$drain + 0.5}] [lindex [dict get $below keep] 0] metal2
                }
            }
        }
    }
    set pmos_y2 [expr {$pmos_y2 + 0.2}]
    ring $cell pmos_ring nwell $x1 $level $pmos_x2 $pmos_y2

    # gp4 across the gap between the hold row and the release
    lassign [dict get $below gp4] y h
    rect metal2 [expr {$hold_x2 - 0.6}] [expr {$y - $h / 2.0}] [expr {$x1 + 0.6}] [expr {$y + $h / 2.0}]
    lappend wires [list gp4 [expr {$hold_x2 - 1.6}] [expr {$x1 + 1.6}] $y $h]

    # C1, its top plates joined in metal4 below the units, since each unit's bottom plate contact lies beside it
    set level [expr {max($hold_y2, $pmos_y2) + 3}]
    set bar [expr {$level + 1}]
    set plate_y [expr {$level + 3 + 0.2 + $c1_side / 2.0}]
    set x [expr {0.2 + $c1_side / 2.0}]
    foreach c1 {c1a c1b c1c} {
        mim $cell ${cell}_c1 cap_mim_m3_1 $c1_side $x $plate_y
        rect metal4 [expr {$x - 2}] [expr {$bar - 0.8}] [expr {$x + 2}] [expr {$plate_y - $c1_side / 2.0 + 1}]
        lappend c1_x $x
        set x [expr {$x + $c1_side + 1.86 + 1.5}]
    }
    rect metal4 [expr {[lindex $c1_x 0] - 2}] [expr {$bar - 0.8}] [expr {[lindex $c1_x end] + 2}] [expr {$bar + 0.8}]
    rect metal3 [expr {[lindex $c1_x 0] - $c1_side / 2.0}] [expr {$plate_y - $c1_side / 2.0 - 0.2}] \
        [expr {[lindex $c1_x end] + $c1_side / 2.0}] [expr {$plate_y - $c1_side / 2.0 + 2}]

    # kick capacitor beside C1, two units in series on one footprint
    # The upper unit's metal4 bottom plate lies on the lower unit's top plate, which makes kick_middle, and would cover
    # the contact that the generator gives the lower unit's bottom plate. That contact's metal4 is erased, and KICK is
    # taken from the lower unit's metal3 beside it.
    set kick_x [expr {$x - $c1_side / 2.0 + $kick_side / 2.0}]
    set kick_y [expr {$level + 3 + 0.2 + $kick_side / 2.0}]
    mim $cell ${cell}_kick_lower cap_mim_m3_1 $kick_side $kick_x $kick_y
    load ${cell}_kick_lower
    set capacitor_edge [expr {$kick_side / 2.0 - 0.73}]
    box values ${capacitor_edge}um -${kick_side}um [expr {$capacitor_edge + 3}]um ${kick_side}um
    erase metal4
    mim $cell ${cell}_kick_upper cap_mim_m3_2 $kick_side $kick_x $kick_y
    set kick_stub [expr {$kick_x + $kick_side / 2.0 + 1.66}]
    set kick_stub_y [expr {$kick_y + $kick_side / 4.0}]
    rect metal3 [expr {$kick_stub - 0.5}] [expr {$kick_stub_y - 1}] [expr {$kick_stub + 1.5}] [expr {$kick_stub_y + 1}]

    # gp4 on the upper unit's metal5 top plate, from its metal4 bar below the capacitors
    rect via4 [expr {$kick_x - 0.59}] [expr {$bar - 0.59}] [expr {$kick_x + 0.59}] [expr {$bar + 0.59}]
    rect metal5 [expr {$kick_x - 0.8}] [expr {$bar - 0.8}] [expr {$kick_x + 0.8}] [expr {$kick_y - $kick_side / 2.0 + 1}]

    # kick_middle down to its diode from the upper unit's bottom plate, 0.5 um clear of the lower unit's metal3
    set middle_x [expr {$kick_stub + 0.9}]
    set middle_y [expr {$kick_y - $kick_side / 4.0}]
    part ${cell}_kick_diode diode_pw2nd_11v0 {w 0.45 l 0.45}
    put $cell ${cell}_kick_diode $middle_x $middle_y
    via1 $middle_x [expr {$middle_y - 0.13}] [expr {$middle_y + 0.13}]
    rect metal2 [expr {$middle_x - 0.4}] [expr {$middle_y - 0.4}] [expr {$middle_x + 0.4}] [expr {$middle_y + 0.4}]
    via2 $middle_x [expr {$middle_y - 0.3}] [expr {$middle_y + 0.3}]
    rect metal3 [expr {$middle_x - 0.4}] [expr {$middle_y - 0.4}] [expr {$middle_x + 0.4}] [expr {$middle_y + 0.4}]
    via3 $middle_x $middle_y
    rect metal4 [expr {$kick_stub - 1.1}] [expr {$kick_y - 0.3}] [expr {$kick_stub - 0.5}] [expr {$kick_y + 0.3}]
    label kick_middle c metal4

    # metal3 trunks, those of the left half through the units and the hold row, those of the right half through the
    # units, M5 and C1, and keep's from the keeper units to the mirror
    set pins {}
    foreach {net x} {VSS 3 VDDL 5 VGN1 9 HOLD 11 LINE_BASE 13 LINE_TRIM0 15 LINE_TRIM1 17 LINE_TRIM2 19} {
        dict set pins $net [list $x [trunk $net $x]]
    }
    trunk gp4 [expr {($hold_x2 + $x1) / 2.0}]
    trunk gp4 $join_x
    set gp6_y [trunk GP6 [expr {$x1 + 10}] [list [expr {$bar + 0.4}]]]
    via3 [expr {$x1 + 10}] $bar
    trunk GP6 [expr {$x1 + 26}] [list [expr {$bar + 0.4}]]
    via3 [expr {$x1 + 26}] $bar
    set plate_bottom [expr {$plate_y - $c1_side / 2.0 + 1}]
    set vpp_y [trunk VPP [expr {$x1 + 16}] [list $plate_bottom]]
    trunk VPP [expr {$x1 + 22}] [list $plate_bottom]
    trunk gp4 $kick_trunk [list [expr {$bar + 0.3}]]
    via3 $kick_trunk $bar
    rect metal4 [expr {$kick_trunk - 0.5}] [expr {$bar - 0.5}] $kick_x [expr {$bar + 0.5}]
    trunk keep $keep_trunk
    dict set pins GP6 [list [expr {$x1 + 10}] $gp6_y]
    dict set pins VPP [list [expr {$x1 + 16}] $vpp_y]
    dict set pins KICK [list [expr {$kick_stub + 1}] $kick_stub_y]

    # ports
    set index 1
    foreach net {VGN1 KICK HOLD LINE_BASE LINE_TRIM0 LINE_TRIM1 LINE_TRIM2 GP6 VPP VDDL VSS} {
        lassign [dict get $pins $net] x y
        pin $net $index $x $y
        incr index
    }
}

# both blocks side by side, for the datasheet's picture only
proc draw_weylift_core {} {
    load weylift_levelup
    select top cell
    set right [lindex [box values] 2]
    load weylift_core
    box values 0 0 0 0
    getcell weylift_levelup child 0 0
    box values ${right}i 0 ${right}i 0
    box move e 6um
    box move n 20um
    getcell weylift_outpair child 0 0
}

# Only the drawn cells are written, since Magic's empty start-up cell has no name to write.
proc write_views {cell} {
    load $cell
    select top cell
    writeall force $cell {*}[cellname list children $cell]
    gds write $cell
    if {[feedback count] > 0} {
        error "$cell has [feedback count] feedback entries after its GDS write"
    }
}

# Magic ends a script that fails with status 0, so any error is caught here and ends it with status 1.
if {[catch {
    file delete -force build/layout
    file mkdir build/layout
    cd build/layout
    foreach cell {weylift_outpair weylift_levelup weylift_core} {
        draw_$cell
        write_views $cell
    }
} message]} {
    puts stderr "weylift_core.tcl: $message"
    exit 1
}
quit -noprompt
