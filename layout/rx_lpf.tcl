# rx_lpf layout

# device sizes, as in the schematic
set res_w 0.69
set res_l 63.3
set cap_fixed 2.0
set cap_sides {4.4 6.25 8.8}
set switch_w 1
set switch_l 0.15

# Each resistor is three straight segments in series, P on the left of the
# axis and N on the right, with a dummy segment at each end of the row.
set res_segments 3

# spacing and wire widths, in um
set axis_gap 1.4
set row_gap 1.2
set res_gap 1.2
set line_width 0.5
set trim_width 0.3
set trim_pitch 0.6
set rail_width 0.4
set rail_gap 0.4
set trunk_width 1.0
set pin_reach 0.8

drc off
units internal
snap internal
box values 0 0 1um 1um
set unit [lindex [box values] 2]
proc um {microns} {
    global unit
    return [expr {int(round($microns * $unit))}]
}

cellname create rx_lpf
load rx_lpf
select top cell

set scratch [file normalize build/gds/rx_lpf.cells]
file delete -force $scratch
file mkdir $scratch

# Generate each device at its own spot, because Magic refuses a device on an
# exact copy of itself, and fail where the generator clamped a size.
set parked 0
proc device {name type expected args} {
    global parked
    load rx_lpf
    select top cell
    incr parked [um 100]
    box values $parked [um -500] $parked [um -500]
    magic::gencell sky130::$type $name {*}$args
    set cell [instance list celldef $name]
    set stored [cellname list property $cell parameters]
    dict for {key value} $expected {
        if {abs([dict get $stored $key] - $value) > 1e-6} {
            error "$name: $key is [dict get $stored $key], $value was asked"
        }
    }
}

# Read a generated cell's rectangles by layer from a scratch copy of it.
proc shapes {cell} {
    global scratch shape_cache
    if {![info exists shape_cache($cell)]} {
        cellname filepath $cell $scratch
        load $cell
        save
        load rx_lpf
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

proc bbox_of {cell} {
    load $cell
    select top cell
    set area [select bbox]
    select clear
    load rx_lpf
    return $area
}

# Place an instance with its cell's origin at x y, mirrored about a vertical
# line if asked, and keep the transform for reading its shapes.
proc place {name x y {mirror 0}} {
    global transform
    set cell [instance list celldef $name]
    lassign [bbox_of $cell] cx1 cy1 cx2 cy2
    select cell $name
    if {$mirror} {
        sideways
    }
    box values {*}[select bbox]
    set left [expr {$mirror ? $x - $cx2 : $x + $cx1}]
    move to $left [expr {$y + $cy1}]
    select clear
    set transform($name) [list $x $y $mirror]
}

proc placed {name layers} {
    global transform
    lassign $transform($name) dx dy mirror
    set all [shapes [instance list celldef $name]]
    set found {}
    foreach layer $layers {
        if {![dict exists $all $layer]} {
            continue
        }
        foreach rect [dict get $all $layer] {
            lassign $rect x1 y1 x2 y2
            if {$mirror} {
                lappend found [list [expr {$dx - $x2}] [expr {$dy + $y1}] [expr {$dx - $x1}] [expr {$dy + $y2}]]
            } else {
                lappend found [list [expr {$dx + $x1}] [expr {$dy + $y1}] [expr {$dx + $x2}] [expr {$dy + $y2}]]
            }
        }
    }
    return $found
}

proc extent {rects} {
    set x1 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]
    return [list $x1 $y1 $x2 $y2]
}

proc outline {name} {
    global transform
    lassign $transform($name) dx dy mirror
    lassign [bbox_of [instance list celldef $name]] x1 y1 x2 y2
    if {$mirror} {
        return [list [expr {$dx - $x2}] [expr {$dy + $y1}] [expr {$dx - $x1}] [expr {$dy + $y2}]]
    }
    return [list [expr {$dx + $x1}] [expr {$dy + $y1}] [expr {$dx + $x2}] [expr {$dy + $y2}]]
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

proc vertical {layer x y1 y2 width} {
    set half [expr {[um $width] / 2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {[um $width] / 2}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Draw a via at a point. The metal below grows along one axis (h or v) and
# the metal above on all sides, which the directional enclosure rules need.
proc via {type x y {below h}} {
    lassign [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type] lower upper
    set half [expr {[um [dict get {via1 0.26 via2 0.28 via3 0.32} $type]] / 2}]
    set grow [um 0.05]
    set dx [expr {$below eq "v" ? $half : $half + $grow}]
    set dy [expr {$below eq "h" ? $half : $half + $grow}]
    rect $lower [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect $upper [expr {$x - $half - $grow}] [expr {$y - $half - $grow}] [expr {$x + $half + $grow}] [expr {$y + $half + $grow}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from metal1 to metal3 or metal4 at one point. A lone metal3 pad
# is below its minimum area, so it gets 0.5 um a side.
proc stack {x y top {below h}} {
    via via1 $x $y $below
    via via2 $x $y h
    set half [um 0.25]
    rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$top eq "metal4"} {
        via via3 $x $y h
    }
}

proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}

# generate the resistor row; an odd count puts the output at the bottom
if {$res_segments % 2 == 0} {
    error "a resistor needs an odd number of segments, not $res_segments"
}
set segment_l [expr {double($res_l) / $res_segments}]
set row_segments [expr {2 * $res_segments + 2}]
puts "rx_lpf: generating devices"
device resistors sky130_fd_pr__res_high_po_0p69 [dict create w $res_w l $segment_l nx $row_segments] \
    w $res_w l $segment_l nx $row_segments guard 1 viagb 100

# generate the capacitors, P and N of each size
set cap_side(fixed) $cap_fixed
foreach bit {0 1 2} side $cap_sides {
    set cap_side(trim$bit) $side
}
foreach row {fixed trim0 trim1 trim2} {
    foreach half {p n} {
        device cap_${row}_$half sky130_fd_pr__cap_mim_m3_1 [dict create w $cap_side($row) l $cap_side($row)] \
            w $cap_side($row) l $cap_side($row)
    }
}

# generate the switches, gate contact below the channel
foreach bit {0 1 2} {
    foreach half {p n} {
        device switch_${bit}_$half sky130_fd_pr__nfet_01v8 [dict create w $switch_w l $switch_l nf 1] \
            -spice w $switch_w l $switch_l nf 1 guard 1 topc 0 botc 1 viagl 100 viagr 100
    }
}

# place the resistor row on the axis
place resistors 0 0
lassign [outline resistors] - res_bottom - res_top
set heads [placed resistors xpolycontact]
set res_middle [centre_y [extent $heads]]
set segment_x [lsort -unique -integer [lmap head $heads {centre_x $head}]]
if {[llength $segment_x] != $row_segments} {
    error "resistor row has [llength $segment_x] segments, $row_segments were asked"
}
proc head {segment end} {
    global heads segment_x res_middle
    set x [lindex $segment_x $segment]
    foreach head $heads {
        if {[centre_x $head] == $x && ([centre_y $head] > $res_middle) == ($end eq "top")} {
            return $head
        }
    }
    error "no $end head on segment $segment"
}
set ring_rects [placed resistors psubdiffcont]
lassign [extent $ring_rects] ring_left - ring_right
set ring_bottom_y [centre_y [lindex [lsort -integer -index 1 $ring_rects] 0]]

# Place the capacitor rows below, largest first, their plates' inner edges
# at the axis gap and the bottom plate's via tabs outside.
puts "rx_lpf: placing rows"
set half_gap [expr {[um $axis_gap] / 2}]
set y [expr {$res_bottom - [um $res_gap]}]
foreach row {trim2 trim1 trim0 fixed} {
    lassign [bbox_of [instance list celldef cap_${row}_n]] cx1 cy1 cx2 cy2
    place cap_${row}_n [expr {$half_gap - $cx1}] [expr {$y - $cy2}]
    place cap_${row}_p [expr {-$half_gap + $cx1}] [expr {$y - $cy2}] 1
    set y [expr {$y - ($cy2 - $cy1) - [um $row_gap]}]
}
# Place each switch in the row below its capacitor, with its outer strip
# under the plate's outer edge, so that the switched node stays short.
set strips [lsort -integer -index 0 [dict get [shapes [instance list celldef switch_0_n]] ndiffc]]
set drain_offset [centre_x [lindex $strips end]]
foreach bit {0 1 2} row {fixed trim0 trim1} {
    lassign [outline cap_trim${bit}_n] - - plate_right
    set x [expr {$plate_right - [um $line_width] / 2 - $drain_offset}]
    set y [centre_y [outline cap_${row}_n]]
    place switch_${bit}_n $x $y
    place switch_${bit}_p [expr {-$x}] $y 1
}

# segments of each resistor, counted from the left ring side
set last [expr {$row_segments - 1}]
set p_segments {}
set n_segments {}
for {set i 1} {$i <= $res_segments} {incr i} {
    lappend p_segments $i
    lappend n_segments [expr {$last - $i}]
}

puts "rx_lpf: wiring the resistors"

# Join series segments at alternate ends, the input at the top of the outer one.
proc strap {a b} {
    set y1 [expr {max([lindex $a 1], [lindex $b 1])}]
    set y2 [expr {min([lindex $a 3], [lindex $b 3])}]
    rect metal1 [centre_x $a] $y1 [centre_x $b] $y2
}
foreach segments [list $p_segments $n_segments] {
    for {set k 0} {$k < $res_segments - 1} {incr k} {
        set end [expr {$k % 2 ? "top" : "bottom"}]
        strap [head [lindex $segments $k] $end] [head [lindex $segments [expr {$k + 1}]] $end]
    }
}

# tie both heads of each dummy to the guard ring beside it in local interconnect
foreach {segment ring_x} [list 0 $ring_left $last $ring_right] {
    foreach end {top bottom} {
        lassign [head $segment $end] x1 y1 x2 y2
        set y [centre_y [list $x1 $y1 $x2 $y2]]
        set half [um 0.15]
        rect locali $ring_x [expr {$y - $half}] [centre_x [list $x1 $y1 $x2 $y2]] [expr {$y + $half}]
    }
}

# inputs up to the top edge in metal2
set pin_y [expr {$res_top + [um $pin_reach]}]
foreach {net segment} [list INP [lindex $p_segments 0] INN [lindex $n_segments 0]] {
    set h [head $segment top]
    set x [centre_x $h]
    via via1 $x [centre_y $h] v
    vertical metal2 $x [centre_y $h] $pin_y 0.4
    pin $net metal2 $x [expr {$pin_y - [um 0.2]}]
}

# Run each output in metal4 from the resistor's last head down a trunk over
# its side's top plates. The trunks keep to the outer edge of the smallest
# plate, away from each other, to keep OUTP to OUTN coupling low.
lassign [extent [placed cap_fixed_n mimcapcontact]] - - trunk_outer
set trunk_inner [expr {$trunk_outer - [um $trunk_width]}]
lassign [outline cap_fixed_n] - fixed_low - fixed_high
set trunk_low [expr {($fixed_low + $fixed_high) / 2}]
foreach {net segment sign} [list OUTP [lindex $p_segments end] -1 OUTN [lindex $n_segments end] 1] {
    set h [head $segment bottom]
    set x [centre_x $h]
    set y [centre_y $h]
    stack $x $y metal4 v
    set half [um 0.3]
    rect metal4 [expr {$x - $sign * $half}] [expr {$y - $half}] [expr {$sign * $trunk_outer}] [expr {$y + $half}]
    rect metal4 [expr {$sign * $trunk_inner}] $trunk_low [expr {$sign * $trunk_outer}] [expr {$y + $half}]
    pin $net metal4 [expr {$sign * ($trunk_inner + $trunk_outer) / 2}] [expr {($trunk_low + $res_bottom) / 2}]
}

puts "rx_lpf: wiring the capacitors and switches"

# Describe a placed switch: its outer strip, its inner strip, the ring side
# beside the inner one, and its gate pad.
proc switch_geometry {name} {
    set strips [lsort -integer -index 0 [placed $name ndiffc]]
    if {abs([centre_x [lindex $strips 0]]) < abs([centre_x [lindex $strips 1]])} {
        set strips [lreverse $strips]
    }
    lassign $strips outer inner
    set sides {}
    foreach contact [placed $name psubdiffcont] {
        lassign $contact x1 y1 x2 y2
        if {$y2 - $y1 > $x2 - $x1} {
            lappend sides $contact
        }
    }
    set sides [lsort -integer -index 0 $sides]
    set side [lindex $sides [expr {[centre_x $inner] > [centre_x $outer] ? "end" : 0}]]
    set pad [lindex [placed $name polycont] 0]
    return [dict create outer $outer inner $inner side $side pad $pad]
}

# Take each trimmed bottom plate straight down its outer edge onto its
# switch's outer strip, and tie the inner strip to the ring beside it.
foreach bit {0 1 2} {
    foreach half {p n} {
        set name switch_${bit}_$half
        set geometry [switch_geometry $name]
        set drain_x [centre_x [dict get $geometry outer]]
        set drain_y [centre_y [dict get $geometry outer]]
        lassign [outline cap_trim${bit}_$half] - plate_low - plate_high
        vertical metal3 $drain_x $drain_y [expr {($plate_low + $plate_high) / 2}] $line_width
        via via1 $drain_x $drain_y v
        via via2 $drain_x $drain_y h
        set half_li [um 0.085]
        rect locali [centre_x [dict get $geometry inner]] [expr {$drain_y - $half_li}] \
            [centre_x [dict get $geometry side]] [expr {$drain_y + $half_li}]
    }
}

# VSS rail under the resistor row and down both outer edges, with a stub to
# the outer ring side of every switch
set half_width 0
foreach name [concat resistors [array names transform cap_*] [array names transform switch_*]] {
    lassign [outline $name] x1 - x2
    set half_width [expr {max($half_width, -$x1, $x2)}]
}
set rail_x [expr {$half_width + [um $rail_gap] + [um $rail_width] / 2}]
lassign [outline switch_0_n] - switch_low
horizontal metal1 $ring_bottom_y -$rail_x $rail_x $rail_width
foreach sign {-1 1} {
    vertical metal1 [expr {$sign * $rail_x}] [expr {$switch_low + [um 0.3]}] $ring_bottom_y $rail_width
}
foreach bit {0 1 2} {
    foreach {half sign} {p -1 n 1} {
        set sides [placed switch_${bit}_$half psubdiffcont]
        set y [centre_y [extent $sides]]
        lassign [extent $sides] x1 - x2
        set outer_side [expr {$sign > 0 ? $x2 - [um 0.085] : $x1 + [um 0.085]}]
        horizontal metal1 $y $outer_side [expr {$sign * $rail_x}] 0.3
    }
}

# Take each gate down in metal2 to its trim bus under the block, the inner
# pair on the highest bus, so that no two cross.
set trim_y [expr {min($fixed_low, $switch_low) - [um $trim_pitch]}]
foreach bit {0 1 2} {
    set xs {}
    foreach half {p n} {
        set pad [dict get [switch_geometry switch_${bit}_$half] pad]
        lassign $pad x1 y1 x2 y2
        set x [centre_x $pad]
        set y [expr {$y2 - [um 0.18]}]
        rect metal1 $x1 $y $x2 $y2
        via via1 $x $y v
        vertical metal2 $x $trim_y $y $trim_width
        lappend xs $x
    }
    set reach [expr {[um $trim_width] / 2}]
    horizontal metal2 $trim_y [expr {[lindex $xs 0] - $reach}] [expr {[lindex $xs 1] + $reach}] $trim_width
    pin TRIM$bit metal2 0 $trim_y
    set trim_y [expr {$trim_y - [um $trim_pitch]}]
}

# Join the fixed plates to the resistor ring along the axis. The spine is
# metal2 because Magic wants 1.34 um between a MIM cap and any metal3 that
# is not its own plate.
set fixed_middle [expr {($fixed_low + $fixed_high) / 2}]
via via1 0 $ring_bottom_y h
vertical metal2 0 $fixed_middle $ring_bottom_y 0.4
rect metal3 -$half_gap $fixed_low $half_gap $fixed_high
via via2 0 $fixed_middle v
set x [expr {$ring_left / 2}]
pin VSS metal1 $x $ring_bottom_y

# write the GDS
load rx_lpf
select top cell
lassign [select bbox] x1 y1 x2 y2
select clear
file mkdir build/gds
gds write build/gds/rx_lpf.gds
file delete -force $scratch
puts "rx_lpf: [expr {($x2 - $x1) / double($unit)}] x [expr {($y2 - $y1) / double($unit)}] um"
