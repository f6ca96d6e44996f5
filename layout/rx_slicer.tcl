# rx_slicer layout

# device sizes: total width, length and fingers, as in the schematic
set pair     {w 48 l 0.18 nf 8}
set clock_p  {w 4 l 0.15 nf 2}
set clock_n  {w 2 l 0.15 nf 1}
set tail     {w 0.5 l 0.5 nf 1}
set keep     {w 0.42 l 0.8 nf 1}
set latch_p  {w 4 l 0.15 nf 2}
set latch_n  {w 2 l 0.15 nf 1}
set reset    {w 1 l 0.15 nf 1}
set nor_p    {w 2 l 0.15 nf 1}
set nor_n    {w 1 l 0.15 nf 1}
set buffer_p {w 2 l 0.15 nf 1}
set buffer_n {w 1 l 0.15 nf 1}

# gap above each row of rings, strap width and margin, in um
set gap {clock_p 1.0 pair 2.6 latch_p 0.5 latch_n 1.4 nor_p 1.4 nor_n 1.6}
set strap_width 0.6
set margin 0.7

# paint boxes and wires on the 5 nm grid
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

# metal2 is as wide as a via2's metal2, so no via sticks out of a wire
proc wire_width {layer width} {
    if {$width > 0} {
        return $width
    }
    return [expr {$layer eq "m2" ? 0.28 : 0.26}]
}

proc horizontal {layer y x1 x2 {width 0}} {
    set half [expr {[wire_width $layer $width] / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vertical {layer x y1 y2 {width 0}} {
    set half [expr {[wire_width $layer $width] / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# cover a cut with metal, longer by extra at both ends of its run (h or v)
proc cover {layer x y size extra run} {
    set along [expr {$size / 2.0 + $extra}]
    set across [expr {$size / 2.0}]
    if {$run eq "h"} {
        rect $layer [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
    } else {
        rect $layer [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
    }
}

proc via1 {x y {lower v} {upper v}} {
    cover m1 $x $y 0.26 0.03 $lower
    cover m2 $x $y 0.26 0.03 $upper
    cover via1 $x $y 0.26 0 h
}

proc via2 {x y {lower v}} {
    cover m2 $x $y 0.28 0.045 $lower
    cover m3 $x $y 0.34 0 h
    cover via2 $x $y 0.28 0 h
}

# read geometry back from the layout
proc query {layer x1 y1 x2 y2} {
    select clear
    box values [on_grid [expr {$x1 - 0.005}]] [on_grid [expr {$y1 - 0.005}]] \
        [on_grid [expr {$x2 + 0.005}]] [on_grid [expr {$y2 + 0.005}]]
    select area $layer
    if {[lindex [what -list] 0] eq ""} {
        return {}
    }
    return [select bbox]
}

# generate one device, check what the generator kept, and measure it alone
proc device {name type size args} {
    global geometry
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size nf]

    # park each new cell apart, because Magic refuses an exact copy on top of another
    select top cell
    set parking [expr {100 * [dict size $geometry]}]
    box values $parking -100 $parking -100
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name -spice w $w l $l nf $nf guard 1 {*}$args

    # fail where the generator clamped a value
    set kept [cellname list property [instance list celldef $name] parameters]
    set wanted [dict merge [dict create w [expr {double($w) / $nf}] l $l nf $nf guard 1] [dict create {*}$args]]
    dict for {key value} $wanted {
        if {abs([dict get $kept $key] - $value) > 1e-6} {
            error "$name: generator kept $key [dict get $kept $key], not $value"
        }
    }
    dict set geometry $name type $type
    dict set geometry $name nf $nf
    measure $name
}

proc measure {name} {
    global geometry
    set type [dict get $geometry $name type]
    set nf [dict get $geometry $name nf]
    set tap [expr {$type eq "pfet" ? "nsubdiffcont" : "psubdiffcont"}]
    set contact [expr {$type eq "pfet" ? "pdiffc" : "ndiffc"}]
    select cell $name
    lassign [box values] bx1 by1 bx2 by2

    # find the guard ring's centre line
    lassign [query $tap $bx1 $by1 $bx2 $by2] rx1 ry1 rx2 ry2
    set ym [expr {($ry1 + $ry2) / 2.0}]
    lassign [query $tap $rx1 $ym [expr {$rx1 + 0.3}] $ym] sx1 - sx2 -
    set half [expr {($sx2 - $sx1) / 2.0}]
    set frame [list [on_grid [expr {$rx1 + $half}]] [on_grid [expr {$ry1 + $half}]] \
        [on_grid [expr {$rx2 - $half}]] [on_grid [expr {$ry2 - $half}]]]
    lassign $frame fx1 fy1 fx2 fy2

    # find the channel band and the diffusion contact strips
    lassign [query $type [expr {$fx1 + 0.2}] [expr {$fy1 + 0.2}] [expr {$fx2 - 0.2}] [expr {$fy2 - 0.2}]] - band1 - band2
    set yc [expr {($band1 + $band2) / 2.0}]
    lassign [query $contact [expr {$fx1 + 0.2}] $yc [expr {$fx2 - 0.2}] $yc] cx1 - cx2 -
    lassign [query $contact $cx1 $yc [expr {$cx1 + 0.3}] $yc] - - first -
    set width [expr {$first - $cx1}]
    set pitch [expr {($cx2 - $cx1 - $width) / double($nf)}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [on_grid [expr {$cx1 + $width / 2.0 + $k * $pitch}]]
    }
    dict set geometry $name frame $frame
    dict set geometry $name band [list $band1 $band2]
    dict set geometry $name strips $strips
    dict set geometry $name pitch $pitch
}

proc get {name key} {
    global geometry
    return [dict get $geometry $name $key]
}

proc frame {name side} {
    lassign [get $name frame] x1 y1 x2 y2
    return [dict get [dict create left $x1 bottom $y1 right $x2 top $y2] $side]
}

proc width {name} {
    return [expr {[frame $name right] - [frame $name left]}]
}

proc height {name} {
    return [expr {[frame $name top] - [frame $name bottom]}]
}

proc strip {name k} {
    return [lindex [get $name strips] $k]
}

proc finger {name k} {
    return [expr {([strip $name $k] + [strip $name [expr {$k + 1}]]) / 2.0}]
}

proc band {name side} {
    lassign [get $name band] y1 y2
    return [expr {$side eq "top" ? $y2 : $y1}]
}

proc middle {name} {
    return [expr {([band $name bottom] + [band $name top]) / 2.0}]
}

# the strip nearest the axis, and the one farthest from it
proc inner {name} {
    return [expr {[frame $name left] < -0.001 ? [get $name nf] : 0}]
}

proc outer {name} {
    return [expr {[frame $name left] < -0.001 ? 0 : [get $name nf]}]
}

# find the metal1 pad of a finger's gate contact on one side, {} where it has none
proc pad {name k side} {
    set x [finger $name $k]
    set reach [expr {[get $name pitch] / 2.0 - 0.02}]
    if {$side eq "top"} {
        set y1 [expr {[band $name top] + 0.02}]
        set y2 [expr {[frame $name top] - 0.2}]
    } else {
        set y1 [expr {[frame $name bottom] + 0.2}]
        set y2 [expr {[band $name bottom] - 0.02}]
    }
    return [query m1 [expr {$x - $reach}] $y1 [expr {$x + $reach}] $y2]
}

proc pad_y {name k side} {
    lassign [pad $name $k $side] - y1 - y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc contacted {name side} {
    for {set k 0} {$k < [get $name nf]} {incr k} {
        if {[pad $name $k $side] ne ""} {
            return $k
        }
    }
    error "$name has no gate contact on the $side"
}

# place a device by the centre of its ring, mirrored if asked
proc place {name x y {mirror 0}} {
    global geometry
    lassign [get $name frame] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2.0}]
    select cell $name
    if {$mirror} {
        sideways
        set strips {}
        foreach strip [lreverse [get $name strips]] {
            lappend strips [expr {2 * $centre - $strip}]
        }
        dict set geometry $name strips $strips
    }
    lassign [box values] bx1 by1
    set dx [on_grid [expr {$x - $centre}]]
    set dy [on_grid [expr {$y - ($y1 + $y2) / 2.0}]]
    move to [on_grid [expr {$bx1 + $dx}]] [on_grid [expr {$by1 + $dy}]]

    # move the geometry measured alone with the cell
    dict set geometry $name frame [list [on_grid [expr {$x1 + $dx}]] [on_grid [expr {$y1 + $dy}]] \
        [on_grid [expr {$x2 + $dx}]] [on_grid [expr {$y2 + $dy}]]]
    lassign [get $name band] band1 band2
    dict set geometry $name band [list [on_grid [expr {$band1 + $dy}]] [on_grid [expr {$band2 + $dy}]]]
    set strips {}
    foreach strip [get $name strips] {
        lappend strips [on_grid [expr {$strip + $dx}]]
    }
    dict set geometry $name strips $strips
}

# place abutted rings from x0 rightwards, centred on y
proc row {names x0 y} {
    set x $x0
    foreach name $names {
        place $name [expr {$x + [width $name] / 2.0}] $y
        set x [expr {$x + [width $name]}]
    }
}

# join the gates of fingers first..last by poly to the one contact among them on a side
proc strap {name first last side} {
    set contacted {}
    for {set k $first} {$k <= $last} {incr k} {
        if {[pad $name $k $side] ne ""} {
            lappend contacted $k
        }
    }
    if {[llength $contacted] != 1} {
        error "$name: fingers $first to $last have [llength $contacted] gate contacts on the $side"
    }
    lassign [pad $name [lindex $contacted 0] $side] px1 py1 px2 py2
    lassign [query polycont $px1 $py1 $px2 $py2] cx1 cy1 cx2 cy2
    set yc [expr {($cy1 + $cy2) / 2.0}]
    lassign [query poly [expr {$px1 - 0.2}] $yc [expr {$px2 + 0.2}] $yc] gx1 - gx2 -
    set grow [expr {$cx1 - $gx1}]
    set bar1 [expr {$cy1 - $grow}]
    set bar2 [expr {$cy2 + $grow}]
    set edge [band $name $side]
    set inward [expr {$side eq "top" ? -1 : 1}]
    set x1 $gx1
    set x2 $gx2
    for {set k $first} {$k <= $last} {incr k} {
        set x [finger $name $k]
        lassign [query [get $name type] [expr {$x - 0.1}] [middle $name] [expr {$x + 0.1}] [middle $name]] fx1 - fx2 -
        set x1 [expr {min($x1, $fx1)}]
        set x2 [expr {max($x2, $fx2)}]
        rect poly $fx1 [expr {$edge - $inward * 0.05}] $fx2 [expr {$side eq "top" ? $bar1 : $bar2}]
    }
    rect poly $x1 $bar1 $x2 $bar2
}

# tie an outer strip to the ring beside it in local interconnect
proc tie {name k} {
    set ring [expr {$k == 0 ? [frame $name left] : [frame $name right]}]
    set y [middle $name]
    rect li [strip $name $k] [expr {$y - 0.085}] $ring [expr {$y + 0.085}]
}

# tie a dummy's gate to the outer strip beside it in metal1
proc dummy {name k strip} {
    set side [expr {[pad $name $k top] ne "" ? "top" : "bottom"}]
    lassign [pad $name $k $side] x1 y1 x2 y2
    set x [strip $name $strip]
    rect m1 [expr {min($x1, $x - 0.115)}] $y1 [expr {max($x2, $x + 0.115)}] $y2
    rect m1 [expr {$x - 0.115}] [band $name $side] [expr {$x + 0.115}] [expr {($y1 + $y2) / 2.0}]
}

# put a via on a finger's gate pad, its metal2 leaving vertically
proc gate_via {name k side} {
    set x [finger $name $k]
    via1 $x [pad_y $name $k $side] h v
    return $x
}

# run metal1 straight out of a gate pad to y
proc gate_wire {name k side y} {
    lassign [pad $name $k $side] x1 y1 x2 y2
    rect m1 $x1 [expr {($y1 + $y2) / 2.0}] $x2 $y
}

# put a via on a strip at y, its metal2 running along a wire (h or v)
proc strip_via {name k y {run v}} {
    via1 [strip $name $k] $y v $run
    return [strip $name $k]
}

# tie the metal1 of a ring side to a supply strap
proc supply {name side strap} {
    set y [middle $name]
    horizontal m1 $y [frame $name $side] $strap
    via1 $strap $y h h
    via2 $strap $y h
}

proc port_label {text layer x y} {
    box values [on_grid [expr {$x - 0.13}]] [on_grid [expr {$y - 0.13}]] [on_grid [expr {$x + 0.13}]] [on_grid [expr {$y + 0.13}]]
    label $text c $layer
}

# start the cell
set geometry [dict create]
drc off
units microns
snap internal
cellname create rx_slicer
load rx_slicer

# generate the clock inverter, tail and keep-alive
puts "layout: generating devices"
device xckn nfet $clock_n viagl 100 viagr 100
device xkeep pfet $keep viagl 100
device xckp pfet $clock_p
device xtail pfet $tail

# generate the pair as one row of nf two-finger units and a dummy at each end
set units [dict get $pair nf]
if {$units % 4} {
    error "the pair's ABBA row needs nf a multiple of 4, not $units"
}
set pair_row [dict create w [expr {2.0 * [dict get $pair w] * ($units + 1) / $units}] \
    l [dict get $pair l] nf [expr {2 * $units + 2}]]
device xpair pfet $pair_row viagl 100 viagr 100

# generate the latch, resets, SR latch and buffers
device xlpr pfet $latch_p
device xlps pfet $latch_p
device xlnr nfet $latch_n viagl 100
device xrsr nfet $reset
device xrss nfet $reset
device xlns nfet $latch_n viagr 100
device xobp pfet $buffer_p viagl 100
device xqp1 pfet $nor_p
device xqp2 pfet $nor_p
device xbp2 pfet $nor_p
device xbp1 pfet $nor_p
device xop pfet $buffer_p
device xobn nfet $buffer_n
device xqn1 nfet $nor_n
device xqn2 nfet $nor_n
device xbn2 nfet $nor_n
device xbn1 nfet $nor_n
device xon nfet $buffer_n viagr 100

# place the rows top down, each centred on the axis x = 0
puts "layout: placing rows"
proc below {above row name} {
    global gap y
    set y [expr {$y - [height $above] / 2.0 - [dict get $gap $row] - [height $name] / 2.0}]
}
set y 0
place xckn 0 $y
below xckn clock_p xckp
place xckp 0 $y
row {xkeep} [expr {-[width xckp] / 2.0 - [width xkeep]}] $y
row {xtail} [expr {[width xckp] / 2.0}] $y
below xckp pair xpair
place xpair 0 $y
below xpair latch_p xlpr
place xlpr [expr {-[width xlpr] / 2.0}] $y
place xlps [expr {[width xlps] / 2.0}] $y 1
below xlpr latch_n xlnr
row {xlnr xrsr} [expr {-[width xlnr] - [width xrsr]}] $y
row {xrss xlns} 0 $y
below xlnr nor_p xqp1
row {xobp xqp1 xqp2} [expr {-[width xobp] - [width xqp1] - [width xqp2]}] $y
row {xbp2 xbp1 xop} 0 $y
below xqp1 nor_n xqn1
row {xobn xqn1 xqn2} [expr {-[width xobn] - [width xqn1] - [width xqn2]}] $y
row {xbn2 xbn1 xon} 0 $y

# check that the SR latch's gate lines can run straight from PMOS to NMOS
set columns {xobp xobn xqp1 xqn1 xqp2 xqn2 xbp2 xbn2 xbp1 xbn1 xop xon}
foreach {upper lower} $columns {
    if {abs([finger $upper 0] - [finger $lower 0]) > 0.001} {
        error "$upper and $lower are not in one column"
    }
}

# draw the supply straps at the block edges
set half_width 0
foreach name [dict keys $geometry] {
    set half_width [expr {max($half_width, -[frame $name left], [frame $name right])}]
}
set vdd_x [on_grid [expr {-$half_width - $margin - $strap_width / 2.0}]]
set vss_x [on_grid [expr {$half_width + $margin + $strap_width / 2.0}]]
set block_top [expr {[frame xckn top] + 1.0}]
set block_bottom [expr {[frame xon bottom] - 0.6}]
vertical m3 $vdd_x $block_top $block_bottom $strap_width
vertical m3 $vss_x $block_top $block_bottom $strap_width

puts "layout: wiring the clock inverter, tail and keep-alive"
set y_clock [expr {([frame xckn bottom] + [frame xckp top]) / 2.0}]
set y_inp [expr {[frame xpair top] + 0.5}]
set y_inn [expr {$y_inp + 0.6}]
set y_drop [expr {$y_inn + 0.6}]
set y_branch [expr {$y_drop + 0.5}]
if {$y_branch > [frame xckp bottom] - 0.3} {
    error "the gap above the pair is too small for the CLKB branch"
}

# bring CLK in from the top edge on the axis
tie xckn 0
lassign [pad xckn 0 top] x1 y1 x2 y2
rect m1 $x1 [expr {($y1 + $y2) / 2.0}] $x2 $block_top
set clk_x [expr {($x1 + $x2) / 2.0}]
supply xckn right $vss_x

# feed both clock PMOS fingers from the top contact
strap xckp 0 1 top
tie xckp 0
tie xckp 2
lassign [pad xckp [contacted xckp top] top] x1 y1 x2 y2
lassign [pad xckn 0 bottom] nx1 ny1 nx2 ny2
rect m1 [expr {min($x1, $nx1)}] [expr {($y1 + $y2) / 2.0}] [expr {max($x2, $nx2)}] [expr {($ny1 + $ny2) / 2.0}]

# run CLKB down the axis from both drains
strip_via xckn 1 [middle xckn]
horizontal m2 [middle xckn] [strip xckn 1] 0
strip_via xckp 1 [middle xckp]
vertical m2 0 [middle xckn] $y_drop
via2 0 $y_drop

# gate the tail with CLKB
tie xtail [inner xtail]
set x [gate_via xtail 0 bottom]
vertical m2 $x [pad_y xtail 0 bottom] $y_branch
horizontal m2 $y_branch $x 0

# tie the keep-alive's gate to the clock NMOS's ring
tie xkeep [inner xkeep]
gate_wire xkeep 0 top $y_clock
lassign [pad xkeep 0 top] x1 - x2 -
horizontal m1 $y_clock [expr {($x1 + $x2) / 2.0}] [frame xckn left]
vertical m1 [frame xckn left] $y_clock [expr {[frame xckn bottom] + 0.3}]
supply xkeep left $vdd_x

# drop CS from the tail and keep-alive drains to metal3; the tail's is narrow beside its gate via
set drops {}
foreach name {xkeep xtail} {
    set x [strip_via $name [outer $name] [middle $name]]
    vertical m2 $x [middle $name] $y_drop 0.2
    via2 $x $y_drop
    lappend drops $x
}

puts "layout: wiring the input pair"
proc unit_side {i} {
    return [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
}
set last_finger [expr {2 * $units + 1}]
set last_strip [expr {2 * $units + 2}]
set band_height [expr {[band xpair top] - [band xpair bottom]}]
set y_cs [expr {[band xpair top] - 0.25 * $band_height}]
set y_drain(A) [expr {[band xpair bottom] + 0.3 * $band_height}]
set y_drain(B) [expr {$y_drain(A) + 0.6}]
set y_gate(A) $y_inp
set y_gate(B) $y_inn

# short the dummies to CS
dummy xpair 0 0
dummy xpair $last_finger $last_strip

# join the sources, dummies and the pair's ring on CS
foreach k [list 0 $last_strip] {
    strip_via xpair $k $y_cs h
}
for {set k 1} {$k < $last_strip} {incr k 2} {
    strip_via xpair $k $y_cs h
}
horizontal m2 $y_cs [frame xpair left] [frame xpair right]
via1 [frame xpair left] $y_cs v h
via1 [frame xpair right] $y_cs v h
foreach x $drops {
    vertical m3 $x $y_drop $y_cs 0.34
    via2 $x $y_cs h
}

# join unit i (fingers 2i+1 and 2i+2, drain strip 2i+2) to DA and INP, or DB and INN
set drains(A) {}
set drains(B) {}
for {set i 0} {$i < $units} {incr i} {
    set side [unit_side $i]
    lappend drains($side) [strip_via xpair [expr {2 * $i + 2}] $y_drain($side) h]
    set first [expr {2 * $i + 1}]
    strap xpair $first [expr {$first + 1}] top
    set x [gate_via xpair $first top]
    vertical m2 $x [pad_y xpair $first top] $y_gate($side)
    via1 $x $y_gate($side) h v
    lappend gates($side) $x
}
foreach side {A B} {
    set drains($side) [lsort -real $drains($side)]
    horizontal m2 $y_drain($side) [lindex $drains($side) 0] [lindex $drains($side) end]
}
horizontal m1 $y_inp $vdd_x [lindex [lsort -real $gates(A)] end]
horizontal m1 $y_inn [lindex [lsort -real $gates(B)] 0] $vss_x

puts "layout: wiring the latch"
set y_xs [expr {[frame xlpr bottom] - 0.45}]
set y_xr [expr {$y_xs - 0.6}]
set y_up [expr {([band xpair bottom] + [frame xpair bottom]) / 2.0}]
set x_xr [finger xlnr 0]
set x_xs [finger xlns 0]

# let the latch PMOS share the pair's well, which the pair's ring taps
rect nwell [frame xlpr left] [frame xlpr top] [frame xlps right] [frame xpair bottom]

# join the latch PMOS: XR (XS) on the outer strips, DA (DB) up from the middle one
foreach {name own other drain} [list xlpr $y_xr $y_xs A xlps $y_xs $y_xr B] {
    strap $name 0 1 bottom
    set y_bar [expr {[band $name bottom] + 0.3}]
    set x [strip_via $name [inner $name] $y_bar h]
    strip_via $name [outer $name] $y_bar h
    horizontal m2 $y_bar [strip $name 0] [strip $name 2]
    vertical m2 $x $y_bar $own
    set y_source [expr {[band $name top] - 0.3}]
    set x [strip_via $name 1 $y_source]
    vertical m2 $x $y_source $y_up
    via2 $x $y_up
    vertical m3 $x $y_up $y_drain($drain) 0.34
    via2 $x $y_drain($drain) h
    gate_wire $name [contacted $name bottom] bottom $other
}

# join the latch NMOS and resets: gates up in metal1, drains up in metal2
foreach {name gate drain} [list xlnr $y_xs $y_xr xlns $y_xr $y_xs] {
    tie $name [outer $name]
    gate_wire $name 0 top $gate
    set x [strip_via $name [inner $name] [middle $name]]
    vertical m2 $x [middle $name] $drain
}
foreach {name drain} [list xrsr $y_xr xrss $y_xs] {
    tie $name [outer $name]
    set y_from [expr {[band $name top] - 0.3}]
    set x [strip_via $name [inner $name] $y_from]
    vertical m2 $x $y_from $drain
}
supply xlns right $vss_x

# cross-couple: each net is metal2 on its drains' side and metal1 on its gates' side
horizontal m2 $y_xr $x_xr 0
horizontal m1 $y_xr 0 $x_xs
via1 0 $y_xr h h
horizontal m1 $y_xs $x_xr 0
horizontal m2 $y_xs 0 $x_xs
via1 0 $y_xs h h

puts "layout: wiring the resets and the SR latch"
set y_reset [expr {[frame xlnr bottom] - 0.5}]
set y_nor [expr {[frame xqp1 top] + 0.45}]

# bring CLKB down the axis to the resets
foreach name {xrsr xrss} {
    set x [gate_via $name 0 bottom]
    vertical m2 $x [pad_y $name 0 bottom] $y_reset
}
horizontal m2 $y_reset [finger xrsr 0] [finger xrss 0]
vertical m3 0 $y_drop $y_reset 0.34
via2 0 $y_reset h

# bring XR and XS down to the SR latch in metal3
foreach {x y_latch upper} [list $x_xr $y_xr xqp1 $x_xs $y_xs xbp1] {
    via2 $x $y_latch h
    vertical m3 $x $y_latch $y_nor 0.34
    via2 $x $y_nor v
    via1 $x $y_nor v v
    gate_wire $upper 0 top $y_nor
}

# tie the sources to the rings and join the stacks and parallel drains
foreach {name k} {xobp 1 xqp1 0 xbp1 1 xop 0 xobn 1 xqn1 0 xqn2 1 xbn2 0 xbn1 1 xon 0} {
    tie $name $k
}
foreach {outer_name inner_name} {xqp1 xqp2 xbp1 xbp2 xqn1 xqn2 xbn1 xbn2} {
    set y [middle $outer_name]
    strip_via $outer_name [inner $outer_name] $y h
    strip_via $inner_name [outer $inner_name] $y h
    horizontal m2 $y [strip $outer_name [inner $outer_name]] [strip $inner_name [outer $inner_name]]
}
supply xobp left $vdd_x
supply xon right $vss_x

# run each gate line from the PMOS down to the NMOS
foreach {upper lower} $columns {
    lassign [pad $upper 0 bottom] x1 - x2 -
    rect m1 $x1 [pad_y $upper 0 bottom] $x2 [pad_y $lower 0 top]
}

# join Q and QB: metal2 on the drains' side, metal1 across the axis to the other side's gates
set y_qb [expr {[frame xqp2 bottom] - 0.5}]
set y_q [expr {$y_qb - 0.6}]
set y_out [expr {($y_q + $y_qb) / 2.0}]
foreach {upper lower buffer_p buffer_n y_own gate port edge} [list \
        xqp2 xqn2 xobp xobn $y_q xbp2 OUTB $vdd_x \
        xbp2 xbn2 xop xon $y_qb xqp2 OUT $vss_x] {
    set y_from [expr {[band $upper bottom] + 0.3}]
    set x [strip_via $upper [inner $upper] $y_from]
    vertical m2 $x $y_from $y_own
    set x [strip_via $lower [outer $lower] [middle $lower] h]
    vertical m2 $x [middle $lower] $y_own
    set x_gate [finger $buffer_p 0]
    set x_jog [expr {$x_gate > 0 ? $x_gate - 0.5 : $x_gate + 0.5}]
    horizontal m2 $y_own $x_jog 0
    via1 $x_jog $y_own h h
    horizontal m1 $y_own $x_gate $x_jog
    via1 0 $y_own h h
    horizontal m1 $y_own 0 [finger $gate 0]

    # take the buffer's output to the block edge
    set y_from [expr {[band $buffer_p bottom] + 0.3}]
    set x [strip_via $buffer_p [outer $buffer_p] $y_from]
    strip_via $buffer_n [outer $buffer_n] [middle $buffer_n]
    vertical m2 $x $y_from [middle $buffer_n]
    horizontal m2 $y_out $x $edge
    set port_x($port) $edge
}

# grow gate pads left bare, which are below metal1's minimum area
foreach name [dict keys $geometry] {
    for {set k 0} {$k < [get $name nf]} {incr k} {
        foreach side {top bottom} {
            set box [pad $name $k $side]
            if {$box eq ""} {
                continue
            }
            lassign $box x1 y1 x2 y2
            set need [expr {0.084 / ($x2 - $x1)}]
            if {$y2 - $y1 >= $need} {
                continue
            }
            if {$side eq "top"} {
                rect m1 $x1 $y1 $x2 [expr {$y1 + $need}]
            } else {
                rect m1 $x1 [expr {$y2 - $need}] $x2 $y2
            }
        }
    }
}

# label the ports
set middle_y [expr {($block_top + $block_bottom) / 2.0}]
port_label VDD m3 $vdd_x $middle_y
port_label VSS m3 $vss_x $middle_y
port_label CLK m1 $clk_x [expr {$block_top - 0.13}]
port_label INP m1 $vdd_x $y_inp
port_label INN m1 $vss_x $y_inn
port_label OUT m2 $port_x(OUT) $y_out
port_label OUTB m2 $port_x(OUTB) $y_out

# write the GDS
select top cell
puts "layout: writing build/gds/rx_slicer.gds"
gds write build/gds/rx_slicer.gds
