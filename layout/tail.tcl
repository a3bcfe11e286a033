load tail -force
snap internal

proc um {value} { return [expr {round($value * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {name device x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$args guard 0
    select clear
}

# via1 on a 0.23 um device stripe, with the met1 widened under it
proc stripe_via {cx y1 y2} {
    rect metal1 [expr {$cx - 0.13}] [expr {$y1 + 0.05}] [expr {$cx + 0.13}] [expr {$y2 - 0.05}]
    rect via1 [expr {$cx - 0.13}] [expr {$y1 + 0.1}] [expr {$cx + 0.13}] [expr {$y2 - 0.1}]
}

# met1 stub with a via1 onto a bus
proc stub {x1 x2 y_from bus} {
    lassign $bus b1 b2
    rect metal1 $x1 [expr {min($y_from, $b1)}] $x2 [expr {max($y_from, $b2)}]
    rect via1 $x1 [expr {$b1 + 0.1}] $x2 [expr {$b2 - 0.1}]
}

proc tap_ring {diff contact x1 y1 x2 y2 width full_sides} {
    set sides [dict create \
        bottom [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        top [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        left [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        right [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    dict for {side box} $sides {
        lassign $box a b c d
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        # sides that met1 stubs cross keep local interconnect only
        if {$side in $full_sides} {
            rect viali [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
            rect metal1 $a $b $c $d
        }
    }
}

# channel buses on met2 between the two rows
set ref {9.0 9.6}
set enb {10.0 10.5}
set vpre {10.9 11.4}
set vctrl {11.8 12.4}
set en {12.8 13.3}
set nm {13.7 14.2}
set pdr {14.6 15.1}

# mirror row T T T T R T T T T, 64/0.5 units in 8 fingers
set n_pitch 7.0
set n_width 6.61
set n_stripe 0.79
set vss_track {0.3 2.9}
set tail_track {3.3 5.9}
set ref_track {6.3 8.0}
set row_end [expr {8 * $n_pitch + $n_width}]

for {set i 0} {$i < 9} {incr i} {
    set x [expr {$i * $n_pitch}]
    set name [expr {$i == 4 ? "xmr" : "xmt$i"}]
    place $name sky130_fd_pr__nfet_01v8 $x 0 w 8 l 0.5 nf 8 topc 1 botc 0
    set drain [expr {$i == 4 ? $ref_track : $tail_track}]
    for {set j 0} {$j < 9} {incr j} {
        set cx [expr {$x + 0.145 + $j * $n_stripe}]
        if {$j % 2} {
            stripe_via $cx {*}$drain
        } else {
            stripe_via $cx {*}$vss_track
        }
    }

    # gate bar and stub to the reference bus
    rect metal1 [expr {$x + 0.31}] 8.29 [expr {$x + 6.3}] 8.52
    set xs [expr {$x + $n_width / 2.0}]
    stub [expr {$xs - 0.15}] [expr {$xs + 0.15}] 8.29 $ref
}

# reference drain up to its bus
set x_ref [expr {4 * $n_pitch}]
rect metal2 $x_ref [lindex $ref_track 0] [expr {$x_ref + $n_width}] [lindex $ref_track 1]
rect metal2 [expr {$x_ref + 2.0}] [lindex $ref_track 1] [expr {$x_ref + 3.0}] [lindex $ref 1]

# wide tail and ground straps
rect metal2 0 [lindex $tail_track 0] $row_end [lindex $tail_track 1]
rect metal3 0 [lindex $tail_track 0] $row_end [lindex $tail_track 1]
rect metal4 0 [lindex $tail_track 0] $row_end 8.0
rect metal2 -1.5 [lindex $vss_track 0] 76.5 [lindex $vss_track 1]
rect metal3 -1.5 -1.6 76.5 [lindex $vss_track 1]
for {set i 0} {$i < 9} {incr i} {
    set x [expr {$i * $n_pitch}]
    rect via2 [expr {$x + 0.3}] [expr {[lindex $tail_track 0] + 0.1}] [expr {$x + 6.3}] [expr {[lindex $tail_track 1] - 0.1}]
    rect via3 [expr {$x + 0.3}] [expr {[lindex $tail_track 0] + 0.15}] [expr {$x + 6.3}] [expr {[lindex $tail_track 1] - 0.15}]
    rect via2 [expr {$x + 0.3}] [expr {[lindex $vss_track 0] + 0.1}] [expr {$x + 6.3}] [expr {[lindex $vss_track 1] - 0.1}]
}

# switches beside the mirror: clamp and preset transmission gate nmos
# their stubs leave the stripes sideways to clear the gate contact
proc small_nmos {name x y} {
    place $name sky130_fd_pr__nfet_01v8 $x $y w 2 l 0.15 nf 1 topc 1 botc 0
}
proc left_up {x y bus} {
    rect metal1 [expr {$x - 0.27}] [expr {$y + 1.8}] [expr {$x + 0.26}] [expr {$y + 2.13}]
    stub [expr {$x - 0.27}] $x [expr {$y + 1.8}] $bus
}
proc right_up {x y bus} {
    rect metal1 [expr {$x + 0.47}] [expr {$y + 1.8}] [expr {$x + 1.0}] [expr {$y + 2.13}]
    stub [expr {$x + 0.73}] [expr {$x + 1.0}] [expr {$y + 1.8}] $bus
}
proc gate_up {x y bus} {
    stub [expr {$x + 0.215}] [expr {$x + 0.515}] [expr {$y + 2.29}] $bus
}

set ys 5.0
small_nmos xmcl 64.0 $ys
right_up 64.0 $ys $ref
gate_up 64.0 $ys $enb
rect metal1 64.0 [lindex $vss_track 0] 64.3 [expr {$ys + 0.5}]
rect via1 64.0 [expr {[lindex $vss_track 0] + 0.1}] 64.3 [expr {[lindex $vss_track 1] - 0.1}]
rect via2 63.5 [expr {[lindex $vss_track 0] + 0.1}] 76.3 [expr {[lindex $vss_track 1] - 0.1}]

# IPRE is the preset bus itself, since the preset loop runs whether enabled or not
set ipre_pin [list 66.3 3.5 66.6 [expr {$ys + 0.5}]]
stub 66.3 66.6 3.5 $vpre

small_nmos xsn 68.0 $ys
left_up 68.0 $ys $vpre
right_up 68.0 $ys $vctrl
gate_up 68.0 $ys $enb

# preset loop nmos: reference copy xnr (diode) and its mirror xnm, 4/0.5, sources on the ground strap
proc loop_nmos {name x y} {
    place $name sky130_fd_pr__nfet_01v8 $x $y w 4 l 0.5 nf 1 topc 1 botc 0
    rect metal1 [expr {$x + 0.155}] [expr {[lindex $::vss_track 1] - 0.2}] [expr {$x + 0.385}] [expr {$y + 0.5}]
    stripe_via [expr {$x + 0.27}] {*}$::vss_track
}
set yl 3.5
loop_nmos xnr 70.0 $yl
rect metal1 [expr {70.0 + 0.435}] [expr {$yl + 4.29}] [expr {70.0 + 1.175}] [expr {$yl + 4.52}]
rect metal1 [expr {70.0 + 0.945}] [expr {$yl + 3.8}] [expr {70.0 + 1.175}] [expr {$yl + 4.52}]
stub [expr {70.0 + 0.515}] [expr {70.0 + 0.815}] [expr {$yl + 4.52}] $pdr

loop_nmos xnm 72.5 $yl
stub [expr {72.5 + 0.515}] [expr {72.5 + 0.815}] [expr {$yl + 4.52}] $pdr
rect metal1 [expr {72.5 + 0.945}] [expr {$yl + 3.3}] [expr {72.5 + 1.63}] [expr {$yl + 3.63}]
stub [expr {72.5 + 1.33}] [expr {72.5 + 1.63}] [expr {$yl + 3.3}] $nm

# ground ring around the nmos, full metal at the bottom under the ground strap
tap_ring psubdiff psubdiffcont -1.5 -1.6 76.5 14.1 0.5 {bottom left right}
rect via1 -1.4 -1.5 76.4 -1.2
rect metal2 -1.5 -1.6 76.5 -1.1
rect via2 -1.4 -1.5 76.4 -1.2
rect via1 -1.45 [expr {[lindex $vss_track 0] + 0.1}] -1.05 [expr {[lindex $vss_track 1] - 0.1}]

# control row, 32 units with the two preset units in the middle, then the preset loop's pmos
set p_y 17.0
set p_pitch 1.6
set x_en 59.5
set me_pitch 0.68
set me_end [expr {$x_en + 2.83 + 4 * ($me_pitch - 0.48)}]
set vdd_track {17.7 19.3}
set ctl_track {19.7 21.3}
set pdr_top {22.0 22.6}
for {set k 0} {$k < 34} {incr k} {
    set x [expr {$k * $p_pitch}]
    set preset [expr {$k == 16 || $k == 17}]
    set name [expr {$preset ? "xmp[expr {$k - 15}]" : "xmc$k"}]
    place $name sky130_fd_pr__pfet_01v8_lvt $x $p_y w 4 l 0.5 nf 1 topc 0 botc 1
    stripe_via [expr {$x + 0.325}] {*}$vdd_track
    if {$preset} {
        # drain up to the strip that leads to the reference copy
        rect metal1 [expr {$x + 1.0}] [expr {$p_y + 4.3}] [expr {$x + 1.23}] [lindex $pdr_top 1]
        rect metal1 [expr {$x + 0.955}] [expr {[lindex $pdr_top 0] - 0.05}] [expr {$x + 1.275}] [expr {[lindex $pdr_top 1] + 0.05}]
        rect via1 [expr {$x + 0.985}] [expr {[lindex $pdr_top 0] + 0.05}] [expr {$x + 1.245}] [expr {[lindex $pdr_top 1] - 0.05}]
        stub [expr {$x + 0.57}] [expr {$x + 0.87}] [expr {$p_y + 0.295}] $vpre
    } else {
        stripe_via [expr {$x + 1.115}] {*}$ctl_track
        stub [expr {$x + 0.57}] [expr {$x + 0.87}] [expr {$p_y + 0.295}] $vctrl
    }
}

# xpd (diode) and xpm, gates contacted on top and tied there, drains down to their buses
foreach {name k bus} {xpd 34 nm xpm 35 vpre} {
    set x [expr {$k * $p_pitch}]
    place $name sky130_fd_pr__pfet_01v8_lvt $x $p_y w 4 l 0.5 nf 1 topc 1 botc 0
    stripe_via [expr {$x + 0.325}] {*}$vdd_track
    stub [expr {$x + 0.97}] [expr {$x + 1.27}] [expr {$p_y + 0.31}] [set $bus]
}
set x_pd [expr {34 * $p_pitch}]
set x_pm [expr {35 * $p_pitch}]
rect metal1 [expr {$x_pd + 0.49}] [expr {$p_y + 4.515}] [expr {$x_pm + 0.95}] [expr {$p_y + 4.745}]
rect metal1 [expr {$x_pd + 1.0}] [expr {$p_y + 4.2}] [expr {$x_pd + 1.23}] [expr {$p_y + 4.745}]

# preset drains down to the channel between xpm and the enable switch
set x_down 58.1
rect metal2 [expr {16 * $p_pitch + 0.9}] [lindex $pdr_top 0] [expr {$x_down + 0.4}] [lindex $pdr_top 1]
rect metal1 $x_down [lindex $pdr [expr 0]] [expr {$x_down + 0.4}] [lindex $pdr_top 1]
rect via1 [expr {$x_down + 0.07}] [expr {[lindex $pdr_top 0] + 0.05}] [expr {$x_down + 0.33}] [expr {[lindex $pdr_top 1] - 0.05}]
rect via1 [expr {$x_down + 0.07}] [expr {[lindex $pdr 0] + 0.1}] [expr {$x_down + 0.33}] [expr {[lindex $pdr 1] - 0.1}]
rect metal2 -1.1 [lindex $vdd_track 0] [expr {$x_down - 0.3}] [lindex $vdd_track 1]
rect metal2 0 [lindex $ctl_track 0] [expr {$me_end - 0.43}] [lindex $ctl_track 1]

# enable switch, sources to ctl and drains to ref
# it keeps the schematic's 8 um fingers because 4 um fingers fall in another model bin, which cost 0.1 mA of tail at ss_cold
place xme sky130_fd_pr__pfet_01v8_lvt $x_en $p_y w 8 l 0.35 nf 4 topc 0 botc 1
for {set j 0} {$j < 5} {incr j} {
    set cx [expr {$x_en + 0.325 + $j * $me_pitch}]
    stripe_via $cx {*}[expr {$j % 2 ? $vdd_track : $ctl_track}]
}
rect metal2 [expr {$x_en + 0.1}] [lindex $vdd_track 0] [expr {$me_end - 0.43}] [lindex $vdd_track 1]
rect metal1 [expr {$x_en + 0.42}] [expr {$p_y + 0.065}] $me_end [expr {$p_y + 0.295}]
rect metal1 [expr {$x_en + 0.9}] [expr {$p_y + 8.705}] $me_end [expr {$p_y + 8.935}]
rect metal1 [expr {$me_end - 0.3}] [expr {$p_y + 0.065}] $me_end [expr {$p_y + 8.935}]
stub [expr {$x_en + 1.0}] [expr {$x_en + 1.3}] [expr {$p_y + 0.295}] $enb

# its drain down to the reference bus on met3
set x_jump [expr {$x_en + 0.1}]
rect via2 [expr {$x_jump + 0.1}] [expr {[lindex $vdd_track 0] + 0.1}] [expr {$x_jump + 0.7}] [expr {[lindex $vdd_track 1] - 0.1}]
rect metal3 $x_jump [lindex $ref 0] [expr {$x_jump + 0.8}] [lindex $vdd_track 1]
rect via2 [expr {$x_jump + 0.1}] [expr {[lindex $ref 0] + 0.1}] [expr {$x_jump + 0.7}] [expr {[lindex $ref 1] - 0.1}]

# preset transmission gate pmos, 4/0.15
set x_sp 64.0
place xsp sky130_fd_pr__pfet_01v8 $x_sp $p_y w 4 l 0.15 nf 1 topc 0 botc 1
rect metal1 [expr {$x_sp - 0.1}] [expr {$p_y + 0.5}] [expr {$x_sp + 0.44}] [expr {$p_y + 0.8}]
stub [expr {$x_sp - 0.1}] [expr {$x_sp + 0.17}] [expr {$p_y + 0.8}] $vpre
rect metal1 [expr {$x_sp + 0.65}] [expr {$p_y + 0.5}] [expr {$x_sp + 1.19}] [expr {$p_y + 0.8}]
stub [expr {$x_sp + 0.92}] [expr {$x_sp + 1.19}] [expr {$p_y + 0.8}] $vctrl
stub [expr {$x_sp + 0.4}] [expr {$x_sp + 0.69}] [expr {$p_y + 0.295}] $en

# well and supply ring
rect nwell -1.5 15.6 66.5 27.4
tap_ring nsubdiff nsubdiffcont -1.1 16.0 66.1 27.0 0.5 {top left right}
rect via1 -1.05 [expr {[lindex $vdd_track 0] + 0.1}] -0.65 [expr {[lindex $vdd_track 1] - 0.1}]

# channel buses
proc bus {y x1 x2} { rect metal2 $x1 [lindex $y 0] $x2 [lindex $y 1] }
bus $ref 2.8 66.3
bus $enb [expr {$x_en + 0.5}] 68.8
bus $vpre [expr {16 * $p_pitch + 0.4}] 68.3
bus $vctrl 0.4 69.3
bus $nm [expr {34 * $p_pitch + 0.8}] 74.2
bus $pdr $x_down 73.4
bus $en [expr {$x_sp - 0.2}] [expr {$x_sp + 1.3}]

# ports
proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
pin VDD 1 metal1 -1.1 26.5 66.1 27.0
pin VSS 2 metal3 -1.5 -1.6 76.5 0
pin EN 3 metal2 [expr {$x_sp - 0.2}] [lindex $en 0] [expr {$x_sp + 1.3}] [lindex $en 1]
pin ENB 4 metal2 62 [lindex $enb 0] 64 [lindex $enb 1]
pin VCTRL 5 metal2 40 [lindex $vctrl 0] 42 [lindex $vctrl 1]
pin TAIL 6 metal4 0 [lindex $tail_track 0] $row_end 8.0
pin IPRE 7 metal1 {*}$ipre_pin

select top cell
drc check
drc catchup
drc count total
gds write tail
quit -noprompt
