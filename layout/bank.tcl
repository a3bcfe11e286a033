# fixed antiparallel mim pair, width and length in um, the same as fixed_size in the schematic
set fixed_size 20.5

set unit_size 11.6
set row_pitch 14.0

# the kit's sram macros hold a cell named bank, so keep them off the search path
path search [lsearch -all -inline -not [path search] *sram_macros*]
load bank -force

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# caps, plates and tank wiring are mirrored about x = axis, the lp side on the left
set axis 29.705
proc mirror {x1 x2} {
    global axis
    return [list [expr {2 * $axis - $x2}] [expr {2 * $axis - $x1}]]
}
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    lassign [mirror $x1 $x2] m1 m2
    rect $layer $m1 $y1 $m2 $y2
}

proc device {name x y flip args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell {*}$args
    select cell $name
    if {$flip} {sideways}
    select clear
}

# a 0.35 um poly resistor laid along x, its poly starting at (x, y)
proc lying_resistor {name x y length} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $length guard 0
    select cell $name
    clockwise 90
    select clear
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# vertical plan: precharge resistors, drivers, precharge and gate tracks, plate bus, column
set driver_y 9.0
set line_y [list [expr {$driver_y - 1.5}] [expr {$driver_y - 3.7}] [expr {$driver_y - 5.9}] [expr {$driver_y - 8.1}]]
set track_low [expr {$driver_y + 13.5}]
set track_high [expr {$driver_y + 14.5}]
set band_low [expr {$driver_y + 15.5}]
set band_high [expr {$driver_y + 16.6}]
set plate_y [expr {$driver_y + 17.8}]
set array_y [expr {$driver_y + 19.8}]
set unit_rows 15
set fixed_y [expr {$array_y + $unit_rows * $row_pitch + 12.0 + 2.5}]
set stack_top [expr {$array_y + $unit_rows * $row_pitch + 12.0}]

# horizontal plan, left half; precharge lines and the supply line on the right
set cap_x 8.0
set switch_x 28.6
set pulldown_x 27.2
set strip_x1 25.9
set strip_x2 26.7
set supply_x 37.01
proc gate_x {bit} {return [expr {22.6 + 0.9 * (3 - $bit)}]}
proc preb_x {bit} {return [expr {33.61 + 0.9 * (3 - $bit)}]}
proc plate_x {bit} {return [expr {3.0 + 1.0 * $bit}]}
proc res_x {bit} {return [expr {-7.5 + 2.0 * $bit}]}

# one unit: mim a, switch, pull-downs, precharge pmos and mim b, wired to the bit's lines
proc unit {index row bit} {
    global array_y row_pitch unit_size cap_x switch_x pulldown_x axis supply_x
    set y [expr {$array_y + $row * $row_pitch}]
    set sy [expr {$y + 1.5}]
    lassign [mirror $cap_x [expr {$cap_x + 13.46}]] cb_x

    device ca$index $cap_x $y 0 sky130::sky130_fd_pr__cap_mim_m3_1 ca$index w $unit_size l $unit_size
    device cb$index $cb_x $y 1 sky130::sky130_fd_pr__cap_mim_m3_1 cb$index w $unit_size l $unit_size
    device ms$index $switch_x $sy 0 sky130::sky130_fd_pr__nfet_01v8 ms$index w 8 l 0.15 nf 4 guard 0 topc 0 botc 1
    device ma$index $pulldown_x $sy 0 sky130::sky130_fd_pr__nfet_01v8 ma$index w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
    lassign [mirror $pulldown_x [expr {$pulldown_x + 0.73}]] mb_x
    device mb$index $mb_x $sy 0 sky130::sky130_fd_pr__nfet_01v8 mb$index w 2 l 0.15 nf 1 guard 0 topc 0 botc 1

    set x $switch_x
    # gate: top and bottom contacts, the left riser, both pull-downs
    rect metal1 [expr {$x - 0.43}] [expr {$sy + 8.60}] [expr {$x + 1.97}] [expr {$sy + 8.83}]
    rect metal1 [expr {$x - 0.43}] [expr {$sy + 0.05}] [expr {$x - 0.15}] [expr {$sy + 8.83}]
    rect metal1 [expr {$pulldown_x + 0.22}] [expr {$sy + 0.05}] [expr {$mb_x + 0.51}] [expr {$sy + 0.28}]
    rect via1 [expr {$x - 0.42}] [expr {$sy + 7.4}] [expr {$x - 0.16}] [expr {$sy + 7.9}]
    set gx [gate_x $bit]
    rect metal2 $gx [expr {$sy + 7.4}] [expr {$x - 0.16}] [expr {$sy + 7.9}]
    rect via1 $gx [expr {$sy + 7.4}] [expr {$gx + 0.4}] [expr {$sy + 7.9}]

    # pa: drain fingers and pull-down a to mim a
    # wide straps and via arrays, because their resistance adds to the switch's 24 ohm
    foreach finger {0.625 1.585} {
        rect via1 [expr {$x + $finger - 0.13}] [expr {$sy + 1.0}] [expr {$x + $finger + 0.13}] [expr {$sy + 3.6}]
    }
    rect metal1 [expr {$pulldown_x + 0.455}] [expr {$sy + 0.44}] [expr {$pulldown_x + 0.715}] [expr {$sy + 3.55}]
    rect via1 [expr {$pulldown_x + 0.455}] [expr {$sy + 1.0}] [expr {$pulldown_x + 0.715}] [expr {$sy + 3.5}]
    rect metal2 26.0 [expr {$sy + 0.9}] [expr {$x + 1.78}] [expr {$sy + 3.7}]
    rect via2 26.1 [expr {$sy + 1.0}] 27.4 [expr {$sy + 3.6}]
    rect metal3 [expr {$cap_x + 13.4}] [expr {$sy + 0.9}] [expr {$axis - 1.005}] [expr {$sy + 3.7}]

    # pb: source fingers and pull-down b to mim b
    foreach finger {0.145 1.105 2.065} {
        rect via1 [expr {$x + $finger - 0.13}] [expr {$sy + 4.8}] [expr {$x + $finger + 0.13}] [expr {$sy + 7.1}]
    }
    rect metal1 [expr {$x + 1.95}] [expr {$sy + 0.6}] [expr {$mb_x + 0.26}] [expr {$sy + 1.3}]
    lassign [mirror 26.0 26.0] strap_end
    lassign [mirror 26.1 27.4] v1 v2
    lassign [mirror [expr {$cap_x + 13.4}] [expr {$axis - 1.005}]] t1 t2
    rect metal2 [expr {$x - 0.1}] [expr {$sy + 4.7}] $strap_end [expr {$sy + 7.2}]
    rect via2 $v1 [expr {$sy + 4.8}] $v2 [expr {$sy + 7.1}]
    rect metal3 $t1 [expr {$sy + 4.7}] $t2 [expr {$sy + 7.2}]

    # pull-down sources to the substrate strips
    rect metal1 26.6 [expr {$sy + 0.6}] [expr {$pulldown_x + 0.26}] [expr {$sy + 1.3}]
    rect metal1 [expr {$mb_x + 0.47}] [expr {$sy + 0.6}] 32.81 [expr {$sy + 1.3}]

    # precharge pmos above the switch in one well, sources towards the axis
    set py [expr {$sy + 9.1}]
    set pmos_x [expr {$axis - 1.51}]
    lassign [mirror $pmos_x [expr {$pmos_x + 1.29}]] pb_x
    device pa$index $pmos_x $py 0 sky130::sky130_fd_pr__pfet_01v8_lvt pa$index w 2 l 0.35 nf 1 guard 0 topc 0 botc 1
    device pb$index $pb_x $py 1 sky130::sky130_fd_pr__pfet_01v8_lvt pb$index w 2 l 0.35 nf 1 guard 0 topc 0 botc 1
    rect nwell [expr {$axis - 1.705}] [expr {$sy + 8.85}] [expr {$axis + 1.705}] [expr {$sy + 12.8}]

    # drains up to the plate straps on metal3
    pair via1 [expr {$axis - 1.315}] [expr {$sy + 10.9}] [expr {$axis - 1.055}] [expr {$sy + 11.4}]
    pair via2 [expr {$axis - 1.4}] [expr {$sy + 10.9}] [expr {$axis - 1.0}] [expr {$sy + 11.4}]
    rect metal3 [expr {$axis - 1.505}] [expr {$sy + 0.9}] [expr {$axis - 1.005}] [expr {$sy + 11.45}]
    rect metal3 [expr {$axis + 1.005}] [expr {$sy + 4.7}] [expr {$axis + 1.505}] [expr {$sy + 11.45}]

    # sources up to the plate bias line on the axis
    rect metal1 [expr {$axis - 0.66}] [expr {$sy + 10.0}] [expr {$axis + 0.66}] [expr {$sy + 10.5}]
    rect via1 [expr {$axis - 0.13}] [expr {$sy + 10.0}] [expr {$axis + 0.13}] [expr {$sy + 10.5}]
    rect via2 [expr {$axis - 0.2}] [expr {$sy + 10.0}] [expr {$axis + 0.2}] [expr {$sy + 10.5}]
    rect metal3 [expr {$axis - 0.3}] [expr {$sy + 9.95}] [expr {$axis + 0.3}] [expr {$sy + 10.55}]
    rect via3 [expr {$axis - 0.2}] [expr {$sy + 10.0}] [expr {$axis + 0.2}] [expr {$sy + 10.5}]

    # gates joined below the devices, out to the bit's precharge line
    rect metal1 [expr {$axis - 1.02}] [expr {$sy + 9.165}] [expr {$axis + 1.02}] [expr {$sy + 9.395}]
    rect via1 [expr {$axis - 0.13}] [expr {$sy + 9.05}] [expr {$axis + 0.13}] [expr {$sy + 9.45}]
    set qx [preb_x $bit]
    rect metal2 [expr {$axis - 0.13}] [expr {$sy + 9.05}] [expr {$qx + 0.4}] [expr {$sy + 9.45}]
    rect via1 $qx [expr {$sy + 9.05}] [expr {$qx + 0.4}] [expr {$sy + 9.45}]

    # well tap out to the supply line
    rect nsubdiff [expr {$axis - 1.4}] [expr {$sy + 11.9}] [expr {$axis + 1.4}] [expr {$sy + 12.5}]
    rect nsubdiffcont [expr {$axis - 1.2}] [expr {$sy + 12.05}] [expr {$axis + 1.2}] [expr {$sy + 12.35}]
    rect locali [expr {$axis - 1.3}] [expr {$sy + 11.97}] [expr {$axis + 1.3}] [expr {$sy + 12.43}]
    rect viali [expr {$axis - 1.2}] [expr {$sy + 12.05}] [expr {$axis + 1.2}] [expr {$sy + 12.35}]
    rect metal1 [expr {$axis - 1.3}] [expr {$sy + 11.95}] [expr {$axis + 1.3}] [expr {$sy + 12.45}]
    rect via1 [expr {$axis + 0.8}] [expr {$sy + 11.95}] [expr {$axis + 1.2}] [expr {$sy + 12.45}]
    rect metal2 [expr {$axis + 0.8}] [expr {$sy + 11.95}] [expr {$supply_x + 0.4}] [expr {$sy + 12.45}]
    rect via1 $supply_x [expr {$sy + 11.95}] [expr {$supply_x + 0.4}] [expr {$sy + 12.45}]

    # plate bias lines
    set px [plate_x $bit]
    pair metal3 $px [expr {$y + 5.7}] [expr {$cap_x + 0.1}] [expr {$y + 6.3}]
    pair via2 $px [expr {$y + 5.75}] [expr {$px + 0.5}] [expr {$y + 6.25}]
}

# common-centroid order from the bottom row up, bit 0 in the middle
set order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set lowest [dict create]
set index 0
foreach bit $order {
    incr index
    unit $index $index $bit
    if {![dict exists $lowest $bit]} {dict set lowest $bit [expr {$array_y + $index * $row_pitch}]}
}

# dummy mims along the bottom edge, plates shorted to ground
device da $cap_x $array_y 0 sky130::sky130_fd_pr__cap_mim_m3_1 da w $unit_size l $unit_size
lassign [mirror $cap_x [expr {$cap_x + 13.46}]] db_x
device db $db_x $array_y 1 sky130::sky130_fd_pr__cap_mim_m3_1 db w $unit_size l $unit_size
pair metal4 [expr {$cap_x + 11.0}] [expr {$array_y + 5.0}] [expr {$cap_x + 13.0}] [expr {$array_y + 7.0}]
pair metal3 [expr {$cap_x + 13.3}] [expr {$array_y + 3.9}] [expr {$strip_x2 + 0.1}] [expr {$array_y + 5.1}]
pair via2 [expr {$strip_x1 + 0.05}] [expr {$array_y + 4.0}] [expr {$strip_x2 - 0.05}] [expr {$array_y + 5.0}]
pair via1 [expr {$strip_x1 + 0.1}] [expr {$array_y + 4.0}] [expr {$strip_x2 - 0.1}] [expr {$array_y + 5.0}]

# lp and ln spines over the top plates
set spine_top [expr {$fixed_y + 1.0}]
pair metal4 [expr {$cap_x + 0.4}] [expr {$array_y + $row_pitch + 0.4}] [expr {$cap_x + 11.6}] $spine_top

# metal5 over the spines, joined in every gap between rows where no mim contact lies below
set strap_bottom [expr {$array_y + $row_pitch + 0.4}]
pair metal5 [expr {$cap_x + 0.4}] $strap_bottom [expr {$cap_x + 11.6}] [expr {$fixed_y - 0.1}]
for {set row 1} {$row <= $unit_rows} {incr row} {
    set gap [expr {$array_y + $row * $row_pitch + 12.2}]
    set gap_top [expr {$row < $unit_rows ? $gap + 1.6 : $fixed_y - 0.3}]
    pair via4 [expr {$cap_x + 0.6}] $gap [expr {$cap_x + 11.4}] $gap_top
}

# substrate strips between the caps and the switches
set strip_bottom [expr {$array_y - 0.5}]
pair psubdiff $strip_x1 $strip_bottom $strip_x2 $stack_top
pair psubdiffcont [expr {$strip_x1 + 0.2}] [expr {$strip_bottom + 0.2}] [expr {$strip_x2 - 0.2}] [expr {$stack_top - 0.2}]
pair locali [expr {$strip_x1 + 0.1}] [expr {$strip_bottom + 0.1}] [expr {$strip_x2 - 0.1}] [expr {$stack_top - 0.1}]
pair viali [expr {$strip_x1 + 0.2}] [expr {$strip_bottom + 0.2}] [expr {$strip_x2 - 0.2}] [expr {$stack_top - 0.2}]
pair metal1 [expr {$strip_x1 + 0.1}] [expr {$driver_y + 14.6}] [expr {$strip_x2 - 0.1}] $stack_top

# substrate strips reach the driver ground rail under the precharge tracks
pair via1 [expr {$strip_x1 + 0.1}] [expr {$driver_y + 14.65}] [expr {$strip_x2 - 0.1}] [expr {$driver_y + 15.05}]
pair metal2 [expr {$strip_x1 + 0.05}] [expr {$driver_y + 0.05}] [expr {$strip_x2 - 0.05}] [expr {$driver_y + 15.1}]
pair via1 [expr {$strip_x1 + 0.1}] [expr {$driver_y + 0.1}] [expr {$strip_x2 - 0.1}] [expr {$driver_y + 0.7}]

# gate lines on the left, precharge lines on the right
set top_unit [expr {$array_y + $unit_rows * $row_pitch + 1.5}]
foreach bit {0 1 2 3} {
    set gx [gate_x $bit]
    set band [expr {$bit == 0 || $bit == 3 ? $band_high : $band_low}]
    rect metal1 $gx $band [expr {$gx + 0.4}] [expr {$stack_top - 1.0}]
    set qx [preb_x $bit]
    set track [expr {$bit == 1 || $bit == 3 ? $track_low : $track_high}]
    rect metal1 $qx $track [expr {$qx + 0.4}] [expr {$stack_top - 1.0}]
    rect via1 $qx $track [expr {$qx + 0.4}] [expr {$track + 0.5}]
    rect via2 $qx $track [expr {$qx + 0.4}] [expr {$track + 0.5}]
}

# supply line from the driver rail to every well tap
rect metal1 $supply_x [expr {$driver_y + 11.4}] [expr {$supply_x + 0.4}] [expr {$top_unit + 12.45}]

# plate bias line from the plate bus to every precharge source
# it runs on metal4, where it adds less to the plates than on metal3 beside their risers
set plate_bus_top [expr {$plate_y + 0.8}]
rect metal4 [expr {$axis - 0.4}] $plate_y [expr {$axis + 0.4}] [expr {$top_unit + 10.6}]
rect via2 [expr {$axis - 0.3}] [expr {$plate_y + 0.1}] [expr {$axis + 0.3}] [expr {$plate_y + 0.7}]
rect via3 [expr {$axis - 0.3}] [expr {$plate_y + 0.1}] [expr {$axis + 0.3}] [expr {$plate_y + 0.7}]

# plate lines and resistors, resistor b raised by 3 um per bit so each top lead passes the others' bodies
set res_y [expr {$array_y + 12.0}]
rect metal2 -7.6 $plate_y 67.0 $plate_bus_top
foreach bit {0 1 2 3} {
    set rx [res_x $bit]
    set ry [expr {$res_y + 3.0 * $bit}]
    device ra$bit $rx $ry 0 sky130::sky130_fd_pr__res_high_po_0p35 ra$bit l 200 guard 0
    lassign [mirror $rx [expr {$rx + 0.35}]] rbx
    device rb$bit $rbx $ry 0 sky130::sky130_fd_pr__res_high_po_0p35 rb$bit l 200 guard 0
    pair metal1 [expr {$rx - 0.025}] $plate_y [expr {$rx + 0.375}] [expr {$ry + 1.0}]
    pair via1 [expr {$rx - 0.025}] $plate_y [expr {$rx + 0.375}] $plate_bus_top
    set px [plate_x $bit]
    set lead [expr {$ry + 202.6}]
    pair metal1 [expr {$rx - 0.025}] $lead [expr {$px + 0.5}] [expr {$lead + 1.0}]
    pair via1 $px $lead [expr {$px + 0.5}] [expr {$lead + 1.0}]
    pair metal2 $px [expr {[dict get $lowest $bit] + 5.5}] [expr {$px + 0.5}] [expr {$lead + 1.0}]
}

# fixed pair: mim 1 (top lp) on the left, mim 2 (top ln) on the right, crossed on metal5
set fixed_width [expr {$fixed_size + 1.86}]
set f1_x [expr {$axis - 1.045 - $fixed_width}]
lassign [mirror $f1_x [expr {$f1_x + $fixed_width}]] f2_x
device cf1 $f1_x $fixed_y 0 sky130::sky130_fd_pr__cap_mim_m3_1 cf1 w $fixed_size l $fixed_size
device cf2 $f2_x $fixed_y 1 sky130::sky130_fd_pr__cap_mim_m3_1 cf2 w $fixed_size l $fixed_size
set strip [expr {$f1_x + $fixed_size + 1.36}]
set half [expr {$fixed_size / 2.0}]
lassign [mirror $strip 29.5] t1 t2
lassign [mirror [expr {$cap_x + 0.4}] [expr {$cap_x + 11.6}]] ln1 ln2

# bottom plate strips widened along their full height, each taken up to metal5 over half of it
rect metal4 $strip [expr {$fixed_y + 0.5}] 29.5 [expr {$fixed_y + $fixed_size - 0.1}]
rect metal4 $t1 [expr {$fixed_y + 0.5}] $t2 [expr {$fixed_y + $fixed_size - 0.1}]
rect via4 [expr {$strip + 0.04}] [expr {$fixed_y + 0.75}] 29.46 [expr {$fixed_y + $half - 1.25}]
rect via4 [expr {$t1 + 0.04}] [expr {$fixed_y + $half + 1.25}] [expr {$t2 - 0.04}] [expr {$fixed_y + $fixed_size - 0.35}]

# ln band on the lower half, lp band on the upper half, each joined to its own strap
rect metal5 [expr {$strip - 0.4}] [expr {$fixed_y + 0.4}] $ln2 [expr {$fixed_y + $half - 0.9}]
rect metal5 $ln1 [expr {$fixed_y - 0.1}] $ln2 [expr {$fixed_y + 0.4}]
rect metal5 [expr {$cap_x + 0.4}] [expr {$fixed_y + $half + 0.9}] [expr {$t2 + 0.4}] [expr {$fixed_y + $fixed_size + 0.2}]
rect metal5 [expr {$cap_x + 0.4}] [expr {$fixed_y - 0.1}] [expr {$cap_x + 11.6}] [expr {$fixed_y + $half + 0.9}]

# driver row: two inverters and the precharge nand each, nmos below, pmos above
set rail_x1 -6.2
set rail_x2 [expr {2 * $axis - $rail_x1}]
rect psubdiff $rail_x1 $driver_y $rail_x2 [expr {$driver_y + 0.8}]
rect psubdiffcont [expr {$rail_x1 + 0.2}] [expr {$driver_y + 0.25}] [expr {$rail_x2 - 0.2}] [expr {$driver_y + 0.55}]
rect locali [expr {$rail_x1 + 0.1}] [expr {$driver_y + 0.17}] [expr {$rail_x2 - 0.1}] [expr {$driver_y + 0.63}]
rect viali [expr {$rail_x1 + 0.2}] [expr {$driver_y + 0.25}] [expr {$rail_x2 - 0.2}] [expr {$driver_y + 0.55}]
rect metal1 $rail_x1 [expr {$driver_y + 0.1}] $rail_x2 [expr {$driver_y + 0.7}]
rect metal1 $rail_x1 [expr {$driver_y + 11.4}] $rail_x2 [expr {$driver_y + 12.2}]

# bits 1 and 0 are drawn as mirror images of bits 2 and 3, so x runs from the driver's origin by side
set origin 0.0
set side 1
proc dx {x} {
    global origin side
    return [expr {$origin + $side * $x}]
}
proc drect {layer x1 y1 x2 y2} {
    set a [dx $x1]
    set b [dx $x2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}
proc ddevice {name x y width flip args} {
    global side
    set left [expr {$side > 0 ? [dx $x] : [dx [expr {$x + $width}]]}]
    device $name $left $y [expr {$flip != ($side < 0)}] {*}$args
}

proc dresistor {name x y} {
    global side
    set left [expr {$side > 0 ? [dx $x] : [dx [expr {$x + 31.16}]]}]
    lying_resistor $name $left $y 27
}

proc driver {bit xd dir} {
    global origin side driver_y band_low band_high track_low track_high line_y
    set origin $xd
    set side $dir
    set yd $driver_y
    ddevice n1_$bit 0.5 [expr {$yd + 1.5}] 0.73 0 sky130::sky130_fd_pr__nfet_01v8 n1_$bit w 1 l 0.15 nf 1 guard 0 topc 1 botc 0
    ddevice n2_$bit 3.0 [expr {$yd + 1.5}] 0.73 0 sky130::sky130_fd_pr__nfet_01v8 n2_$bit w 4 l 0.15 nf 1 guard 0 topc 1 botc 0
    ddevice p1_$bit 0.32 [expr {$yd + 6.4}] 1.09 0 sky130::sky130_fd_pr__pfet_01v8 p1_$bit w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
    ddevice p2a_$bit 2.82 [expr {$yd + 6.4}] 1.09 0 sky130::sky130_fd_pr__pfet_01v8 p2a_$bit w 4 l 0.15 nf 1 guard 0 topc 0 botc 1
    ddevice p2b_$bit 4.2 [expr {$yd + 6.4}] 1.09 0 sky130::sky130_fd_pr__pfet_01v8 p2b_$bit w 4 l 0.15 nf 1 guard 0 topc 0 botc 1
    ddevice n3_$bit 5.8 [expr {$yd + 1.5}] 0.73 0 sky130::sky130_fd_pr__nfet_01v8 n3_$bit w 2 l 0.15 nf 1 guard 0 topc 1 botc 0
    ddevice n4_$bit 7.2 [expr {$yd + 1.5}] 0.73 0 sky130::sky130_fd_pr__nfet_01v8 n4_$bit w 2 l 0.15 nf 1 guard 0 topc 1 botc 0
    ddevice p3_$bit 5.62 [expr {$yd + 6.4}] 1.09 0 sky130::sky130_fd_pr__pfet_01v8 p3_$bit w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
    ddevice p4_$bit 7.02 [expr {$yd + 6.4}] 1.09 0 sky130::sky130_fd_pr__pfet_01v8 p4_$bit w 2 l 0.15 nf 1 guard 0 topc 0 botc 1

    # well and its tap under the supply rail
    drect nwell -0.2 [expr {$yd + 6.2}] 8.3 [expr {$yd + 12.8}]
    drect nsubdiff 0.1 [expr {$yd + 11.4}] 8.0 [expr {$yd + 12.2}]
    drect nsubdiffcont 0.3 [expr {$yd + 11.65}] 7.8 [expr {$yd + 11.95}]
    drect locali 0.2 [expr {$yd + 11.57}] 7.9 [expr {$yd + 12.03}]
    drect viali 0.3 [expr {$yd + 11.65}] 7.8 [expr {$yd + 11.95}]

    # sources to the rails
    drect metal1 0.53 [expr {$yd + 0.7}] 0.76 [expr {$yd + 1.7}]
    drect metal1 3.03 [expr {$yd + 0.7}] 3.26 [expr {$yd + 1.7}]
    drect metal1 7.67 [expr {$yd + 0.7}] 7.90 [expr {$yd + 1.7}]
    drect metal1 0.53 [expr {$yd + 8.8}] 0.76 [expr {$yd + 11.4}]
    drect metal1 3.03 [expr {$yd + 10.8}] 3.26 [expr {$yd + 11.4}]
    drect metal1 4.85 [expr {$yd + 10.8}] 5.08 [expr {$yd + 11.4}]
    drect metal1 5.83 [expr {$yd + 8.8}] 6.06 [expr {$yd + 11.4}]
    drect metal1 7.67 [expr {$yd + 8.8}] 7.90 [expr {$yd + 11.4}]

    # input stage gate and the trim input
    drect metal1 0.72 [expr {$yd + 2.79}] 1.01 [expr {$yd + 6.695}]
    drect metal1 -0.4 [expr {$yd + 3.3}] 1.01 [expr {$yd + 3.8}]
    drect via1 -0.4 [expr {$yd + 3.3}] -0.1 [expr {$yd + 3.8}]
    drect metal2 -0.4 0 -0.1 [expr {$yd + 3.8}]
    set a [dx -0.4]
    set b [dx -0.1]
    pin TRIM$bit metal2 [expr {min($a, $b)}] 0 [expr {max($a, $b)}] 0.4

    # inverter midpoint to the output stage and the nand's first gate
    drect via1 0.955 [expr {$yd + 1.8}] 1.215 [expr {$yd + 2.3}]
    drect via1 0.955 [expr {$yd + 7.6}] 1.215 [expr {$yd + 8.1}]
    drect metal2 0.955 [expr {$yd + 1.8}] 1.215 [expr {$yd + 8.1}]
    drect metal2 0.955 [expr {$yd + 5.7}] 2.75 [expr {$yd + 6.1}]
    drect metal1 2.35 [expr {$yd + 5.7}] 2.75 [expr {$yd + 6.1}]
    drect via1 2.35 [expr {$yd + 5.7}] 2.75 [expr {$yd + 6.1}]
    drect metal1 2.35 [expr {$yd + 5.79}] 3.51 [expr {$yd + 6.02}]
    drect metal1 3.22 [expr {$yd + 5.79}] 3.51 [expr {$yd + 6.695}]
    drect metal1 3.22 [expr {$yd + 6.465}] 6.31 [expr {$yd + 6.695}]
    drect metal1 6.02 [expr {$yd + 3.79}] 6.31 [expr {$yd + 6.695}]

    # output to the gate line, and down to the delay resistor
    set line_a [lindex $line_y [expr {$bit == 0 || $bit == 3 ? 0 : 2}]]
    set line_b [expr {$line_a - 2.2}]
    drect metal1 3.47 [expr {$yd + 8.0}] 4.64 [expr {$yd + 8.6}]
    drect via1 3.455 [expr {$yd + 4.3}] 3.715 [expr {$yd + 4.8}]
    drect via1 3.455 [expr {$yd + 9.5}] 3.715 [expr {$yd + 10.0}]
    set band [expr {$bit == 0 || $bit == 3 ? $band_high : $band_low}]
    drect metal2 3.455 [expr {$line_a - 0.25}] 3.715 [expr {$band + 0.5}]
    drect via1 3.455 [expr {$line_a - 0.25}] 3.715 [expr {$line_a + 0.25}]
    set gx [gate_x $bit]
    set out [dx 3.455]
    if {$gx < $out} {
        rect metal2 $gx $band [dx 3.715] [expr {$band + 0.5}]
    } else {
        rect metal2 [dx 3.715] $band [expr {$gx + 0.4}] [expr {$band + 0.5}]
    }
    rect via1 $gx $band [expr {$gx + 0.4}] [expr {$band + 0.5}]

    # nand: series nmos with the stack node between them, parallel pmos with their drains between them
    drect metal1 6.27 [expr {$yd + 1.9}] 7.46 [expr {$yd + 2.3}]
    drect metal1 6.27 [expr {$yd + 7.6}] 7.46 [expr {$yd + 8.1}]
    drect metal1 7.42 [expr {$yd + 3.79}] 7.71 [expr {$yd + 6.695}]

    # nand output up to its precharge track
    set track [expr {$bit == 1 || $bit == 3 ? $track_low : $track_high}]
    drect via1 5.815 [expr {$yd + 2.2}] 6.075 [expr {$yd + 2.7}]
    drect metal2 5.815 [expr {$yd + 2.2}] 6.075 [expr {$yd + 5.3}]
    drect metal2 5.815 [expr {$yd + 5.0}] 6.98 [expr {$yd + 5.3}]
    drect via1 6.72 [expr {$yd + 7.6}] 6.98 [expr {$yd + 8.1}]
    drect metal2 6.72 [expr {$yd + 5.0}] 6.98 [expr {$track + 0.5}]
    drect via2 6.65 $track 7.05 [expr {$track + 0.5}]
    set qx [preb_x $bit]
    set a [dx 6.65]
    set b [dx 7.05]
    rect metal3 [expr {min($a, $b, $qx)}] $track [expr {max($a, $b, $qx + 0.4)}] [expr {$track + 0.5}]

    # late node: nand gate, delay capacitor top plate and the far end of the delay resistor
    # the top plate leaves the capacitor on metal4 and drops to metal3 below it, clear of the capm spacing
    ddevice cd_$bit -0.5 $yd 6.86 1 sky130::sky130_fd_pr__cap_mim_m3_1 cd_$bit w 5 l 5
    drect via1 0.3 [expr {$yd + 0.15}] 0.8 [expr {$yd + 0.65}]
    drect via2 0.3 [expr {$yd + 0.15}] 0.8 [expr {$yd + 0.65}]
    drect via1 7.435 [expr {$yd + 4.3}] 7.695 [expr {$yd + 4.8}]
    drect metal4 4.8 [expr {$yd - 1.8}] 5.5 [expr {$yd + 1.0}]
    drect metal4 4.8 [expr {$yd - 1.8}] 7.83 [expr {$yd - 1.3}]
    drect metal3 7.3 [expr {$yd - 1.8}] 7.83 [expr {$yd - 1.3}]
    drect via2 7.37 [expr {$yd - 1.75}] 7.77 [expr {$yd - 1.35}]
    drect via3 7.37 [expr {$yd - 1.75}] 7.77 [expr {$yd - 1.35}]

    # delay resistor folded in two 27 um halves, output on the upper line, late node on the lower
    # lvs merges the halves into the schematic's 54 um, but the second contact head adds about 2% in simulation
    set jog [expr {$line_a - 1.1}]
    if {$bit == 0 || $bit == 3} {
        set start 2.0
        set tap 2.3
        set bend 32.3
    } else {
        set start -25.56
        set tap 4.8
        set bend -25.2
    }
    dresistor rd${bit}a $start [expr {$line_a - 0.175}]
    dresistor rd${bit}b $start [expr {$line_b - 0.175}]
    drect metal1 $bend [expr {$line_b - 0.125}] [expr {$bend + 0.5}] [expr {$line_a + 0.125}]
    drect metal2 7.42 [expr {$jog - 0.15}] 7.71 [expr {$yd + 4.8}]
    drect metal2 $tap [expr {$jog - 0.15}] 7.71 [expr {$jog + 0.15}]
    drect metal2 $tap [expr {$line_b - 0.25}] [expr {$tap + 0.29}] [expr {$jog + 0.15}]
    drect via1 $tap [expr {$line_b - 0.25}] [expr {$tap + 0.29}] [expr {$line_b + 0.25}]
}

driver 3 -5.5 1
driver 2 18.0 1
driver 1 [expr {2 * $axis - 18.0}] -1
driver 0 [expr {2 * $axis + 5.5}] -1

# ports
pin VSS metal1 $rail_x1 [expr {$driver_y + 0.1}] [expr {$rail_x1 + 1.0}] [expr {$driver_y + 0.7}]
pin VDD metal1 $rail_x1 [expr {$driver_y + 11.4}] [expr {$rail_x1 + 1.0}] [expr {$driver_y + 12.2}]
pin VPLATE metal2 -7.6 $plate_y -6.6 $plate_bus_top
pin LP metal4 [expr {$f1_x + 2.0}] [expr {$fixed_y + $fixed_size - 1.0}] [expr {$f1_x + 4.0}] [expr {$fixed_y + $fixed_size}]
lassign [mirror [expr {$f1_x + 2.0}] [expr {$f1_x + 4.0}]] l1 l2
pin LN metal4 $l1 [expr {$fixed_y + $fixed_size - 1.0}] $l2 [expr {$fixed_y + $fixed_size}]

gds write bank
quit -noprompt
