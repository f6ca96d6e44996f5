# rx_tia layout

# device sizes, as in the schematic
set core_w 48
set core_l 0.5
set core_nf 4
set inverter_w 1.5
set inverter_l 0.15
set inverter_nf 1
set source_w 45
set source_l 1
set source_nf 3
set offset_w 60
set offset_l 1
set offset_nf 6
set filter_cap_w 20
set filter_cap_l 20
set filter_cap_nf 1
set r1_w 0.69
set r1_l 2.6
set r2_w 0.69
set r2_l 41
set r2_segments 2
set filter_w 0.35
set filter_l 200
set filter_segments 10
set cf_w 5.6
set cf_l 5.6

# spacing and wire widths, in um
set row_gap 1.0
set well_gap 1.4
set channel_margin 0.6
set bus_width 0.44
set bus_pitch 0.9
set wire_width 0.3
set rail_width 1.0

# Metal3 must keep 1.2 um from a MIM bottom plate, so Cf sits this far below
# the row and reaches the channel in metal4.
set mim_clearance 1.2

drc off
units internal
snap internal
box values 0 0 1um 1um
set unit [lindex [box values] 2]
proc um {microns} {
    global unit
    return [expr {int(round($microns * $unit))}]
}

cellname create rx_tia
load rx_tia
select top cell

# Place one generated device and check what the generator kept, because it
# clamps sizes out of range without a word.
proc device {name type expected args} {
    box values 0 0 0 0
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

proc bounds {name} {
    select cell $name
    set area [select bbox]
    select clear
    return $area
}

proc place {name x y} {
    global origin
    select cell $name
    box values {*}[select bbox]
    move to $x $y
    select clear
    set cell [instance list celldef $name]
    load $cell
    select top cell
    set local [select bbox]
    select clear
    load rx_tia
    set origin($name) [list [expr {$x - [lindex $local 0]}] [expr {$y - [lindex $local 1]}]]
}

# Find the extent of some layers of a placed device within an area, in the
# top cell's coordinates; empty if there are none.
proc probe {name layers x1 y1 x2 y2} {
    global origin
    lassign $origin($name) dx dy
    load [instance list celldef $name]
    box values [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    select clear
    select area $layers
    set found [lindex [what -list] 0]
    set area [select bbox]
    select clear
    load rx_tia
    if {$found eq ""} {
        return {}
    }
    lassign $area a b c d
    return [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
}

# Split the extent of a layer into equally spaced columns, such as the strips,
# gate contacts or resistor heads of one device.
proc columns {name layers area count} {
    lassign [probe $name $layers {*}$area] left bottom right top
    set first [probe $name $layers $left $bottom [expr {$left + ($right - $left) / $count}] $top]
    set width [expr {[lindex $first 2] - $left}]
    set pitch 0
    if {$count > 1} {
        if {($right - $left - $width) % ($count - 1) != 0} {
            error "$name: $layers do not form $count equal columns"
        }
        set pitch [expr {($right - $left - $width) / ($count - 1)}]
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$left + $i * $pitch}]
        set column [list $x $bottom [expr {$x + $width}] $top]
        set gap [list [expr {$x + $width + 1}] $bottom [expr {$x + $pitch - 1}] $top]
        if {[probe $name $layers {*}$column] ne $column
                || ($i < $count - 1 && ($pitch <= $width + 1 || [probe $name $layers {*}$gap] ne ""))} {
            error "$name: $layers do not form $count equal columns"
        }
        lappend result $column
    }
    return $result
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc centre {area} {
    lassign $area x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Draw a via with its metals around it. The metals get 0.05 um more on every
# side than the via's own enclosure, which the directional rules need.
proc via {type x y} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32} $type]
    set layers [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    set half [expr {[um $size] / 2}]
    set outer [expr {$half + [um 0.05]}]
    foreach layer $layers {
        rect $layer [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    }
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2} {
    global wire_width
    set half [expr {[um $wire_width] / 2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc horizontal {layer y x1 x2 width} {
    set half [expr {[um $width] / 2}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Describe a placed transistor: its source and drain strips, the row of gate
# contacts, one contact a finger, and the guard ring's metal on the other side.
proc transistor {name nf diffusion gates} {
    lassign [bounds $name] bx1 by1 bx2 by2
    lassign [probe $name $diffusion $bx1 $by1 $bx2 $by2] ax1 ay1 ax2 ay2
    set strips [columns $name metal1,viali [list $ax1 $ay1 $ax2 $ay2] [expr {$nf + 1}]]
    if {$gates eq "top"} {
        set pads [probe $name metal1,viali $ax1 [expr {$ay2 + 1}] $ax2 $by2]
        set ring [probe $name metal1,viali $bx1 $by1 $bx2 [expr {$ay1 - 1}]]
    } else {
        set pads [probe $name metal1,viali $ax1 $by1 $ax2 [expr {$ay1 - 1}]]
        set ring [probe $name metal1,viali $bx1 [expr {$ay2 + 1}] $bx2 $by2]
    }
    set fingers [columns $name metal1,viali $pads $nf]
    return [dict create strips $strips pads $pads fingers $fingers ring $ring]
}

# Describe a placed resistor: its heads at both ends, the metal pad on each
# head and the guard ring's metal below.
proc resistor {name segments} {
    lassign [bounds $name] bx1 by1 bx2 by2
    lassign [probe $name ppolyres $bx1 $by1 $bx2 $by2] rx1 ry1 rx2 ry2
    set top [columns $name xpolycontact [list $bx1 $ry2 $bx2 $by2] $segments]
    set bottom [columns $name xpolycontact [list $bx1 $by1 $bx2 $ry1] $segments]
    set pads {}
    foreach head [concat $top $bottom] {
        lappend pads [probe $name metal1,viali {*}$head]
    }
    set ring [probe $name metal1,viali $bx1 $by1 $bx2 [expr {[lindex $bottom 0 1] - 1}]]
    return [dict create top [lrange $pads 0 [expr {$segments - 1}]] bottom [lrange $pads $segments end] ring $ring]
}

# Join strips to a metal2 strap with one via1 on each.
proc strap {strips y} {
    global bus_width
    set xs {}
    foreach strip $strips {
        lassign [centre $strip] x
        via via1 $x $y
        lappend xs $x
    }
    set reach [um 0.2]
    horizontal metal2 $y [expr {[lindex $xs 0] - $reach}] [expr {[lindex $xs end] + $reach}] $bus_width
}

proc every {list start} {
    set result {}
    for {set i $start} {$i < [llength $list]} {incr i 2} {
        lappend result [lindex $list $i]
    }
    return $result
}

# Both ends of a segmented resistor must come out at the top.
foreach count [list $r2_segments $filter_segments] {
    if {$count % 2} {
        error "a segmented resistor needs an even number of segments, not $count"
    }
}

# generated devices
device core sky130_fd_pr__nfet_01v8 [list w [expr {double($core_w) / $core_nf}] l $core_l nf $core_nf] \
    -spice w $core_w l $core_l nf $core_nf guard 1 topc 1 botc 0 viagb 100
device inverter sky130_fd_pr__pfet_01v8 [list w [expr {double($inverter_w) / $inverter_nf}] l $inverter_l nf $inverter_nf] \
    -spice w $inverter_w l $inverter_l nf $inverter_nf guard 1 topc 0 botc 1 viagt 100
device source sky130_fd_pr__pfet_01v8 [list w [expr {double($source_w) / $source_nf}] l $source_l nf $source_nf] \
    -spice w $source_w l $source_l nf $source_nf guard 1 topc 0 botc 1 viagt 100
device offset sky130_fd_pr__pfet_01v8 [list w [expr {double($offset_w) / $offset_nf}] l $offset_l nf $offset_nf] \
    -spice w $offset_w l $offset_l nf $offset_nf guard 1 topc 0 botc 1 viagt 100
device filter_cap sky130_fd_pr__pfet_01v8 [list w [expr {double($filter_cap_w) / $filter_cap_nf}] l $filter_cap_l nf $filter_cap_nf] \
    -spice w $filter_cap_w l $filter_cap_l nf $filter_cap_nf guard 1 topc 0 botc 1 viagt 100
device r1 sky130_fd_pr__res_high_po_0p69 [list w $r1_w l $r1_l nx 1] \
    w $r1_w l $r1_l nx 1 guard 1 viagb 100
device r2 sky130_fd_pr__res_high_po_0p69 [list w $r2_w l [expr {double($r2_l) / $r2_segments}] nx $r2_segments] \
    w $r2_w l [expr {double($r2_l) / $r2_segments}] nx $r2_segments guard 1 viagb 100
device filter sky130_fd_pr__res_high_po_0p35 [list w $filter_w l [expr {double($filter_l) / $filter_segments}] nx $filter_segments] \
    w $filter_w l [expr {double($filter_l) / $filter_segments}] nx $filter_segments guard 1 viagb 100
device cf sky130_fd_pr__cap_mim_m3_1 [list w $cf_w l $cf_l] w $cf_w l $cf_l

# bottom row, tops aligned under the channel
set bottom_names {r1 r2 cf core filter}
set bottom_top 0
set x 0
foreach name $bottom_names {
    lassign [bounds $name] x1 y1 x2 y2
    set y [expr {$bottom_top - ($y2 - $y1)}]
    if {$name eq "cf"} {
        set y [expr {$y - [um $mim_clearance]}]
    }
    place $name $x $y
    set x [expr {$x + ($x2 - $x1) + [um $row_gap]}]
}

# Channel buses, top to bottom. The quiet VBF sits between IN and the two
# nodes that follow OUT, to keep wiring out of the feedback capacitance.
set buses {OUT TAP VBF IN}
set channel [expr {2 * [um $channel_margin] + ([llength $buses] - 1) * [um $bus_pitch] + [um $bus_width]}]
set top_bottom [expr {$bottom_top + $channel}]
set i 0
foreach net $buses {
    set bus($net) [expr {$top_bottom - [um $channel_margin] - [um $bus_width] / 2 - $i * [um $bus_pitch]}]
    incr i
}

# Top row, bottoms aligned over the channel. The inverter PMOS sits over the
# core, so that only IN wires share metal1 in the channel.
set top_names {offset source inverter filter_cap}
lassign [bounds core] core_x1 - core_x2
set x 0
foreach name $top_names {
    lassign [bounds $name] x1 y1 x2 y2
    if {$name eq "inverter"} {
        set x [expr {max($x, ($core_x1 + $core_x2 - ($x2 - $x1)) / 2)}]
    }
    place $name $x $top_bottom
    set x [expr {$x + ($x2 - $x1) + [um $well_gap]}]
}

# device geometry
set core [transistor core $core_nf ndiff,ndiffc top]
foreach name {inverter source offset filter_cap} {
    set $name [transistor $name [set ${name}_nf] pdiff,pdiffc bottom]
}
set r1 [resistor r1 1]
set r2 [resistor r2 $r2_segments]
set filter [resistor filter $filter_segments]
puts "rx_tia: devices placed"

# Run a vertical wire from a device to its bus and note where it lands. A
# metal1 wire gets a via1 at the bus, a metal3 wire a via2, and a metal4 wire
# a via3 on a via2 with enough metal3 between them for its minimum area.
# The bottom row comes up in metal1 and the top row down in metal3, so the
# two never meet whatever the sizes, save Cf in metal4 and the inverter's gate.
proc connect {net layer x y} {
    global bus landing
    vertical $layer $x $y $bus($net)
    if {$layer eq "metal4"} {
        set half [um 0.25]
        rect metal3 [expr {$x - $half}] [expr {$bus($net) - $half}] [expr {$x + $half}] [expr {$bus($net) + $half}]
        via via3 $x $bus($net)
    }
    via [dict get {metal1 via1 metal3 via2 metal4 via2} $layer] $x $bus($net)
    lappend landing($net) $x
}

# Join drain strips with a metal2 strap, then take it to a bus in metal3.
proc drain {strips y net} {
    strap $strips $y
    set x [expr {([lindex $strips 0 0] + [lindex $strips end 2]) / 2}]
    via via2 $x $y
    connect $net metal3 $x $y
}

# Join a row of gate contacts in metal1 and return its middle.
proc gates {device} {
    rect metal1 {*}[dict get $device pads]
    return [centre [dict get $device pads]]
}

# Extend source strips in metal1 to the guard ring's metal.
proc sources {device strips} {
    lassign [dict get $device ring] rx1 ry1 rx2 ry2
    foreach strip $strips {
        lassign $strip x1 y1 x2 y2
        if {$ry1 > $y2} {
            rect metal1 $x1 $y2 $x2 $ry1
        } else {
            rect metal1 $x1 $ry2 $x2 $y1
        }
    }
}

# PMOS row: sources to VDD, gates and drains down to the channel
set lift [um 0.5]
foreach {name net} {source OUT offset TAP inverter OUT} {
    set device [set $name]
    set strips [dict get $device strips]
    sources $device [every $strips 0]
    drain [every $strips 1] [expr {[lindex $strips 0 1] + $lift}] $net
}
sources $filter_cap [dict get $filter_cap strips]
foreach name {source offset filter_cap} {
    set device [set $name]
    gates $device
    lassign [centre [lindex [dict get $device fingers] 0]] x y
    via via1 $x $y
    via via2 $x $y
    connect VBF metal3 $x $y
}
lassign [gates $inverter] x y
connect IN metal1 $x $y

# core NMOS: sources to its ring, gate up to IN, drain up to OUT
set strips [dict get $core strips]
sources $core [every $strips 0]
drain [every $strips 1] [expr {[lindex $strips 0 3] - $lift}] OUT
lassign [gates $core] x y
connect IN metal1 $x $y

# feedback resistors: R1 from OUT to TAP, R2 in series segments to IN
lassign [centre [lindex [dict get $r1 top] 0]] x y
connect TAP metal1 $x $y
lassign [lindex [dict get $r1 bottom] 0] x1 y1 x2 y2
lassign [centre [list $x1 $y1 $x2 $y2]] x y
set outside [expr {[lindex [bounds r1] 0] - [um 0.6]}]
horizontal metal1 $y $outside $x2 $wire_width
connect OUT metal1 [expr {$outside + [um $wire_width] / 2}] $y

# Join series segments at alternate ends, first pair at the bottom.
proc series {device} {
    set top [dict get $device top]
    set bottom [dict get $device bottom]
    for {set i 0} {$i < [llength $top] - 1} {incr i} {
        set heads [expr {$i % 2 ? $top : $bottom}]
        lassign [lindex $heads $i] x1 y1
        lassign [lindex $heads [expr {$i + 1}]] - - x2 y2
        rect metal1 $x1 $y1 $x2 $y2
    }
}
series $r2
lassign [centre [lindex [dict get $r2 top] 0]] x y
connect TAP metal1 $x $y
lassign [centre [lindex [dict get $r2 top] end]] x y
connect IN metal1 $x $y

# VBT filter: VBF end up to its bus, VBT end out to the right side
series $filter
lassign [centre [lindex [dict get $filter top] 0]] x y
connect VBF metal1 $x $y
lassign [lindex [dict get $filter top] end] x1 y1 x2 y2
set vbt_y [lindex [centre [list $x1 $y1 $x2 $y2]] 1]
set vbt_x [expr {[lindex [bounds filter] 2] + [um 0.6]}]
horizontal metal1 $vbt_y $x1 $vbt_x $wire_width

# Cf: top plate and the bottom plate's metal4 tab up to the buses in metal4
lassign [bounds cf] cx1 cy1 cx2 cy2
lassign [probe cf mimcapcontact $cx1 $cy1 $cx2 $cy2] px1 py1 px2 py2
lassign [probe cf metal4 [expr {$px2 + 1}] $cy1 $cx2 $cy2] tx1 ty1 tx2 ty2
set inset [um 0.5]
connect OUT metal4 [expr {$px1 + $inset}] [expr {$py2 - $inset}]
connect IN metal4 [expr {($tx1 + $tx2) / 2}] [expr {$ty2 - $inset}]

# channel buses
set left 0
foreach net $buses {
    set xs [lsort -integer $landing($net)]
    set start [expr {[lindex $xs 0] - [um 0.3]}]
    horizontal metal2 $bus($net) $start [expr {[lindex $xs end] + [um 0.3]}] $bus_width
    set left [expr {min($left, $start)}]
}
puts "rx_tia: devices wired"

# supply rails and ring ties
lassign [bounds filter_cap] - - right
set top 0
set bottom 0
foreach name [concat $top_names $bottom_names] {
    lassign [bounds $name] x1 y1 x2 y2
    set top [expr {max($top, $y2)}]
    set bottom [expr {min($bottom, $y1)}]
    set right [expr {max($right, $x2)}]
}
set vdd_y [expr {$top + [um 0.5] + [um $rail_width] / 2}]
set vss_y [expr {$bottom - [um 0.5] - [um $rail_width] / 2}]
horizontal metal1 $vdd_y $left $right $rail_width
horizontal metal1 $vss_y $left $right $rail_width
foreach name $top_names {
    lassign [dict get [set $name] ring] x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 $vdd_y
}
foreach name {core r1 r2 filter} {
    lassign [dict get [set $name] ring] x1 y1 x2 y2
    rect metal1 $x1 $y2 $x2 $vss_y
}

# port labels
proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}
pin VDD metal1 [expr {($left + $right) / 2}] $vdd_y
pin VSS metal1 [expr {($left + $right) / 2}] $vss_y
pin IN metal2 [lindex [lsort -integer $landing(IN)] 0] $bus(IN)
pin OUT metal2 [lindex [lsort -integer $landing(OUT)] 0] $bus(OUT)
pin VBT metal1 $vbt_x $vbt_y

# write the GDS
file mkdir build/gds
gds write build/gds/rx_tia.gds
puts "rx_tia: [expr {($right - $left) / double($unit)}] x [expr {($vdd_y - $vss_y + [um $rail_width]) / double($unit)}] um"
