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

proc write_views {cell} {
    load $cell
    select top cell
    writeall force
    gds write $cell
}

# Magic ends a script that fails with status 0, so any error is caught here and ends it with status 1.
if {[catch {
    file delete -force build/layout
    file mkdir build/layout
    cd build/layout
    foreach cell {weylift_outpair} {
        draw_$cell
        write_views $cell
    }
} message]} {
    puts stderr "weylift_core.tcl: $message"
    exit 1
}
quit -noprompt
