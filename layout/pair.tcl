load pair -force
snap internal

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {name x nf flip} {
    box values [um $x] 0 [um $x] 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 5 l 0.15 nf $nf guard 0
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
}

# unit geometry as the generator draws it
set unit_width 3.17
set pitch 3.6
set dummy_width 2.21
set stripe_first 0.145
set stripe_pitch 0.48

# A has its drain on LP and its gate on LN, B the reverse
# the order is common-centroid, and mirrored about the centre it puts A on B
set order {A B A B B B A A A B A B}
set units [llength $order]
set half [expr {$units / 2}]
set row_width [expr {($units - 1) * $pitch + $unit_width}]
set xc [expr {$row_width / 2.0}]
proc mirror {x} { global row_width; return [expr {$row_width - $x}] }

# tracks on met2 (bottom and top of each)
set gb2 {-1.82 -1.32}
set gb1 {-0.92 -0.42}
set dlow {0.6 1.9}
set tail {2.24 3.64}
set dhigh {3.98 5.28}
set gt1 {6.3 6.8}
set gt2 {7.2 7.7}

# met3 straps at the row ends
set strap_outer {-2.5 -1.7}
set strap_inner {-1.3 -0.5}

# devices
set x_dummy [expr {-0.43 - $dummy_width}]
place dummy_left $x_dummy 4 0
place dummy_right [mirror [expr {$x_dummy + $dummy_width}]] 4 1
for {set i 0} {$i < $units} {incr i} {
    set x [expr {$i * $pitch}]
    place unit$i $x 6 [expr {$i >= $half}]
}

# one met1 plate shorts each dummy
foreach x0 [list $x_dummy [mirror [expr {$x_dummy + $dummy_width}]]] {
    rect metal1 [expr {$x0 + 0.03}] 0.05 [expr {$x0 + $dummy_width - 0.03}] 5.83
}

# track of each unit's drain and of its top and bottom gate bars
proc unit_tracks {type right} {
    global gb1 gb2 gt1 gt2 dlow dhigh
    if {!$right} {
        if {$type eq "A"} { return [list $dlow $gt2 $gb1] }
        return [list $dhigh $gt1 $gb2]
    }
    if {$type eq "A"} { return [list $dhigh $gt1 $gb2] }
    return [list $dlow $gt2 $gb1]
}

for {set i 0} {$i < $units} {incr i} {
    set x0 [expr {$i * $pitch}]
    lassign [unit_tracks [lindex $order $i] [expr {$i >= $half}]] drain top bottom

    # gate bars and stubs to the gate tracks
    rect metal1 [expr {$x0 + 0.24}] 0.05 [expr {$x0 + 2.93}] 0.28
    rect metal1 [expr {$x0 + 0.24}] 5.6 [expr {$x0 + 2.93}] 5.83
    set xs [expr {$x0 + $unit_width / 2.0}]
    rect metal1 [expr {$xs - 0.15}] 5.6 [expr {$xs + 0.15}] [lindex $top 1]
    rect via1 [expr {$xs - 0.15}] [expr {[lindex $top 0] + 0.1}] [expr {$xs + 0.15}] [expr {[lindex $top 1] - 0.1}]
    rect metal1 [expr {$xs - 0.15}] [lindex $bottom 0] [expr {$xs + 0.15}] 0.28
    rect via1 [expr {$xs - 0.15}] [expr {[lindex $bottom 0] + 0.1}] [expr {$xs + 0.15}] [expr {[lindex $bottom 1] - 0.1}]

    # sources to the tail track, drains to their own track
    for {set j 0} {$j < 7} {incr j} {
        set cx [expr {$x0 + $stripe_first + $j * $stripe_pitch}]
        set track [expr {$j % 2 ? $drain : $tail}]
        rect metal1 [expr {$cx - 0.13}] [expr {[lindex $track 0] + 0.05}] [expr {$cx + 0.13}] [expr {[lindex $track 1] - 0.05}]
        rect via1 [expr {$cx - 0.13}] [expr {[lindex $track 0] + 0.1}] [expr {$cx + 0.13}] [expr {[lindex $track 1] - 0.1}]
    }
}

# tail track under a met3 strap
rect metal2 0 [lindex $tail 0] $row_width [lindex $tail 1]
rect metal3 0 [lindex $tail 0] $row_width [lindex $tail 1]
for {set i 0} {$i < $units} {incr i} {
    set x0 [expr {$i * $pitch}]
    rect via2 [expr {$x0 + 0.3}] [expr {[lindex $tail 0] + 0.1}] [expr {$x0 + 2.87}] [expr {[lindex $tail 1] - 0.1}]
}

# drain and gate tracks, split at the centre
proc track {y x1 x2} { rect metal2 $x1 [lindex $y 0] $x2 [lindex $y 1] }
set lo [lindex $strap_outer 0]
set li [lindex $strap_inner 0]
set ro [mirror $lo]
set ri [mirror $li]
track $dlow $lo [expr {$xc - 0.15}]
track $dhigh $li [expr {$xc - 0.15}]
track $dlow [expr {$xc + 0.15}] $ro
track $dhigh [expr {$xc + 0.15}] $ri
track $gt1 $lo [expr {$xc - 0.85}]
track $gt2 $li [expr {$xc + 0.25}]
track $gt1 [expr {$xc - 0.25}] $ro
track $gt2 [expr {$xc + 0.85}] $ri
track $gb1 $li [expr {$xc - 0.85}]
track $gb2 $lo [expr {$xc + 0.25}]
track $gb1 [expr {$xc - 0.25}] $ri
track $gb2 [expr {$xc + 0.85}] $ro

# crossovers at the centre, LP on met3 above and LN on met3 below
proc crossover {near far} {
    global xc
    set n0 [lindex $near 0]
    set n1 [lindex $near 1]
    set f0 [lindex $far 0]
    set f1 [lindex $far 1]
    set ylo [expr {min($n0, $f0)}]
    set yhi [expr {max($n1, $f1)}]
    rect via2 [expr {$xc - 1.45}] [expr {$n0 + 0.1}] [expr {$xc - 0.95}] [expr {$n1 - 0.1}]
    rect metal3 [expr {$xc - 1.55}] $ylo [expr {$xc - 0.85}] $yhi
    rect metal3 [expr {$xc - 1.55}] $f0 [expr {$xc + 1.55}] $f1
    rect via2 [expr {$xc + 0.95}] [expr {$f0 + 0.1}] [expr {$xc + 1.45}] [expr {$f1 - 0.1}]
    rect metal2 [expr {$xc - 0.25}] $ylo [expr {$xc + 0.25}] $yhi
}
crossover $gt1 $gt2
crossover $gb1 $gb2

# end straps on met3
proc strap {x via_tracks} {
    global gb2 gt2
    set x1 [lindex $x 0]
    set x2 [lindex $x 1]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect metal3 $x1 [lindex $gb2 0] $x2 [lindex $gt2 1]
    foreach y $via_tracks {
        rect via2 [expr {$x1 + 0.1}] [expr {[lindex $y 0] + 0.1}] [expr {$x2 - 0.1}] [expr {[lindex $y 1] - 0.1}]
    }
}
strap $strap_outer [list $dlow $gt1 $gb2]
strap $strap_inner [list $dhigh $gt2 $gb1]
strap [list [mirror [lindex $strap_inner 0]] [mirror [lindex $strap_inner 1]]] [list $dhigh $gt2 $gb1]
strap [list [mirror [lindex $strap_outer 0]] [mirror [lindex $strap_outer 1]]] [list $dlow $gt1 $gb2]

# guard ring to VSS, 0.6 wide
set gx1 -3.6
set gy1 -2.8
set gx2 [mirror $gx1]
set gy2 [expr {5.88 - $gy1}]
foreach side [list \
        [list $gx1 $gy1 $gx2 [expr {$gy1 + 0.6}]] \
        [list $gx1 [expr {$gy2 - 0.6}] $gx2 $gy2] \
        [list $gx1 $gy1 [expr {$gx1 + 0.6}] $gy2] \
        [list [expr {$gx2 - 0.6}] $gy1 $gx2 $gy2]] {
    lassign $side x1 y1 x2 y2
    rect psubdiff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}

# dummies to the ring
rect metal1 [expr {$gx1 + 0.3}] 2.5 [expr {$x_dummy + 0.3}] 3.4
rect metal1 [mirror [expr {$x_dummy + 0.3}]] 2.5 [expr {$gx2 - 0.3}] 3.4

# ports
proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
pin LP 1 metal3 {*}[lsort -real $strap_outer] [lindex $dlow 0] [lindex $dlow 1]
pin LN 2 metal3 {*}[lsort -real $strap_inner] [lindex $dhigh 0] [lindex $dhigh 1]
pin TAIL 3 metal3 [expr {$xc - 1}] [lindex $tail 0] [expr {$xc + 1}] [lindex $tail 1]
pin VSS 4 metal1 $gx1 $gy1 [expr {$gx1 + 0.6}] $gy2

select top cell
drc check
drc catchup
drc count total
gds write pair
quit -noprompt
