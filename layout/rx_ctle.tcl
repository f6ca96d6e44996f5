# rx_ctle layout

# device sizes, as in the schematic
set tail_w 450
set tail_l 3
set tail_nf 12
set pair_w 448
set pair_l 0.18
set pair_nf 28
set gate_resistor_w 0.69
set gate_resistor_l 7
set cascode_w 192
set cascode_l 0.18
set cascode_nf 12
set mirror_w 75
set mirror_l 3
set mirror_nf 2
set sink_w 15
set sink_l 4
set sink_nf 5
set reference_w 6
set reference_l 4
set reference_nf 2
set trim_switch_w 8
set trim_switch_l 0.15
set trim_switch_nf 2
set large_switch_w 120
set large_switch_l 0.15
set large_switch_nf 8
set small_switch_w 16
set small_switch_l 0.15
set small_switch_nf 2
set logic_p_w 1
set logic_n_w 0.42
set logic_l 0.15
set load_w 1.41
set load_l 32
set rs_w 0.69
set rsa_l 39.67
set rs0_l 12.32
set rs1_l 23.79
set rs2_l 46.73
set rsb_l 39.67
set cs_large_w 24.6
set cs_large_units 4
set cs_small_w 13.3

# The arrangement is fixed: the pair, the cascodes and the tails are split
# in halves in ABBA rows, and each load, rsa, rs2 and rsb is drawn as two
# straight segments in series.

# One finger a slot: A is xmbp, B is xmbn, D a dummy. With five fingers each
# no mirror pattern exists, so this one puts both centroids on the dummy.
set sink_slots {A B B A B D A A B A B}

# spacing and wire widths, in um
set well_gap 2.0
set ring_gap 1.2
set mim_gap 1.6
set trunk_clearance 1.5
set label_reach 1.5
set row_margin 0.9
set bus_width 0.5
set bus_pitch 1.0
set wire_width 0.4
set trunk_width 0.5
set trunk_pitch 1.0
set band_gap 0.5
set band_most 1.0

drc off
units internal
snap internal
box values 0 0 1um 1um
set unit [lindex [box values] 2]
proc um {microns} {
    global unit
    return [expr {int(round($microns * $unit))}]
}

cellname create rx_ctle
load rx_ctle
select top cell

# Magic refuses a device on an exact copy of itself, so each one is generated
# at its own spot first.
set parked 0

set scratch [file normalize build/gds/rx_ctle.cells]
file delete -force $scratch
file mkdir $scratch

# Place one generated device and check what the generator kept, because it
# clamps sizes out of range without a word.
proc device {name type expected args} {
    global parked
    load rx_ctle
    select top cell
    incr parked [um 200]
    box values $parked [um -1000] $parked [um -1000]
    magic::gencell sky130::$type $name {*}$args
    set cell [instance list celldef $name]
    set stored [cellname list property $cell parameters]
    dict for {key value} $expected {
        if {abs([dict get $stored $key] - $value) > 1e-6} {
            error "$name: $key is [dict get $stored $key], $value was asked"
        }
    }
    return $cell
}

proc whole {count parts what} {
    if {$count % $parts != 0} {
        error "$what: $count does not split into $parts equal parts"
    }
    return [expr {$count / $parts}]
}

# Read a generated cell's rectangles by layer from a scratch copy of it.
proc shapes {cell} {
    global scratch shape_cache
    if {![info exists shape_cache($cell)]} {
        cellname filepath $cell $scratch
        load $cell
        save
        load rx_ctle
        set file [open $scratch/$cell.mag]
        set found [dict create]
        set layer ""
        foreach line [split [read $file] "\n"] {
            if {[regexp {^<< (\S+) >>} $line -> layer]} {
                continue
            }
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
                dict lappend found $layer [list $x1 $y1 $x2 $y2]
            }
        }
        close $file
        set shape_cache($cell) $found
    }
    return $shape_cache($cell)
}

proc layer_rects {cell layers} {
    set found {}
    set all [shapes $cell]
    foreach layer $layers {
        if {[dict exists $all $layer]} {
            lappend found {*}[dict get $all $layer]
        }
    }
    return $found
}

# Merge rectangles that share their x extent and touch into columns, sorted
# from left to right and from bottom to top.
proc columns {rects} {
    set merged {}
    foreach rect [lsort -integer -index 1 [lsort -integer -index 0 $rects]] {
        lassign $rect x1 y1 x2 y2
        set joined 0
        for {set i 0} {$i < [llength $merged]} {incr i} {
            lassign [lindex $merged $i] a1 b1 a2 b2
            if {$a1 == $x1 && $a2 == $x2 && $y1 <= $b2 && $y2 >= $b1} {
                lset merged $i [list $a1 [expr {min($b1, $y1)}] $a2 [expr {max($b2, $y2)}]]
                set joined 1
                break
            }
        }
        if {!$joined} {
            lappend merged $rect
        }
    }
    return [lsort -integer -index 0 [lsort -integer -index 1 $merged]]
}

proc fixed {cell} {
    return [cellname list property $cell FIXED_BBOX]
}

proc bbox_of {cell} {
    load $cell
    select top cell
    set area [select bbox]
    select clear
    load rx_ctle
    return $area
}

# Move an instance so that a corner of its cell's box lands at x y; the box
# is the guard ring's centre line (FIXED_BBOX) or the cell's bounding box.
proc place {name x y {frame fixed}} {
    global origin
    set cell [instance list celldef $name]
    lassign [bbox_of $cell] bx1 by1
    if {$frame eq "fixed"} {
        lassign [fixed $cell] fx1 fy1
    } else {
        lassign [list $bx1 $by1] fx1 fy1
    }
    select cell $name
    box values {*}[select bbox]
    move to [expr {$x - $fx1 + $bx1}] [expr {$y - $fy1 + $by1}]
    select clear
    set origin($name) [list [expr {$x - $fx1}] [expr {$y - $fy1}]]
}

proc shift {name rects} {
    global origin
    lassign $origin($name) dx dy
    set moved {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend moved [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $moved
}

proc ring {name} {
    return [lindex [shift $name [list [fixed [instance list celldef $name]]]] 0]
}

proc width_of {cell} {
    lassign [fixed $cell] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc height_of {cell} {
    lassign [fixed $cell] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# Describe a placed transistor: its source and drain strips, left to right,
# and its gate contacts above and below the diffusion.
proc transistor {name} {
    set cell [instance list celldef $name]
    set strips [shift $name [columns [layer_rects $cell {pdiffc ndiffc}]]]
    set pads [shift $name [columns [layer_rects $cell polycont]]]
    set middle [expr {([lindex $strips 0 1] + [lindex $strips 0 3]) / 2}]
    set top {}
    set bottom {}
    foreach pad $pads {
        if {[lindex $pad 1] > $middle} {
            lappend top $pad
        } else {
            lappend bottom $pad
        }
    }
    return [dict create strips $strips top $top bottom $bottom ring [ring $name]]
}

# Describe a placed resistor: the top and bottom head of each segment, left
# to right.
proc resistor {name} {
    set cell [instance list celldef $name]
    set heads [shift $name [columns [layer_rects $cell xpolycontact]]]
    set segments {}
    foreach x [lsort -unique -integer [lmap head $heads {lindex $head 0}]] {
        set column [lsort -integer -index 1 [lmap head $heads {
            if {[lindex $head 0] != $x} continue
            set head
        }]]
        lappend segments [dict create top [lindex $column end] bottom [lindex $column 0]]
    }
    return [dict create segments $segments ring [ring $name]]
}

proc centre_x {rect} {
    return [expr {([lindex $rect 0] + [lindex $rect 2]) / 2}]
}

proc centre_y {rect} {
    return [expr {([lindex $rect 1] + [lindex $rect 3]) / 2}]
}

# drawing primitives, in internal units
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc grown {layer x1 y1 x2 y2 axis} {
    set grow [um 0.05]
    set dx [expr {$axis eq "v" ? 0 : $grow}]
    set dy [expr {$axis eq "h" ? 0 : $grow}]
    rect $layer [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# Draw a via over an area at least its minimum size. The metal below grows
# along one axis and the metal above along another (h, v or all), which the
# directional enclosure rules need.
proc via {type x1 y1 x2 y2 {below h} {above all}} {
    lassign [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type] lower upper
    set least [um [dict get {via1 0.26 via2 0.28 via3 0.32} $type]]
    if {$x2 - $x1 < $least} {
        set x1 [expr {($x1 + $x2 - $least) / 2}]
        set x2 [expr {$x1 + $least}]
    }
    if {$y2 - $y1 < $least} {
        set y1 [expr {($y1 + $y2 - $least) / 2}]
        set y2 [expr {$y1 + $least}]
    }
    grown $lower $x1 $y1 $x2 $y2 $below
    grown $upper $x1 $y1 $x2 $y2 $above
    rect $type $x1 $y1 $x2 $y2
}

proc via_at {type x y {below h} {above all}} {
    via $type $x $y $x $y $below $above
}

# Stack vias from metal1 up to another metal at one point.
proc stack {x y top {below h}} {
    via_at via1 $x $y $below all
    if {$top in {metal3 metal4}} {
        via_at via2 $x $y all all
    }
    if {$top eq "metal4"} {
        via_at via3 $x $y all all
    }
}

proc vertical {layer x y1 y2 {width 0}} {
    global wire_width
    if {$width == 0} {
        set width $wire_width
    }
    set half [expr {[um $width] / 2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 {width 0}} {
    global wire_width
    if {$width == 0} {
        set width $wire_width
    }
    set half [expr {[um $width] / 2}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# generate the devices
set pair_half_nf [whole $pair_nf 2 "pair fingers"]
set cascode_half_nf [whole $cascode_nf 2 "cascode fingers"]
set tail_half_nf [whole $tail_nf 2 "tail fingers"]
set mirror_half_nf [whole $mirror_nf 2 "mirror fingers"]
set reference_half_nf [whole $reference_nf 2 "bleed reference fingers"]
set pair_finger [expr {double($pair_w) / $pair_nf}]
set cascode_finger [expr {double($cascode_w) / $cascode_nf}]
set tail_finger [expr {double($tail_w) / $tail_nf}]
set mirror_finger [expr {double($mirror_w) / $mirror_nf}]
set sink_finger [expr {double($sink_w) / $sink_nf}]
set reference_finger [expr {double($reference_w) / $reference_nf}]
set trim_switch_finger [expr {double($trim_switch_w) / $trim_switch_nf}]
set large_switch_finger [expr {double($large_switch_w) / $large_switch_nf}]
set small_switch_finger [expr {double($small_switch_w) / $small_switch_nf}]
if {[llength [lsearch -all $sink_slots A]] != $sink_nf || [llength [lsearch -all $sink_slots B]] != $sink_nf} {
    error "sink slots do not hold $sink_nf fingers of each sink"
}

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
set ring_metal {viagl 100 viagr 100}

proc mos {name type w l nf args} {
    global ring_metal
    return [device $name $type [dict create w $w l $l nf $nf] -spice w [expr {$w * $nf}] l $l nf $nf guard 1 {*}$ring_metal {*}$args]
}

# tail row: mirror halves at the ends, tails ABBA
set tail_row {mirror_left tail_a_left tail_b_left tail_b_right tail_a_right mirror_right}
foreach name {mirror_left mirror_right} {
    mos $name $pfet $mirror_finger $mirror_l $mirror_half_nf botc 0
}
foreach name {tail_a_left tail_b_left tail_b_right tail_a_right} {
    mos $name $pfet $tail_finger $tail_l $tail_half_nf botc 0
}

# pair and cascode rows: dummy, A, B, B, A, dummy
set pair_row {pair_dummy_left pair_a_left pair_b_left pair_b_right pair_a_right pair_dummy_right}
set cascode_row {cascode_dummy_left cascode_a_left cascode_b_left cascode_b_right cascode_a_right cascode_dummy_right}
foreach name $pair_row {
    mos $name $pfet $pair_finger $pair_l $pair_half_nf
}
foreach name $cascode_row {
    mos $name $pfet $cascode_finger $cascode_l $cascode_half_nf
}

# sink row: reference halves at the ends
set sink_row [list reference_left]
set index 0
foreach kind $sink_slots {
    lappend sink_row sink_$index
    incr index
}
lappend sink_row reference_right
foreach name {reference_left reference_right} {
    mos $name $nfet $reference_finger $reference_l $reference_half_nf botc 0
}
for {set i 0} {$i < [llength $sink_slots]} {incr i} {
    mos sink_$i $nfet $sink_finger $sink_l 1 botc 0
}

# switches
foreach name {switch_0 switch_1 switch_2} {
    mos $name $pfet $trim_switch_finger $trim_switch_l $trim_switch_nf viagl 0 viagr 0 viagt 100
}
mos switch_large $pfet $large_switch_finger $large_switch_l $large_switch_nf viagl 0 viagr 0 viagt 100
mos switch_small $pfet $small_switch_finger $small_switch_l $small_switch_nf viagl 0 viagr 0 viagt 100

# gate logic for the large switch, a NOR and an inverter
set logic_p_row {nor_p_test nor_p_range inverter_p}
set logic_n_row {nor_n_test nor_n_range inverter_n}
foreach name $logic_p_row {
    mos $name $pfet $logic_p_w $logic_l 1 botc 0
}
foreach name $logic_n_row {
    mos $name $nfet $logic_n_w $logic_l 1 topc 0
}

# resistors, one generated cell a resistor with its segments side by side,
# and both loads in one cell
proc resistor_cell {name w length segments type args} {
    set l [expr {double($length) / $segments}]
    return [device $name $type [dict create w $w l $l nx $segments] w $w l $l nx $segments guard 1 viagb 100 {*}$args]
}
set high_po sky130_fd_pr__res_high_po
resistor_cell load $load_w [expr {2 * $load_l}] 4 ${high_po}_1p41
foreach {name segments} {rsa 2 rs0 1 rs1 1 rs2 2 rsb 2} {
    resistor_cell $name $rs_w [set ${name}_l] $segments ${high_po}_0p69
}

# gate resistor on INN
# Its ring contact is on top, because its gate head at the bottom drops to GATEN.
resistor_cell rgn $gate_resistor_w $gate_resistor_l 1 ${high_po}_0p69 viagb 0 viagt 100

# degeneration capacitor, the large part's units stacked
set mim sky130_fd_pr__cap_mim_m3_1
device cs_large $mim [dict create w $cs_large_w l $cs_large_w ny $cs_large_units] w $cs_large_w l $cs_large_w ny $cs_large_units
device cs_small $mim [dict create w $cs_small_w l $cs_small_w ny 1] w $cs_small_w l $cs_small_w ny 1

# Place a row of devices left to right, centred on x = 0, sharing the guard
# ring within a group and leaving a gap between groups.
proc row {names groups y gap} {
    set total 0
    set previous ""
    foreach name $names group $groups {
        if {$previous ne "" && $group ne $previous} {
            incr total [um $gap]
        }
        incr total [width_of [instance list celldef $name]]
        set previous $group
    }
    set x [expr {-$total / 2}]
    set previous ""
    foreach name $names group $groups {
        if {$previous ne "" && $group ne $previous} {
            incr x [um $gap]
        }
        place $name $x $y
        incr x [width_of [instance list celldef $name]]
        set previous $group
    }
}

proc row_height {names} {
    return [height_of [instance list celldef [lindex $names 0]]]
}

# vertical plan, from the sink row up
set margin [um $row_margin]
set half_bus [expr {[um $bus_width] / 2}]
set sink_y 0
row $sink_row [lrepeat [llength $sink_row] 0] $sink_y $ring_gap
set bus(bleed) [expr {$sink_y + [row_height $sink_row] + $margin + $half_bus}]
set bus(VSS) [expr {$bus(bleed) + [um $bus_pitch]}]
set cascode_y [expr {$bus(VSS) + $half_bus + $margin}]
row $cascode_row {0 0 1 1 2 2} $cascode_y $well_gap
set bus(GATEN) [expr {$cascode_y + [row_height $cascode_row] + $margin + $half_bus}]
set pair_y [expr {$bus(GATEN) + $half_bus + $margin}]
row $pair_row {0 0 1 1 2 2} $pair_y $well_gap
set bus(INP) [expr {$pair_y + [row_height $pair_row] + $margin + $half_bus}]
set track_y $bus(INP)
foreach net {sourcea sourceb tap1 tap4} {
    incr track_y [um $bus_pitch]
    set track($net) $track_y
}
set band_y [expr {$track_y + $half_bus + $margin}]

# Place the gate resistor at the right end of the pair row, with its top where
# a centred 10 um resistor would have it, because a lower ring contact would
# meet the pair's drain bands on metal2.
set gate_resistor_y [expr {$pair_y + ([row_height $pair_row] - [height_of [instance list celldef rgn]]) / 2 + [um [expr {(10 - $gate_resistor_l) / 2.0}]]}]
lassign [ring pair_dummy_right] x1 y1 x2
place rgn [expr {$x2 + [um $ring_gap]}] $gate_resistor_y

# middle band: Rs and Cs symmetric about x = 0, the small part of Cs under
# the large one, the trim segments and switches on the right
set cs_width 0
foreach name {cs_large cs_small} {
    lassign [bbox_of [instance list celldef $name]] cx1 cy1 cx2 cy2
    set cs_size($name) [list [expr {$cx2 - $cx1}] [expr {$cy2 - $cy1}]]
    set cs_width [expr {max($cs_width, $cx2 - $cx1)}]
}
place cs_small [expr {-[lindex $cs_size(cs_small) 0] / 2}] $band_y bbox
set cs_large_y [expr {$band_y + [lindex $cs_size(cs_small) 1] + [um $mim_gap]}]
place cs_large [expr {-[lindex $cs_size(cs_large) 0] / 2}] $cs_large_y bbox
set cs_left [expr {-$cs_width / 2}]
set cs_right [expr {$cs_width / 2}]
place rsa [expr {$cs_left - [um $mim_gap] - [width_of [instance list celldef rsa]]}] $band_y
place rsb [expr {$cs_right + [um $mim_gap]}] $band_y
lassign [ring rsb] x1 y1 x2
set x $x2
foreach name {rs0 rs1 rs2} {
    incr x [um $ring_gap]
    place $name $x $band_y
    incr x [width_of [instance list celldef $name]]
}

# Place a Cs switch at y or higher, so that the band of its plate net, the
# lower of its two, faces a bottom plate strip of its part of Cs.
proc land {name cap x y} {
    place $name $x $y
    set strips [dict get [transistor $name] strips]
    set low [tcl::mathfunc::max {*}[lmap strip $strips {lindex $strip 1}]]
    set high [tcl::mathfunc::min {*}[lmap strip $strips {lindex $strip 3}]]
    set band [expr {$low + ($high - $low) / 4}]
    set margin [um 0.6]
    foreach strip [lsort -integer -index 1 [shift $cap [layer_rects [instance list celldef $cap] via3]]] {
        lassign $strip x1 y1 x2 y2
        if {$band + $margin <= $y2 - $margin} {
            place $name $x [expr {$y + max(0, $y1 + $margin - ($band - $margin))}]
            return
        }
    }
    error "$name: no bottom plate strip of $cap at or above its band"
}

# Each switch sits beside its own part of Cs, so that the bottom plate
# reaches it in a straight metal4 run: the small one low, the trim row
# above it, and the large one above the trim row's gate labels.
set switch_x [expr {$x + [um $ring_gap]}]
land switch_small cs_small $switch_x [expr {$band_y + [um $ring_gap]}]
set switch_row_y [expr {max([lindex [ring rs0] 3] + [um $ring_gap], [lindex [ring switch_small] 3] + [um $well_gap])}]
set x $switch_x
foreach name {switch_0 switch_1 switch_2} {
    place $name $x $switch_row_y
    incr x [width_of [instance list celldef $name]]
}
set switch_top [lindex [ring switch_0] 3]
land switch_large cs_large $switch_x [expr {$switch_top + [um $label_reach] + [um $well_gap]}]

# The logic rows sit above the large switch and right of every switch, so
# that TEST_EN can rise past the switches in metal3 beside them.
set logic_x $switch_x
foreach name {switch_small switch_large switch_2} {
    set logic_x [expr {max($logic_x, [lindex [ring $name] 2] + [um $trunk_clearance])}]
}
set logic_y [expr {[lindex [ring switch_large] 3] + [um $well_gap]}]
set x $logic_x
foreach name $logic_p_row {
    place $name $x $logic_y
    incr x [width_of [instance list celldef $name]]
}
set logic_n_y [expr {[lindex [ring nor_p_test] 3] + [um $well_gap]}]
set x $logic_x
foreach name $logic_n_row {
    place $name $x $logic_n_y
    incr x [width_of [instance list celldef $name]]
}
set logic_top [expr {[lindex [ring nor_n_test] 3] + [um $label_reach]}]

set band_top [expr {max($logic_top, $cs_large_y + [lindex $cs_size(cs_large) 1])}]
foreach name {rsa rsb rs0 rs1 rs2 switch_0 switch_large} {
    set band_top [expr {max($band_top, [lindex [ring $name] 3])}]
}

# tail row above
set tail_y [expr {$band_top + [um $well_gap]}]
row $tail_row [lrepeat 6 0] $tail_y $well_gap
set bus(VBP) [expr {$tail_y + [row_height $tail_row] + $margin + $half_bus}]

# Trunks are metal3 columns. On the left they run close to the pair and
# cascode rows, with the loads just outside them, so that the output trunks
# stay short; on the right they run outside everything.
lassign [ring pair_dummy_left] x1
set x [expr {$x1 - [um $trunk_clearance]}]
foreach net {draina sourcea VSS OUTN} {
    lappend trunk_x($net) $x
    incr x -[um $trunk_pitch]
}
incr x -[um $trunk_pitch]
lappend trunk_x(OUTP) $x
place load [expr {$x - [um $trunk_clearance] - [width_of [instance list celldef load]]}] $cascode_y
select top cell
lassign [select bbox] left_edge bottom_edge right_edge top_edge
select clear
set x [expr {$right_edge + [um $trunk_clearance]}]
foreach net {drainb sourceb bleed VDD VSS} {
    lappend trunk_x($net) $x
    incr x [um $trunk_pitch]
}

# Register a metal2 run of a net that reaches its trunks at height y1 to y2,
# and return the run's x extent widened to the trunks.
proc reach {net y1 y2 left right {type via2}} {
    global trunk_x trunk_taps trunk_width
    if {[info exists trunk_x($net)]} {
        foreach x $trunk_x($net) {
            set left [expr {min($left, $x - [um $trunk_width])}]
            set right [expr {max($right, $x + [um $trunk_width])}]
        }
        lappend trunk_taps($net) [list $y1 $y2 $type]
    }
    return [list $left $right]
}

# nets of each transistor: even strips, odd strips, gate and guard ring
proc nets {name even odd gate ring_net {role device}} {
    global slot
    set slot($name) [dict create even $even odd $odd gate $gate ring $ring_net role $role]
}
foreach side {left right} {
    nets mirror_$side VDD bleed VBP VDD
    nets tail_a_$side VDD sourcea VBP VDD
    nets tail_b_$side VDD sourceb VBP VDD
    nets pair_dummy_$side sourcea sourcea sourcea sourcea dummy
    nets pair_a_$side sourcea draina INP sourcea
    nets pair_b_$side sourceb drainb GATEN sourceb
    nets cascode_dummy_$side draina draina draina draina dummy
    nets cascode_a_$side draina OUTN VSS draina
    nets cascode_b_$side drainb OUTP VSS drainb
    nets reference_$side VSS bleed bleed VSS diode
}
set index 0
foreach kind $sink_slots {
    switch $kind {
        A {nets sink_$index VSS OUTP bleed VSS}
        B {nets sink_$index VSS OUTN bleed VSS}
        D {nets sink_$index VSS VSS VSS VSS dummy}
    }
    incr index
}
nets switch_0 tap1 tap2 TRIM0 VDD
nets switch_1 tap3 tap2 TRIM1 VDD
nets switch_2 tap3 tap4 TRIM2 VDD
nets switch_large sourceb bignode BIGOFF VDD
nets switch_small sourceb smallnode TEST_EN VDD

# Pair each strip with its net. Strips count from the outer end of the row,
# so the right half of a row mirrors the left.
proc strip_nets {name} {
    global slot
    set info [transistor $name]
    set strips [dict get $info strips]
    set mirrored [expr {[centre_x [dict get $info ring]] > 0}]
    set count [llength $strips]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set index [expr {$mirrored ? $count - 1 - $i : $i}]
        lappend result [lindex $strips $i] [dict get $slot($name) [expr {$index % 2 ? "odd" : "even"}]]
    }
    return $result
}

# Run a metal2 band for each net across the strips of a row, from the
# bottom up, with a via on every strip and guard ring side of its net.
proc bands {names nets {extra {}}} {
    global slot band_gap band_most
    set low -1000000000
    set high 1000000000
    set strips {}
    set sides {}
    foreach name $names {
        foreach {strip net} [strip_nets $name] {
            lappend strips $strip $net
            set low [expr {max($low, [lindex $strip 1])}]
            set high [expr {min($high, [lindex $strip 3])}]
        }
        set parameters [cellname list property [instance list celldef $name] parameters]
        if {[dict get $parameters viagl] != 0} {
            lassign [ring $name] x1 y1 x2 y2
            lappend sides $x1 [dict get $slot($name) ring] $x2 [dict get $slot($name) ring]
        }
    }
    set share [expr {($high - $low) / [llength $nets]}]
    set height [expr {min([um $band_most], $share - [um $band_gap])}]
    set half_via [um 0.13]
    set inset [um 0.05]
    set result [dict create]
    set k 0
    foreach net $nets {
        set y1 [expr {$low + $share * $k + ($share - $height) / 2}]
        set y2 [expr {$y1 + $height}]
        set left 1000000000
        set right -1000000000
        foreach {strip strip_net} $strips {
            if {$strip_net eq $net} {
                set x [centre_x $strip]
                via via1 [expr {$x - $half_via}] [expr {$y1 + $inset}] [expr {$x + $half_via}] [expr {$y2 - $inset}] v h
                set left [expr {min($left, $x)}]
                set right [expr {max($right, $x)}]
            }
        }
        foreach {x side_net} $sides {
            if {$side_net eq $net} {
                via via1 [expr {$x - $half_via}] [expr {$y1 + $inset}] [expr {$x + $half_via}] [expr {$y2 - $inset}] v h
                set left [expr {min($left, $x)}]
                set right [expr {max($right, $x)}]
            }
        }
        if {[dict exists $extra $net]} {
            set left [expr {min($left, [dict get $extra $net])}]
            set right [expr {max($right, [dict get $extra $net])}]
        }
        lassign [reach $net $y1 $y2 [expr {$left - [um 0.3]}] [expr {$right + [um 0.3]}]] left right
        rect metal2 $left $y1 $right $y2
        dict set result $net [list $y1 $y2]
        incr k
    }
    return $result
}

# Lay a metal1 bar over the gate contacts on one side, as wide as all the
# device's contacts, and return its centre.
proc bar {name side} {
    set info [transistor $name]
    set all [concat [dict get $info top] [dict get $info bottom]]
    set x1 [tcl::mathfunc::min {*}[lmap pad $all {lindex $pad 0}]]
    set x2 [tcl::mathfunc::max {*}[lmap pad $all {lindex $pad 2}]]
    set y [centre_y [lindex [dict get $info $side] 0]]
    rect metal1 $x1 [expr {$y - [um 0.13]}] $x2 [expr {$y + [um 0.13]}]
    return [list [expr {($x1 + $x2) / 2}] $y]
}

# Take a one-sided gate up to its bus in metal2.
proc stub {name net} {
    global bus bus_x
    lassign [bar $name top] x y
    via_at via1 $x $y h v
    vertical metal2 $x $y $bus($net)
    lappend bus_x($net) $x
}

# Join the gate contacts above and below the diffusion with a metal3 column
# over the device, carried on to y_end.
proc column {name y_end} {
    lassign [bar $name top] x y_top
    lassign [bar $name bottom] x y_bottom
    stack $x $y_top metal3
    stack $x $y_bottom metal3
    vertical metal3 $x [expr {min($y_bottom, $y_end)}] [expr {max($y_top, $y_end)}]
    return $x
}

proc column_to_bus {name net} {
    global bus bus_x
    set x [column $name $bus($net)]
    via_at via2 $x $bus($net) h all
    lappend bus_x($net) $x
}

# Tie a dummy's gate to its strips on every side that has gate contacts.
proc short_dummy {name} {
    set info [transistor $name]
    set strips [dict get $info strips]
    set x1 [lindex $strips 0 0]
    set x2 [lindex $strips end 2]
    foreach side {top bottom} {
        if {[llength [dict get $info $side]] == 0} {
            continue
        }
        lassign [bar $name $side] x y
        if {$side eq "top"} {
            rect metal1 $x1 [lindex $strips 0 3] $x2 [expr {$y + [um 0.13]}]
        } else {
            rect metal1 $x1 [expr {$y - [um 0.13]}] $x2 [lindex $strips 0 1]
        }
    }
}

# Tie a diode's drain strips to its gate bar, which starts beside them.
proc diode {name} {
    global slot
    lassign [bar $name top] x y
    foreach {strip net} [strip_nets $name] {
        if {$net eq [dict get $slot($name) gate]} {
            lassign $strip x1 y1 x2 y2
            rect metal1 $x1 $y2 $x2 [expr {$y + [um 0.13]}]
            rect metal1 [expr {min($x1, $x)}] [expr {$y - [um 0.13]}] [expr {max($x2, $x)}] [expr {$y + [um 0.13]}]
        }
    }
}

# sink row
bands $sink_row {OUTP VSS OUTN}
foreach name $sink_row {
    switch [dict get $slot($name) role] {
        dummy {short_dummy $name}
        diode {diode $name; stub $name bleed}
        default {stub $name bleed}
    }
}

# cascode row
set cascode_bands [bands $cascode_row {OUTN draina drainb OUTP}]
foreach name $cascode_row {
    if {[dict get $slot($name) role] eq "dummy"} {
        short_dummy $name
    } else {
        column_to_bus $name VSS
    }
}

# pair row
bands $pair_row {draina sourcea sourceb drainb}
foreach name $pair_row {
    set net [dict get $slot($name) gate]
    if {[dict get $slot($name) role] eq "dummy"} {
        short_dummy $name
    } else {
        column_to_bus $name $net
    }
}

# tail row
bands $tail_row {VDD sourcea sourceb bleed}
foreach name $tail_row {
    stub $name VBP
}

# Join two resistor heads with metal1 where they overlap in height.
proc strap {a b} {
    set y1 [expr {max([lindex $a 1], [lindex $b 1])}]
    set y2 [expr {min([lindex $a 3], [lindex $b 3])}]
    if {$y2 - $y1 < [um 0.3]} {
        error "resistor heads $a and $b do not face each other"
    }
    rect metal1 [centre_x $a] $y1 [centre_x $b] $y2
}

proc head {name segment end} {
    return [dict get [lindex [dict get [resistor $name] segments] $segment] $end]
}

# Drop a resistor head in metal3 to its channel track below the band.
proc drop {name segment net} {
    global track track_x
    set h [head $name $segment bottom]
    set x [centre_x $h]
    stack $x [centre_y $h] metal3 v
    vertical metal3 $x $track($net) [centre_y $h]
    via_at via2 $x $track($net) h all
    lappend track_x($net) $x
}

# Drop the gate resistor to GATEN below the pair row, its ring to the VSS trunk
set h [head rgn 0 bottom]
set x [centre_x $h]
via_at via1 $x [centre_y $h] v all
vertical metal2 $x [centre_y $h] $bus(GATEN)
lappend bus_x(GATEN) $x

set y [lindex [ring rgn] 3]
set trunk [lindex $trunk_x(VSS) end]
via_at via1 $x $y h all
horizontal metal2 $y $x $trunk 0.3
via_at via2 $trunk $y h all

# VSS rail under the middle band, on every resistor's guard ring
set left 1000000000
set right -1000000000
foreach name {rsa rsb rs0 rs1 rs2} {
    lassign [ring $name] x1 y1 x2 y2
    via_at via1 [expr {($x1 + $x2) / 2}] $y1 h all
    set left [expr {min($left, $x1)}]
    set right [expr {max($right, $x2)}]
}
set rail_half [um 0.3]
lassign [reach VSS [expr {$band_y - $rail_half}] [expr {$band_y + $rail_half}] $left $right] left right
horizontal metal2 $band_y $left $right 0.6

# loads, ABBA: OUTP on the outer segments 0 and 3, OUTN on the inner ones.
# Each output rises from its bottom head to its own band of the cascode row.
strap [head load 1 top] [head load 2 top]
foreach segment {0 3} {
    set h [head load $segment top]
    via_at via1 [centre_x $h] [centre_y $h] v all
}
horizontal metal2 [centre_y [head load 0 top]] [centre_x [head load 0 top]] [centre_x [head load 3 top]] 0.5
lassign [ring load] x1 load_bottom x2
foreach segment {2 3} {
    set h [head load $segment bottom]
    vertical metal1 [centre_x $h] $load_bottom [centre_y $h] 0.5
}
set x [expr {($x1 + $x2) / 2}]
vertical metal1 $x $bus(VSS) $load_bottom
via_at via1 $x $bus(VSS) v all
lappend bus_x(VSS) $x
foreach {segment net} {0 OUTP 1 OUTN} {
    set h [head load $segment bottom]
    set x [centre_x $h]
    lassign [dict get $cascode_bands $net] y1 y2
    via_at via1 $x [centre_y $h] v all
    vertical metal2 $x [centre_y $h] $y2
    rect metal2 [expr {$x - [um 0.2]}] $y1 [lindex $trunk_x($net) 0] $y2
}

# rsa and rsb, mirrored: their outer heads are the source nodes
foreach name {rsa rsb} {
    strap [head $name 0 top] [head $name 1 top]
}
drop rsa 0 sourcea
drop rsa 1 tap1
drop rsb 0 tap4
drop rsb 1 sourceb

# trim segments
strap [head rs0 0 bottom] [head rs1 0 bottom]
strap [head rs1 0 top] [head rs2 0 top]
strap [head rs2 0 bottom] [head rs2 1 bottom]
proc between {a b} {
    set y1 [expr {max([lindex $a 1], [lindex $b 1])}]
    set y2 [expr {min([lindex $a 3], [lindex $b 3])}]
    return [list [expr {([centre_x $a] + [centre_x $b]) / 2}] [expr {($y1 + $y2) / 2}]]
}
set tap_point(tap1) [list [centre_x [head rs0 0 top]] [centre_y [head rs0 0 top]]]
set tap_point(tap2) [between [head rs0 0 bottom] [head rs1 0 bottom]]
set tap_point(tap3) [between [head rs1 0 top] [head rs2 0 top]]
set tap_point(tap4) [list [centre_x [head rs2 1 top]] [centre_y [head rs2 1 top]]]

# trim switches: one band a tap, reached by a metal3 column from the tap
set switch_row {switch_0 switch_1 switch_2}
set extra [dict create]
foreach net {tap1 tap2 tap3 tap4} {
    dict set extra $net [lindex $tap_point($net) 0]
}
set switch_bands [bands $switch_row {tap1 tap2 tap3 tap4} $extra]
foreach net {tap1 tap2 tap3 tap4} {
    lassign $tap_point($net) x y
    lassign [dict get $switch_bands $net] y1 y2
    set y_band [expr {($y1 + $y2) / 2}]
    stack $x $y metal3 v
    via_at via2 $x $y_band h all
    set low [expr {min($y, $y_band)}]
    set high [expr {max($y, $y_band)}]
    if {[info exists track($net)]} {
        set low $track($net)
        via_at via2 $x $track($net) h all
        lappend track_x($net) $x
    }
    vertical metal3 $x $low $high
}
set switch_top [lindex [ring switch_0] 3]
foreach name $switch_row {
    set gate_x($name) [column $name [expr {$switch_top + [um $label_reach]}]]
}
lassign [ring switch_0] x1 y1 x2 y2
lassign [ring switch_2] a1 b1 a2 b2
horizontal metal1 $y2 $x1 $a2 0.3
via_at via1 $a2 $y2 h all
lassign [reach VDD [expr {$y2 - [um 0.2]}] [expr {$y2 + [um 0.2]}] $a2 $a2] left right
horizontal metal2 $y2 $a2 $right

# Tie a Cs switch's ring to VDD, and take the bottom plate of its part of Cs
# to the switch in metal4, at the height of the plate's band. The plate's via
# stack goes between the gate column and the ring, or right of the ring where
# a narrow switch leaves no room inside.
proc plate_switch {name cap plate_net where} {
    global gate_x
    lassign [ring $name] x1 y1 x2 y2
    if {$where eq "inside"} {
        set cap_x [expr {($x2 + $gate_x($name)) / 2}]
    } else {
        set cap_x [expr {$x2 + [um 0.7]}]
    }
    set switch_bands [bands $name [list $plate_net sourceb] [dict create $plate_net $cap_x]]
    via_at via1 $x2 $y2 h all
    lassign [reach VDD [expr {$y2 - [um 0.2]}] [expr {$y2 + [um 0.2]}] $x2 $x2] left right
    horizontal metal2 $y2 $x2 $right
    lassign [dict get $switch_bands $plate_net] y1 y2
    set cap_y [expr {($y1 + $y2) / 2}]
    via_at via2 $cap_x $cap_y h all
    via_at via3 $cap_x $cap_y all all
    vertical metal3 $cap_x [expr {$cap_y - [um 0.4]}] [expr {$cap_y + [um 0.4]}] 0.5
    set strips [shift $cap [layer_rects [instance list celldef $cap] via3]]
    set landed 0
    foreach strip $strips {
        if {$cap_y - [um 0.6] >= [lindex $strip 1] && $cap_y + [um 0.6] <= [lindex $strip 3]} {
            set landed 1
        }
    }
    if {!$landed} {
        error "$name: the $plate_net band misses the bottom plate strips of $cap"
    }
    set strip_x [expr {([tcl::mathfunc::min {*}[lmap r $strips {lindex $r 0}]] + [tcl::mathfunc::max {*}[lmap r $strips {lindex $r 2}]]) / 2}]
    horizontal metal4 $cap_y $strip_x $cap_x 1.0
}

# small switch, its gate column down to the TEST_EN label below the band
set gate_x(switch_small) [column switch_small [expr {$bus(INP) + [um $bus_pitch] / 2}]]
plate_switch switch_small cs_small smallnode outside

# large switch, its gate column up past the ring to the BIGOFF jog
lassign [ring switch_large] x1 y1 x2 y2
set jog_y [expr {$y2 + [um 0.75]}]
set gate_x(switch_large) [column switch_large $jog_y]
plate_switch switch_large cs_large bignode inside

# Describe a logic transistor: its two strips and the centre of its gate
# contact above (pfet) or below (nfet) the diffusion.
proc logic_device {name side} {
    set info [transistor $name]
    lassign [dict get $info strips] left right
    set pad [lindex [dict get $info $side] 0]
    return [list $left $right [centre_x $pad] [centre_y $pad] [centre_y $left]]
}

# Take a strip up to metal2. Both metals grow along the strip, because
# pads grown across it would break the spacing between the two strips.
proc strip_via {strip} {
    via via1 [expr {[centre_x $strip] - [um 0.13]}] [expr {[centre_y $strip] - [um 0.13]}] \
        [expr {[centre_x $strip] + [um 0.13]}] [expr {[centre_y $strip] + [um 0.13]}] v v
    return [centre_x $strip]
}

# Join a strip to the ring side next to it in metal1.
proc strip_to_ring {strip x} {
    set y [centre_y $strip]
    rect metal1 [centre_x $strip] [expr {$y - [um 0.13]}] $x [expr {$y + [um 0.13]}]
}

proc gate_to {x y channel} {
    via_at via1 $x $y h h
    horizontal metal2 $y $channel $x 0.26
    via_at via2 $channel $y h all
}

proc drain_to {x y channel} {
    horizontal metal2 $y $x $channel 0.26
    via_at via2 $channel $y h all
}

# logic channels: the ring sides between the logic columns, and one more
# right of the rows
set channel {}
foreach name $logic_p_row {
    lappend channel [lindex [ring $name] 0]
}
lappend channel [lindex [ring inverter_p] 2]
lassign $channel test_x range_x nor_x side_x
set bigoff_x [expr {$side_x + [um 0.8]}]

# NOR pull-up: VDD, TEST_EN device, NORMID, RANGE device, NOR
lassign [logic_device nor_p_test top] left right gx gy py
set p_gate_y $gy
set p_y $py
strip_to_ring $left $test_x
gate_to $gx $gy $test_x
set normid_x [strip_via $right]
lassign [logic_device nor_p_range top] left right gx gy
horizontal metal2 $py $normid_x [strip_via $left] 0.26
gate_to $gx $gy $range_x
drain_to [strip_via $right] $py $nor_x

# inverter pull-up
lassign [logic_device inverter_p top] left right gx gy
strip_to_ring $left $nor_x
gate_to $gx $gy $nor_x
drain_to [strip_via $right] $py $bigoff_x

# NOR pull-down: both drains in the middle, sources on the outer ring sides
lassign [logic_device nor_n_test bottom] left right gx gy ny
set n_gate_y $gy
set n_y $ny
strip_to_ring $left $test_x
gate_to $gx $gy $test_x
set nor_left [strip_via $right]
lassign [logic_device nor_n_range bottom] left right gx gy
strip_via $left
strip_to_ring $right $nor_x
gate_to $gx $gy $range_x
drain_to $nor_left $ny $nor_x

# inverter pull-down
lassign [logic_device inverter_n bottom] left right gx gy
strip_to_ring $left $nor_x
gate_to $gx $gy $nor_x
drain_to [strip_via $right] $ny $bigoff_x

# gate columns: TEST_EN from the small switch, RANGE up to its label, NOR,
# and BIGOFF down to the large switch
lassign [bar switch_small bottom] x test_low
horizontal metal2 $test_low $gate_x(switch_small) $test_x 0.3
via_at via2 $test_x $test_low h all
vertical metal3 $test_x $test_low $n_gate_y
set range_top [expr {[lindex [ring nor_n_range] 3] + [um $label_reach]}]
vertical metal3 $range_x $p_gate_y $range_top
vertical metal3 $nor_x $p_y $n_y
via_at via2 $gate_x(switch_large) $jog_y h all
horizontal metal2 $jog_y $gate_x(switch_large) $bigoff_x 0.3
via_at via2 $bigoff_x $jog_y h all
vertical metal3 $bigoff_x $jog_y $n_y

# logic rings: the pull-up ring to the VDD trunk, the pull-down ring to the
# right VSS trunk alone, since a VSS run to the left trunk would cross the
# large switch's bands
set y [expr {$p_y + [um 1.0]}]
via_at via1 $side_x $y v h
lassign [reach VDD [expr {$y - [um 0.15]}] [expr {$y + [um 0.15]}] $side_x $side_x] left right
horizontal metal2 $y $side_x $right 0.3
set logic_vss_y [expr {$n_y + [um 0.5]}]
via_at via1 $side_x $logic_vss_y v h
set logic_vss_x [lindex $trunk_x(VSS) end]
horizontal metal2 $logic_vss_y $side_x [expr {$logic_vss_x + [um $trunk_width]}] 0.3

# Cs top plates to the sourcea trunk: the large part from its upper unit,
# the small part from its only one
foreach cap {cs_large cs_small} {
    set contacts [shift $cap [layer_rects [instance list celldef $cap] mimcapcontact]]
    set plate [lindex [lsort -integer -index 1 $contacts] end]
    set plate_x [lindex $plate 0]
    set plate_y [centre_y $plate]
    lassign [reach sourcea [expr {$plate_y - [um 0.8]}] [expr {$plate_y + [um 0.8]}] $plate_x $plate_x via3] left right
    horizontal metal4 $plate_y $left [expr {$plate_x + [um 2]}] 2.0
}

# channel tracks and buses
foreach net {sourcea sourceb tap1 tap4} {
    set xs $track_x($net)
    set y $track($net)
    lassign [reach $net [expr {$y - $half_bus}] [expr {$y + $half_bus}] \
        [expr {[tcl::mathfunc::min {*}$xs] - [um 0.3]}] [expr {[tcl::mathfunc::max {*}$xs] + [um 0.3]}]] left right
    horizontal metal2 $y $left $right $bus_width
}
foreach net {bleed VSS GATEN INP VBP} {
    set xs $bus_x($net)
    set y $bus($net)
    lassign [reach $net [expr {$y - $half_bus}] [expr {$y + $half_bus}] \
        [expr {[tcl::mathfunc::min {*}$xs] - [um 0.3]}] [expr {[tcl::mathfunc::max {*}$xs] + [um 0.3]}]] left right
    horizontal metal2 $y $left $right $bus_width
}

# trunks
foreach net [array names trunk_taps] {
    set low [tcl::mathfunc::min {*}[lmap tap $trunk_taps($net) {lindex $tap 0}]]
    set high [tcl::mathfunc::max {*}[lmap tap $trunk_taps($net) {lindex $tap 1}]]
    foreach x $trunk_x($net) {
        vertical metal3 $x [expr {$low - [um 0.3]}] [expr {$high + [um 0.3]}] $trunk_width
        foreach tap $trunk_taps($net) {
            lassign $tap y1 y2 type
            set half [expr {[um [dict get {via2 0.28 via3 0.32} $type]] / 2}]
            via $type [expr {$x - $half}] [expr {$y1 + [um 0.06]}] [expr {$x + $half}] [expr {$y2 - [um 0.06]}] [expr {$type eq "via2" ? "h" : "v"}] all
        }
    }
    set trunk_mid($net) [expr {($low + $high) / 2}]
    set trunk_high($net) $high
}

# right VSS trunk up to the logic's pull-down ring
vertical metal3 $logic_vss_x $trunk_high(VSS) [expr {$logic_vss_y + [um 0.3]}] $trunk_width
via_at via2 $logic_vss_x $logic_vss_y h all

# port labels
proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}
foreach net {VDD VSS OUTP OUTN} {
    pin $net metal3 [lindex $trunk_x($net) 0] $trunk_mid($net)
}
foreach net {INP VBP} {
    pin $net metal2 [tcl::mathfunc::min {*}$bus_x($net)] $bus($net)
}

# Label INN on metal1 over its resistor head, because the drain bands of the
# pair row pass over the head in metal2. A port label needs a shape of the top
# cell, so the head's metal1 is repeated there.
set h [head rgn 0 top]
vertical metal1 [centre_x $h] [expr {[centre_y $h] - [um 0.5]}] [expr {[centre_y $h] + [um 0.5]}]
pin INN metal1 [centre_x $h] [centre_y $h]
foreach {name net} {switch_0 TRIM0 switch_1 TRIM1 switch_2 TRIM2} {
    pin $net metal3 $gate_x($name) [expr {$switch_top + [um $label_reach] / 2}]
}
pin TEST_EN metal3 $gate_x(switch_small) [expr {$bus(INP) + [um $bus_pitch] / 2 + [um 0.2]}]
pin RANGE metal3 $range_x [expr {$range_top - [um $label_reach] / 2}]

# write the GDS
load rx_ctle
select top cell
lassign [select bbox] x1 y1 x2 y2
select clear
file mkdir build/gds
gds write build/gds/rx_ctle.gds
file delete -force $scratch
puts "rx_ctle: [expr {($x2 - $x1) / double($unit)}] x [expr {($y2 - $y1) / double($unit)}] um"
