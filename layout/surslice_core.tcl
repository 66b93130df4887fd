# ---------------------------------------------------------------------------
# surslice_core.tcl  drawn core from the kit's device generators
# ---------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/surslice_core.tcl

# ===========================================================================
# Set-up
# ===========================================================================
drc off
snap internal
set out   build/layout
set tmp   $out/devices
file delete -force $tmp
file mkdir $out $tmp
addpath $tmp

# trim array: unit width, units and drivers in each half of groups 0 to 4,
# and the most units drawn as one device
set trim_wunit   0.42
set trim_groups  {1 2 4 8 16}
set trim_drivers {1 2 4 8 16}
set trim_merge   4

# ladder halves and tap capacitors
set ladder_l     42.36
set tapcap_side  24
set tapcap_rows  2

# routing pitches (um)
set track_pitch  0.7
set spine_pitch  0.9
set margin       0.6
set block_gap    3.0

set core_ports {VDD VSS VTOP VFLOOR V75 V25 INP_HI REF_HI INP_LO REF_LO CLKC NB Q_HI Q_LO
    CODE_HI4 CODE_HI3 CODE_HI2 CODE_HI1 CODE_HI0 CODEN_HI4 CODEN_HI3 CODEN_HI2 CODEN_HI1 CODEN_HI0
    CODE_LO4 CODE_LO3 CODE_LO2 CODE_LO1 CODE_LO0 CODEN_LO4 CODEN_LO3 CODEN_LO2 CODEN_LO1 CODEN_LO0
    CAL}

source layout/draw.tcl

set nmos  sky130_fd_pr__nfet_01v8
set nlvt  sky130_fd_pr__nfet_01v8_lvt
set pmos  sky130_fd_pr__pfet_01v8
set plvt  sky130_fd_pr__pfet_01v8_lvt

# ===========================================================================
# Comparator
# ===========================================================================
# Rows are listed as {type w l left gate right}, bottom row first.

# tail: switches between two halves of the current source, each device three
# of the schematic's units
set tail [concat \
    [lrepeat 5 [list $nmos 6 1    VSS NB  NS]] \
    [lrepeat 4 [list $nmos 4 0.15 NS  CLK TAIL]] \
    [lrepeat 5 [list $nmos 6 1    VSS NB  NS]]]

# input pair ABBA between dummies
set pair [list \
    [list $nlvt 4 0.5 VSS  VSS VSS] \
    [list $nlvt 4 0.5 DINP INP TAIL] \
    [list $nlvt 4 0.5 DREF REF TAIL] \
    [list $nlvt 4 0.5 TAIL REF DREF] \
    [list $nlvt 4 0.5 TAIL INP DINP] \
    [list $nlvt 4 0.5 VSS  VSS VSS]]

# The regeneration devices and the precharge sit at the right end, next to
# the spines, with the SR latch to their left, so that DINP, DREF, OUTN and
# OUTP keep short tracks.
set nlatch [list \
    [list $nmos 1    0.15 Q    SETN LQ] \
    [list $nmos 1    0.15 LQ   QB   VSS] \
    [list $nmos 1    0.15 VSS  Q    LQB] \
    [list $nmos 1    0.15 LQB  RSTN QB] \
    [list $nmos 1.68 0.15 SETN SETB VSS] \
    [list $nmos 1.68 0.15 VSS  RSTB RSTN] \
    [list $nmos 0.42 0.15 SETB OUTN VSS] \
    [list $nlvt 2    0.15 OUTN OUTP DINP] \
    [list $nlvt 2    0.15 DREF OUTN OUTP] \
    [list $nmos 0.42 0.15 VSS  OUTP RSTB]]

set platch [list \
    [list $pmos 1    0.15 Q    SETN VDD] \
    [list $pmos 1    0.15 VDD  QB   Q] \
    [list $pmos 1    0.15 QB   Q    VDD] \
    [list $pmos 1    0.15 VDD  RSTN QB] \
    [list $pmos 1.68 0.15 SETN SETB VDD] \
    [list $pmos 1.68 0.15 VDD  RSTB RSTN] \
    [list $plvt 1.26 0.35 SETB OUTN VDD] \
    [list $pmos 1.68 0.15 DINP CLK  VDD] \
    [list $pmos 1.68 0.15 OUTN CLK  VDD] \
    [list $plvt 1.1  0.35 OUTN OUTP VDD] \
    [list $plvt 1.1  0.35 VDD  OUTN OUTP] \
    [list $pmos 1.68 0.15 VDD CLK  OUTP] \
    [list $pmos 1.68 0.15 VDD CLK  DREF] \
    [list $plvt 1.26 0.35 VDD  OUTP RSTB]]

set comparator [stack surslice_comparator [list \
    [list down $tail] \
    [list up   $pair] \
    [list up   $nlatch] \
    [list down $platch]] \
    {Q QB CLK NB INP REF VSS DINP DREF VDD}]

# ===========================================================================
# Trim array
# ===========================================================================
# The DINP halves take the three lower rows (capacitors, switches, pull-ups)
# and the DREF halves mirror them in the three upper rows, so that the two
# integrating nodes each have a channel of their own at the bottom and the
# top edge, and never run side by side. Groups run from 16 units at the left
# to the calibration unit and its dummy at the right.

# unit and calibration lengths of each comparator, as the core netlist sets them
proc trim_lengths {side} {
    set handle [open spice/surslice_core.spice]
    set text [read $handle]
    close $handle
    set text [string map {"\n+" " "} $text]
    if {![regexp "\nXTRM$side \[^\n\]*surslice_trim lunit=(\\S+) lcal=(\\S+)" $text -> lunit lcal]} {
        error "no XTRM$side line with lunit and lcal in spice/surslice_core.spice"
    }
    return [list $lunit $lcal]
}

proc trim_cell {name lunit lcal} {
    global nmos pmos trim_wunit trim_groups trim_drivers trim_merge
    set switch [list $nmos 0.42 0.15]
    set driver [list $pmos 0.42 0.15]
    set rows {{} {} {} {} {} {}}

    # Up to trim_merge copies of a unit are drawn as one device of their
    # whole width, which LVS merges with the schematic's copies, so that the
    # array stays as low as a comparator and DINP and DREF stay short.
    for {set k [expr {[llength $trim_groups] - 1}]} {$k >= 0} {incr k -1} {
        set count [lindex $trim_groups $k]
        set pullups [lindex $trim_drivers $k]
        set pieces [expr {max(1, $count / $trim_merge)}]
        set cap  [list $nmos [expr {$trim_wunit * $count / $pieces}] $lunit]
        set down [list $nmos [expr {0.42 * $count / $pieces}] 0.15]
        set up   [list $pmos [expr {0.42 * $pullups / $pieces}] 0.15]
        lset rows 0 [concat [lindex $rows 0] [lrepeat $pieces [concat $cap  SI$k DINP SI$k]]]
        lset rows 1 [concat [lindex $rows 1] [lrepeat $pieces [concat $down SI$k CN$k VSS]]]
        lset rows 2 [concat [lindex $rows 2] [lrepeat $pieces [concat $up   SI$k CN$k VDD]]]
        lset rows 3 [concat [lindex $rows 3] [lrepeat $pieces [concat $up   VDD C$k SR$k]]]
        lset rows 4 [concat [lindex $rows 4] [lrepeat $pieces [concat $down VSS C$k SR$k]]]
        lset rows 5 [concat [lindex $rows 5] [lrepeat $pieces [concat $cap  SR$k DREF SR$k]]]
    }

    # calibration unit and its dummy
    lset rows 0 [concat [lindex $rows 0] [list [list $nmos $trim_wunit $lcal SH DINP SH]]]
    lset rows 1 [concat [lindex $rows 1] [list [concat $switch SH HALF VSS]]]
    lset rows 2 [concat [lindex $rows 2] [list [concat $driver SH HALF VDD]]]
    lset rows 5 [concat [lindex $rows 5] [list [list $nmos $trim_wunit $lcal VDD DREF VDD]]]

    set ports {HALF}
    for {set k 0} {$k < [llength $trim_groups]} {incr k} {
        lappend ports C$k CN$k
    }
    lappend ports VSS DINP DREF VDD
    return [stack $name [list \
        [list down [lindex $rows 0]] \
        [list up   [lindex $rows 1]] \
        [list down [lindex $rows 2]] \
        [list up   [lindex $rows 3]] \
        [list down [lindex $rows 4]] \
        [list up   [lindex $rows 5]]] $ports]
}

set trim_hi [trim_cell surslice_trim_hi {*}[trim_lengths HI]]
set trim_lo [trim_cell surslice_trim_lo {*}[trim_lengths LO]]

# ===========================================================================
# Ladder and tap capacitors
# ===========================================================================
# Eight half segments, mirrored about the centre so that every segment has
# its centroid there, between two dummies tied to VSS.
set halves [resistor_row surslice_ladder_array sky130_fd_pr__res_high_po_1p41 $ladder_l \
    {VSS VTOP V75 V50 V25 VFLOOR V25 V50 V75 VSS} \
    {VSS N1   N2  N3  N4  N4     N3  N2  N1  VSS}]
set ladder [stack surslice_ladder [list [list cell $halves]] {VTOP V75 V25 VFLOOR VSS}]
set tapcap [mim_bank surslice_tapcap $tapcap_side $tapcap_side $tapcap_rows {V75 V75 V25 V25}]

# ===========================================================================
# NB decoupling
# ===========================================================================
set nbcap [stack surslice_nbcap [list [list up [lrepeat 3 [list $nlvt 10 10 VSS NB VSS]]]] {VSS NB}]

# ===========================================================================
# Core
# ===========================================================================
# Each comparator's spines face its trim, and the top channel keeps every
# integrating node between a supply and its partner.
proc side_names {side} {
    set names [dict create INP INP_$side REF REF_$side CLK CLKC Q Q_$side QB QB_$side \
                   DINP DINP_$side DREF DREF_$side HALF CAL]
    for {set k 0} {$k < 5} {incr k} {
        dict set names C$k  CODE_$side$k
        dict set names CN$k CODEN_$side$k
    }
    return $names
}

load surslice_core
set x 0.0
set pins {}
foreach {cell info mirror names} [list \
        surslice_trim_hi    $trim_hi    0 [side_names HI] \
        surslice_comparator $comparator 1 [side_names HI] \
        surslice_nbcap      $nbcap      0 {} \
        surslice_ladder     $ladder     0 {} \
        surslice_tapcap     $tapcap     0 {} \
        surslice_comparator $comparator 0 [side_names LO] \
        surslice_trim_lo    $trim_lo    1 [side_names LO]] {
    load surslice_core
    set pins [concat $pins [place $cell $info $x 0 $mirror $names]]
    lassign [dict get $info bbox] x1 y1 x2 y2
    puts [format "%-20s %7.2f x %6.2f um" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    set x [expr {$x + $x2 - $x1 + $block_gap}]
}
top_channel $pins $core_ports {VDD DINP_HI DREF_HI VSS DREF_LO DINP_LO V25 V75 NB CAL CLKC}

# ===========================================================================
# Output
# ===========================================================================
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "surslice_core: %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write $out/surslice_core.gds
quit -noprompt
