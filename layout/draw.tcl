# ---------------------------------------------------------------------------
# draw.tcl  device rows, channels and spines for the core
# ---------------------------------------------------------------------------
# Lengths are in um. Magic runs with snap internal, 200 units to the um.

proc iu {um} {
    return [expr {int(round($um * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# ===========================================================================
# Contacts
# ===========================================================================
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# The m2 pad is wider than the track so that its end clears the cut by 0.085.
proc via1 {x y} {
    rect m1   [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.22}]  [expr {$y - 0.15}] [expr {$x + 0.22}]  [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}]  [expr {$y - 0.13}] [expr {$x + 0.13}]  [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2   [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
    rect m3   [expr {$x - 0.17}] [expr {$y - 0.23}] [expr {$x + 0.17}] [expr {$y + 0.23}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect m4   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Saves a cell beside the device cells under its own name, so that getcell
# finds it.
proc keep {name} {
    global tmp
    set here [pwd]
    cd $tmp
    save $name
    cd $here
}

# Outline of the cell being edited, in um.
proc top_bbox {} {
    select top cell
    set bbox {}
    foreach v [box values] {
        lappend bbox [expr {$v / 200.0}]
    }
    return $bbox
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name c $layer
    port make
}

# ===========================================================================
# Devices
# ===========================================================================
proc draw_device {type w l side} {
    set p [sky130::${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 1
    if {$side eq "up"} {
        dict set p topc 1
        dict set p botc 0
    } else {
        dict set p topc 0
        dict set p botc 1
    }
    sky130::${type}_draw $p
}

proc mag_rects {file layer} {
    set handle [open $file]
    set current ""
    set found {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> current]} {
            continue
        }
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                               [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $handle
    return $found
}

# Draws the device once in its own cell and reads back its outline and
# contacts: bbox, ring half-width, source and drain x with strip ends, gate.
proc measure {type w l side} {
    global tmp devinfo
    set key "$type $w $l $side"
    if {[info exists devinfo($key)]} {
        return $devinfo($key)
    }
    set name [string map {sky130_fd_pr__ "" . p} "[lindex $key 0]_w[lindex $key 1]_l[lindex $key 2]_[lindex $key 3]"]
    load $name
    box values 0 0 0 0
    draw_device $type $w $l $side
    set bbox [top_bbox]
    keep $name
    set strips {}
    set gate {}
    foreach r [mag_rects $tmp/$name.mag viali] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        if {abs($xc) < 0.01} {
            set gate [list $xc [expr {($y1 + $y2) / 2.0}]]
        } else {
            lappend strips [list $xc $y1 $y2]
        }
    }
    set strips [lsort -real -index 0 $strips]
    set info [dict create cell $name bbox $bbox ring [expr {[lindex $bbox 2] - 0.18}] \
                  left [lindex $strips 0] right [lindex $strips end] gate $gate]
    set devinfo($key) $info
    return $info
}

# ===========================================================================
# Rows
# ===========================================================================
# A row holds devices of one well, side by side, each in its own guard ring,
# at a pitch where neighbouring rings coincide. "up" puts the gate contacts on
# top and takes source and drain down; "down" is the mirror.

proc row_nets {side devices} {
    set down {}
    set up {}
    if {$side eq "cell"} {
        foreach t [lindex $devices 1] {
            lassign $t net x y direction
            lappend $direction $net
        }
        return [list [track_order [lsort -unique $down]] [track_order [lsort -unique $up]]]
    }
    foreach d $devices {
        lassign $d type w l left gate right
        set tap [expr {[string match *pfet* $type] ? "VDD" : "VSS"}]
        if {$side eq "up"} {
            lappend up $gate
            lappend down $left $right $tap
        } else {
            lappend down $gate
            lappend up $left $right $tap
        }
    }
    return [list [track_order [lsort -unique $down]] [track_order [lsort -unique $up]]]
}

# Within a channel half DINP and DREF sit together between VSS and VDD, so
# that neither integrating node runs beside a switching track the other lacks.
proc track_order {nets} {
    set ordered {}
    foreach net $nets {
        if {[lsearch {VSS DINP DREF VDD} $net] < 0} {
            lappend ordered $net
        }
    }
    foreach net {VSS DINP DREF VDD} {
        if {[lsearch $nets $net] >= 0} {
            lappend ordered $net
        }
    }
    return $ordered
}

proc row_height {side devices} {
    if {$side eq "cell"} {
        return [lindex $devices 2]
    }
    set height 0
    foreach d $devices {
        lassign $d type w l
        lassign [dict get [measure $type $w $l $side] bbox] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    return $height
}

# Width of a row as draw_row places it.
proc row_width {side devices} {
    if {$side eq "cell"} {
        return [lindex $devices 3]
    }
    set x 0.0
    set first 1
    foreach d $devices {
        lassign $d type w l
        set info [measure $type $w $l $side]
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        set ring [dict get $info ring]
        set height_here [expr {$by2 - $by1}]
        if {$first} {
            set cx $ring
        } elseif {abs($height_here - $height_before) < 0.001} {
            set cx [expr {$x + $ring - 0.17}]
        } else {
            set cx [expr {$x + 0.3 + $ring}]
        }
        set height_before $height_here
        set first 0
        set x [expr {$cx + $ring}]
    }
    return $x
}

# Returns the terminals as {net x y direction tap}.
proc draw_row {x0 ybottom side devices} {
    if {$side eq "cell"} {
        lassign $devices name terminals height width llx lly
        getcell $name child [iu $llx] [iu $lly] parent [iu $x0] [iu $ybottom]
        set moved {}
        foreach t $terminals {
            lassign $t net x y direction tap
            lappend moved [list $net [expr {$x0 + $x}] [expr {$ybottom + $y}] $direction $tap]
        }
        return [list $moved [expr {$x0 + $width}]]
    }
    set height [row_height $side $devices]
    set terminals {}
    set x $x0
    set previous {}
    set boundaries {}
    foreach d $devices {
        lassign $d type w l left gate right
        set info [measure $type $w $l $side]
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        set ring [dict get $info ring]
        set tap [expr {[string match *pfet* $type] ? "VDD" : "VSS"}]
        set height_here [expr {$by2 - $by1}]
        if {$previous eq ""} {
            set cx [expr {$x0 + $ring}]
            lappend boundaries [list [expr {$cx - $ring + 0.085}] $tap]
        } elseif {abs($height_here - $height_before) < 0.001} {
            set cx [expr {$x + $ring - 0.17}]
        } else {
            # Rings of unequal height may not partly overlap, so they stand apart.
            set cx [expr {$x + 0.3 + $ring}]
            lappend boundaries [list [expr {$cx - $ring + 0.085}] $tap]
        }
        set height_before $height_here
        if {$side eq "up"} {
            set cy [expr {$ybottom - $by1}]
        } else {
            set cy [expr {$ybottom + $height - $by2}]
        }
        getcell [dict get $info cell] child 0 0 parent [iu $cx] [iu $cy]
        set x [expr {$cx + $ring}]
        lappend boundaries [list [expr {$x - 0.085}] $tap]
        set previous $d

        lassign [dict get $info left] lx ly1 ly2
        lassign [dict get $info right] rx ry1 ry2
        lassign [dict get $info gate] gx gy
        if {$side eq "up"} {
            lappend terminals [list $left  [expr {$cx + $lx}] [expr {$cy + $ly1}] down 0]
            lappend terminals [list $right [expr {$cx + $rx}] [expr {$cy + $ry1}] down 0]
            lappend terminals [list $gate  [expr {$cx + $gx}] [expr {$cy + $gy}] up 0]
        } else {
            lappend terminals [list $left  [expr {$cx + $lx}] [expr {$cy + $ly2}] up 0]
            lappend terminals [list $right [expr {$cx + $rx}] [expr {$cy + $ry2}] up 0]
            lappend terminals [list $gate  [expr {$cx + $gx}] [expr {$cy + $gy}] down 0]
        }
    }

    # well taps at the ring corners
    foreach b $boundaries {
        lassign $b bx net
        if {$side eq "up"} {
            lappend terminals [list $net $bx [expr {$ybottom + 0.265}] down 1]
        } else {
            lappend terminals [list $net $bx [expr {$ybottom + $height - 0.265}] up 1]
        }
    }
    return [list $terminals $x]
}

# ===========================================================================
# Stacks
# ===========================================================================
# Rows are stacked with a routing channel below, between and above them.
# Each channel holds m2 tracks, those for the row above on top and those for
# the row below underneath, so that the m1 drops of the two rows never meet.
# A net with more than one track, or a port, gets an m3 spine right of the
# rows, and ports run up to the top edge. Ports take the spines furthest
# right in the order given, so that DINP and DREF can sit between the two
# supplies and see the same neighbours. Their spines stand three pitches
# apart to keep the integrating nodes' load down.

proc stack {cell rows ports} {
    global track_pitch spine_pitch margin
    set count [llength $rows]

    # nets of each channel
    set upper {}
    set lower {}
    for {set k 0} {$k <= $count} {incr k} {
        set above {}
        set below {}
        if {$k < $count} {
            lassign [lindex $rows $k] side devices
            set above [lindex [row_nets $side $devices] 0]
        }
        if {$k > 0} {
            lassign [lindex $rows [expr {$k - 1}]] side devices
            set below [lindex [row_nets $side $devices] 1]
        }
        lappend upper $above
        lappend lower $below
    }

    # heights
    foreach r $rows {
        lassign $r side devices
        row_height $side $devices
    }
    load $cell
    set y 0.0
    set ybottoms {}
    array set track {}
    for {set k 0} {$k <= $count} {incr k} {
        set tracks [expr {[llength [lindex $upper $k]] + [llength [lindex $lower $k]]}]
        set height [expr {2 * $margin + max($tracks - 1, 0) * $track_pitch}]
        set ty [expr {$y + $height - $margin}]
        foreach net [lindex $upper $k] {
            set track($k,d,$net) $ty
            set ty [expr {$ty - $track_pitch}]
        }
        foreach net [lindex $lower $k] {
            set track($k,u,$net) $ty
            set ty [expr {$ty - $track_pitch}]
        }
        set y [expr {$y + $height}]
        if {$k < $count} {
            lassign [lindex $rows $k] side devices
            lappend ybottoms $y
            set y [expr {$y + [row_height $side $devices]}]
        }
    }
    set top $y

    # rows and drops
    # Rows are aligned on the right, next to the spines, so that short rows
    # get short tracks.
    set widest 0
    foreach r $rows {
        lassign $r side devices
        set widest [expr {max($widest, [row_width $side $devices])}]
    }
    set xmax 0
    array set vias {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $rows $k] side devices
        set x0 [expr {$widest - [row_width $side $devices]}]
        lassign [draw_row $x0 [lindex $ybottoms $k] $side $devices] terminals xend
        set xmax [expr {max($xmax, $xend)}]
        foreach t $terminals {
            lassign $t net x ytip direction tap
            if {$direction eq "down"} {
                set ty $track($k,d,$net)
                set id "$k,d,$net"
                set y2 [expr {$ytip + ($tap ? 0.145 : 0.0)}]
                rect m1 [expr {$x - 0.115}] $ty [expr {$x + 0.115}] $y2
            } else {
                set ty $track([expr {$k + 1}],u,$net)
                set id "[expr {$k + 1}],u,$net"
                set y1 [expr {$ytip - ($tap ? 0.145 : 0.0)}]
                rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $ty
            }
            # Magic checks the li area in this cell alone, so the pad runs
            # along the ring segment under it.
            if {$tap} {
                mcon $x $ytip
                set along [expr {$direction eq "down" ? 0.255 : -0.255}]
                rect li [expr {$x - 0.085}] [expr {$ytip - 0.085}] [expr {$x + 0.085}] [expr {$ytip + $along}]
            }
            via1 $x $ty
            lappend vias($id) $x
        }
    }

    # spines
    set spinenets {}
    foreach id [array names vias] {
        set net [lindex [split $id ,] 2]
        lappend count_of($net) $id
    }
    foreach net [lsort [array names count_of]] {
        if {[llength $count_of($net)] > 1 && [lsearch $ports $net] < 0} {
            lappend spinenets $net
        }
    }
    set spinenets [concat $spinenets $ports]

    # Each spine stands over the middle of its own terminals, so that no
    # track runs further than its net needs; spines too close are pushed
    # right, and DINP and DREF keep a wider gap.
    set wanted {}
    foreach net $spinenets {
        set xs {}
        foreach id [array names vias] {
            if {[lindex [split $id ,] 2] eq $net} {
                set xs [concat $xs $vias($id)]
            }
        }
        set xs [lsort -real $xs]
        lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
    }
    array set spine {}
    set last -1e9
    set last_wide 0
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net x
        set wide [expr {[lsearch {DINP DREF} $net] >= 0}]
        set gap [expr {(1 + 2 * max($wide, $last_wide)) * $spine_pitch}]
        set x [expr {max($x, $last + $gap)}]
        set spine($net) $x
        set last $x
        set last_wide $wide
    }

    # tracks
    # DINP and DREF tracks of one channel half span the same length, so that
    # the two integrating nodes carry the same wire load.
    foreach id [array names vias] {
        set xs [lsort -real $vias($id)]
        set span($id) [list [lindex $xs 0] [lindex $xs end]]
    }
    foreach id [array names vias] {
        lassign [split $id ,] k half net
        set partner [string map {DINP DREF DREF DINP} $net]
        if {[lsearch {DINP DREF} $net] >= 0 && [info exists span($k,$half,$partner)]} {
            lassign $span($id) a1 a2
            lassign $span($k,$half,$partner) b1 b2
            set span($id) [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
        }
    }
    foreach id [array names vias] {
        lassign [split $id ,] k half net
        set ty $track($id)
        set x1 [expr {[lindex $span($id) 0] - 0.2}]
        set x2 [expr {[lindex $span($id) 1] + 0.2}]
        if {[info exists spine($net)]} {
            set x1 [expr {min($x1, $spine($net) - 0.25)}]
            set x2 [expr {max($x2, $spine($net) + 0.25)}]
            via2 $spine($net) $ty
            lappend spine_y($net) $ty
        }
        rect m2 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
    }
    # DINP and DREF spines start at the lower of the two, so that both
    # integrating nodes carry the same riser.
    foreach net $spinenets {
        set ys [lsort -real $spine_y($net)]
        set partner [string map {DINP DREF DREF DINP} $net]
        if {$partner ne $net && [info exists spine_y($partner)]} {
            set ys [lsort -real [concat $ys $spine_y($partner)]]
        }
        set y1 [expr {[lindex $ys 0] - 0.25}]
        set y2 [expr {[lindex $ys end] + 0.25}]
        if {[lsearch $ports $net] >= 0} {
            set y2 [expr {$top + 1.0}]
        }
        set x $spine($net)
        rect m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    }

    # ports on the spine tops
    set pins {}
    foreach net $ports {
        set x $spine($net)
        label_port $net m3 [expr {$x - 0.17}] [expr {$top + 0.4}] [expr {$x + 0.17}] [expr {$top + 1.0}]
        lappend pins $net $x
    }
    keep [cellname list self]
    return [dict create bbox [top_bbox] pins $pins]
}

# ===========================================================================
# Placement in the top cell
# ===========================================================================
# Places a block with its bbox lower-left at (x, y), mirrored left to right
# when asked, and returns its pins as {net x ytop} under the core's names.
proc place {name info x y {mirror 0} {rename {}}} {
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    getcell $name child [iu $bx1] [iu $by1] parent [iu $x] [iu $y]
    if {$mirror} {
        sideways
    }
    set pins {}
    foreach {net px} [dict get $info pins] {
        if {$mirror} {
            set px [expr {$x + $bx2 - $px}]
        } else {
            set px [expr {$x + $px - $bx1}]
        }
        if {[dict exists $rename $net]} {
            set net [dict get $rename $net]
        }
        lappend pins [list $net $px [expr {$y + $by2 - $by1}]]
    }
    return $pins
}

# ===========================================================================
# Passive arrays
# ===========================================================================
# Resistors side by side in one guard ring. top and bottom name the net on
# each end, left to right. Returns a row for stack.
proc resistor_row {name type l top bottom} {
    global tmp
    load $name
    box values 0 0 0 0
    set p [sky130::${type}_defaults]
    dict set p l $l
    dict set p nx [llength $top]
    sky130::${type}_draw $p
    select top cell
    lassign [box values] x1 y1 x2 y2
    set llx [expr {$x1 / 200.0}]
    set lly [expr {$y1 / 200.0}]
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    keep $name

    set upper {}
    set lower {}
    foreach r [mag_rects $tmp/$name.mag viali] {
        lassign $r rx1 ry1 rx2 ry2
        set pad [list [expr {($rx1 + $rx2) / 2.0 - $llx}] [expr {($ry1 + $ry2) / 2.0 - $lly}]]
        if {$ry1 > 0} {
            lappend upper $pad
        } else {
            lappend lower $pad
        }
    }
    set terminals {}
    foreach pad [lsort -real -index 0 $upper] net $top {
        lappend terminals [list $net {*}$pad up 0]
    }
    foreach pad [lsort -real -index 0 $lower] net $bottom {
        lappend terminals [list $net {*}$pad down 0]
    }
    lappend terminals [list VSS 0.265 0.265 down 1]
    lappend terminals [list VSS [expr {$width - 0.265}] 0.265 down 1]
    return [list $name $terminals $height $width $llx $lly]
}

# MIM capacitors in columns, one column a net. Bottom plates (m3) are all
# joined; top plates are joined by an m4 strap down the left of each column.
# Pins rise above the bank as m3.
proc mim_bank {name w l rows nets} {
    global tmp
    set unit mim_w[string map {. p} $w]_l[string map {. p} $l]
    load $unit
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    select top cell
    lassign [box values] x1 y1 x2 y2
    keep $unit
    set halfw [expr {$x2 / 200.0}]
    set halfh [expr {$y2 / 200.0}]
    set top_plate [expr {[lindex [lindex [mag_rects $tmp/$unit.mag mimcapcontact] 0] 0] + 0.0}]

    load $name
    set pitch_x [expr {2 * $halfw + 1.2}]
    set pitch_y [expr {2 * $halfh + 0.5}]
    set columns [llength $nets]
    set bank_top [expr {$rows * $pitch_y - 0.5 + 2.5}]
    set pins {}
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$c * $pitch_x + $halfw}]
        for {set r 0} {$r < $rows} {incr r} {
            set yc [expr {$r * $pitch_y + $halfh}]
            getcell $unit child 0 0 parent [iu $xc] [iu $yc]
            if {$r > 0} {
                rect m3 [expr {$xc - $halfw}] [expr {$yc - $halfh - 0.5}] [expr {$xc + $halfw}] [expr {$yc - $halfh}]
            }
        }
        if {$c > 0} {
            rect m3 [expr {$xc - $halfw - 1.2}] 0 [expr {$xc - $halfw}] [expr {$rows * $pitch_y - 0.5}]
        }
        set sx [expr {$xc + $top_plate + 0.3}]
        rect m4 $sx 0.4 [expr {$sx + 2.0}] [expr {$bank_top - 0.3}]
        set vx [expr {$sx + 1.0}]
        via3 $vx [expr {$bank_top - 0.5}]
        rect m3 [expr {$vx - 0.2}] [expr {$bank_top - 0.7}] [expr {$vx + 0.2}] $bank_top
        lappend pins [lindex $nets $c] $vx
    }
    set gx [expr {$halfw + 4.0}]
    rect m3 [expr {$gx - 0.2}] [expr {$rows * $pitch_y - 1.0}] [expr {$gx + 0.2}] $bank_top
    lappend pins VSS $gx
    keep [cellname list self]
    return [dict create bbox [top_bbox] pins $pins]
}

# ===========================================================================
# Top channel
# ===========================================================================
# Pins of the placed blocks, {net x ytop}, rise on m3 to one m2 track a net
# above the highest block, bottom track first in the order given. Nets met
# once are labelled on their own pin.
proc top_channel {pins ports order} {
    global track_pitch
    set base 0
    foreach p $pins {
        set base [expr {max($base, [lindex $p 2])}]
    }
    foreach p $pins {
        lappend xs([lindex $p 0]) [lindex $p 1]
    }
    set ty [expr {$base + 1.0}]
    set nets $order
    foreach net [lsort [array names xs]] {
        if {[lsearch $nets $net] < 0} {
            lappend nets $net
        }
    }
    foreach net $nets {
        if {[llength $xs($net)] < 2} {
            continue
        }
        set track($net) $ty
        set ty [expr {$ty + $track_pitch}]
    }
    set stub_top [expr {$ty + 0.3}]
    foreach p $pins {
        lassign $p net x ytop
        if {[info exists track($net)]} {
            rect m3 [expr {$x - 0.17}] [expr {$ytop - 0.3}] [expr {$x + 0.17}] [expr {$track($net) + 0.23}]
            via2 $x $track($net)
        } elseif {[lsearch $ports $net] >= 0} {
            label_port $net m3 [expr {$x - 0.17}] [expr {$ytop - 0.6}] [expr {$x + 0.17}] $ytop
        }
    }
    foreach net [array names track] {
        set sorted [lsort -real $xs($net)]
        set x1 [expr {[lindex $sorted 0] - 0.25}]
        set x2 [expr {[lindex $sorted end] + 0.25}]
        rect m2 $x1 [expr {$track($net) - 0.15}] $x2 [expr {$track($net) + 0.15}]
        if {[lsearch $ports $net] >= 0} {
            label_port $net m2 $x1 [expr {$track($net) - 0.15}] [expr {$x1 + 0.6}] [expr {$track($net) + 0.15}]
        }
    }
}
