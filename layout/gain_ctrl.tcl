# gain_ctrl: layout of the Bult-Wallinga squarer and its output mirrors (spice/gain_ctrl.spice)
# Magic script, run in build/layout; writes gain_ctrl.gds there
# ports VDD VSS ICTRL IC1A IC2A IC1B IC2B IB; lengths in um, y up

units internal
snap internal
load gain_ctrl

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# vias, end enclosures as the kit draws them
proc via1 {x y} {
    paint_box via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    paint_box m1 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    paint_box m2 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
}
proc via2 {x y} {
    paint_box via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    paint_box m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    paint_box m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
}
proc via3 {x y} {
    paint_box via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    paint_box m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    paint_box m3 [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
}

# one finger of the kit's generator, gate centred at x y, no ring of its own
proc finger {name type width length x y top bottom} {
    set generator [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__pfet_01v8_lvt"}]
    place_device $name $generator $width $length 1 $x $y $top $bottom
}

# m1 of a diffusion strip, stretched
proc strip_metal {x y1 y2} { vertical m1 $x $y1 $y2 0.23 }

# gate pad to its neighbouring strip; side: where the pad lies
proc pad_tie {strip pad_y strip_top side} {
    if {$side eq "right"} {
        paint_box m1 [expr {$strip-0.115}] $strip_top [expr {$strip+0.245}] [expr {$pad_y+0.115}]
    } else {
        paint_box m1 [expr {$strip-0.245}] $strip_top [expr {$strip+0.115}] [expr {$pad_y+0.115}]
    }
}

# CHANNEL TRUNKS
# m3, between the left and right halves
set trunk(pc)  89.0
set trunk(p1)  89.8
set trunk(p2)  90.6
set trunk(t)   91.4
set trunk(pt)  92.2
set trunk(IB)  93.0
set trunk(s1)  93.8
set trunk(s2)  94.6
set trunk(x1)  95.4
set trunk(VDD) 96.2

# SQUARER
# one isolated p-well a finger, dummies too, body to source: M1 M4 M1C at VSS
# see the same well as M2 M3; point symmetric about the block centre
#   top     Dm C  M1 M2 M3 M4 Dm
#   bottom  Dm M4 M3 M2 M1 C  Dm
# each device's two fingers on one centroid, every source on the left
set square_x0 7.42
set square_pitch 11.0
set square_row(bottom) 6.17
set square_row(top) 14.97
# one deep n-well, n-well between the p-wells at VDD
paint_box dnwell 0.785 0.785 80.055 20.655
paint_box nwell 0.385 0.385 80.455 21.055
ring n 1.385 1.385 79.455 20.055
# substrate ring
ring p 0.085 0.085 80.755 21.355

# m2 bus slots from the finger centre
set slot(bottom) {v0 1.6 ICTRL 0.8 VSS 0 t -0.8 p2 -1.6 x1 -2.4}
set slot(top) {x1 2.4 p2 1.6 t 0.8 VSS 0 ICTRL -0.8 v0 -1.6}
# source drain gate
set square_net(dummy) {VSS VSS VSS}
set square_net(XM1C)  {VSS x1 ICTRL}
set square_net(XM1)   {VSS ICTRL ICTRL}
set square_net(XM2)   {ICTRL p2 t}
set square_net(XM3)   {v0 t t}
set square_net(XM4)   {VSS v0 v0}
set square_order(top)    {dummy XM1C XM1 XM2 XM3 XM4 dummy}
set square_order(bottom) {dummy XM4 XM3 XM2 XM1 XM1C dummy}

foreach row {bottom top} {
    set gy $square_row($row)
    set slots $slot($row)
    for {set k 0} {$k < 7} {incr k} {
        set device [lindex $square_order($row) $k]
        set gx [expr {$square_x0 + $k * $square_pitch}]
        lassign $square_net($device) source drain gate
        # 6/8: half of each 12/8 (nf 2)
        finger ${device}_${row}$k n 6 8 $gx $gy 1 0
        # p-well window in the n-well
        erase_box nwell [expr {$gx-5.035}] [expr {$gy-3.785}] [expr {$gx+5.035}] [expr {$gy+4.085}]
        # body ring
        ring p [expr {$gx-4.75}] [expr {$gy-3.5}] [expr {$gx+4.75}] [expr {$gy+3.8}]
        set xs [expr {$gx-4.145}]
        set xd [expr {$gx+4.145}]
        # source to body
        strip_metal $xs [expr {$gy-3.615}] [expr {$gy-3.0}]
        via1 $xs [expr {$gy + [dict get $slots $source]}]
        via1 $xd [expr {$gy + [dict get $slots $drain]}]
        lappend reach($row,$source) $xs
        lappend reach($row,$drain) $xd
        if {$device eq "dummy"} {
            pad_tie $xs [expr {$gy+3.275}] [expr {$gy+2.9}] right
        } else {
            # gate pad up to m3, down to its bus
            set pad [expr {$gy+3.275}]
            set bus [expr {$gy + [dict get $slots $gate]}]
            via1 $gx $pad
            via2 $gx $pad
            vertical m3 $gx $bus $pad 0.3
            via2 $gx $bus
            lappend reach($row,$gate) $gx
        }
    }
    # buses
    set y_vss [expr {$gy + [dict get $slots VSS]}]
    horizontal m2 0.085 80.755 $y_vss 0.26
    via1 0.085 $y_vss
    via1 80.755 $y_vss
    # ICTRL and v0 out to the left, t p2 x1 to their trunks
    foreach net {ICTRL v0} x {1.0 1.9} {
        set y [expr {$gy + [dict get $slots $net]}]
        horizontal m2 $x [tcl::mathfunc::max {*}$reach($row,$net)] $y 0.26
        via2 $x $y
    }
    foreach net {t p2 x1} {
        set y [expr {$gy + [dict get $slots $net]}]
        horizontal m2 [tcl::mathfunc::min {*}$reach($row,$net)] $trunk($net) $y 0.26
        via2 $trunk($net) $y
    }
}
# ICTRL and v0 rows joined
vertical m3 1.0 [expr {$square_row(bottom)+0.8}] [expr {$square_row(top)-0.8}] 0.4
vertical m3 1.9 [expr {$square_row(bottom)+1.6}] [expr {$square_row(top)-1.6}] 0.4
# deep n-well ring to VDD
via1 79.455 2.0
horizontal m2 79.455 $trunk(VDD) 2.0 0.26
via2 $trunk(VDD) 2.0

# CASCODES
# gates at t
set cascode_y 10.5
ring p 98.6 [expr {$cascode_y-3.13}] 108.81 [expr {$cascode_y+3.44}]
# 2/1 as drawn in the schematic
finger XNS2C n 2 1 99.89 $cascode_y 1 0
finger XNS1C n 2 1 101.77 $cascode_y 1 0
# 5/1: 20/1 in four fingers (nf 4)
foreach i {0 1 2 3} {
    finger XM1CC_$i n 5 1 [expr {103.65 + 1.29*$i}] $cascode_y 1 0
}
# bus slots, every bus left to its trunk
set cascode_slot(s2) [expr {$cascode_y-0.75}]
set cascode_slot(s1) [expr {$cascode_y-0.25}]
set cascode_slot(p1) [expr {$cascode_y+0.25}]
set cascode_slot(p2) [expr {$cascode_y+0.75}]
set cascode_slot(x1) [expr {$cascode_y+1.6}]
via1 99.245 $cascode_slot(s2)
via1 100.535 $cascode_slot(p2)
via1 101.125 $cascode_slot(s1)
via1 102.415 $cascode_slot(p1)
foreach x {103.005 105.585 108.165} { via1 $x $cascode_slot(p1) }
foreach x {104.295 106.875} { via1 $x $cascode_slot(x1) }
foreach net {s2 s1 p1 p2 x1} end {99.245 101.125 108.165 100.535 106.875} {
    horizontal m2 $trunk($net) $end $cascode_slot($net) 0.26
    via2 $trunk($net) $cascode_slot($net)
}
# gate strap
set strap [expr {$cascode_y+2.775}]
horizontal m1 99.41 [expr {103.65 + 3*1.29 + 0.48}] $strap 0.23
foreach x {99.89 101.77} {
    paint_box m1 [expr {$x-0.2}] [expr {$cascode_y+1.16}] [expr {$x+0.2}] $strap
}
via1 99.6 $strap
horizontal m2 $trunk(t) 99.6 $strap 0.26
via2 $trunk(t) $strap
# to the reference ring
vertical m1 108.81 [expr {$cascode_y+3.44}] 23.0 0.23

# REFERENCE
# XNB (IB diode) master; XNT, XNC, XNS1, XNS2 copies; unit 2/8 fingers
# XNB and XNT: five 2-finger units each, so two rows, both symmetric about
# one x, XNB in the middle, 6:4 between the rows for both
#   row A  Dm | T B B T T B (B) T T B B T | Dm
#   row B  Dm | S1 C | B T T (B B) T T B | C S2 | Dm
# single fingers end a diffusion; XNC a finger a side
ring p 0.085 23.0 135.795 30.84
set row_a 28.9
set row_b 25.3
set row_a_x0 18.2
set middle 67.94
set row_b_x0 [expr {$middle - 4*8.29}]
# row A: 2/8 units
set order_a {T B B T T B B T T B B T}
for {set k 0} {$k < 12} {incr k} {
    finger XN[lindex $order_a $k]_A$k n 2 8 [expr {$row_a_x0 + 8.29*$k + 4.145}] $row_a 1 0
}
finger XDUMMY_A0 n 2 8 13.465 $row_a 1 0
finger XDUMMY_A1 n 2 8 122.415 $row_a 1 0
# row B: 2/8 units
set order_b {B T T B B T T B}
for {set k 0} {$k < 8} {incr k} {
    finger XN[lindex $order_b $k]_B$k n 2 8 [expr {$row_b_x0 + 8.29*$k + 4.145}] $row_b 1 0
}
# 2/8 a side: XNC 4/8 (nf 2)
finger XNC_0 n 2 8 30.045 $row_b 1 0
finger XNC_1 n 2 8 105.835 $row_b 1 0
# 2/16 offset sinks, half a unit
finger XNS1 n 2 16 17.755 $row_b 1 0
finger XNS2 n 2 16 118.125 $row_b 1 0
finger XDUMMY_B0 n 2 8 4.875 $row_b 1 0
finger XDUMMY_B1 n 2 8 131.005 $row_b 1 0

# row A strips: pt VSS IB VSS pt
for {set k 0} {$k <= 12} {incr k} {
    set x [expr {$row_a_x0 + 8.29*$k}]
    if {$k % 2} {
        strip_metal $x [expr {$row_a-1.765}] [expr {$row_a-1.0}]
    } elseif {$k % 4 == 0} {
        via1 $x [expr {$row_a-0.45}]
    } else {
        via1 $x [expr {$row_a+0.45}]
    }
}
# row B strips: IB VSS pt VSS IB
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$row_b_x0 + 8.29*$k}]
    if {$k % 2} {
        strip_metal $x [expr {$row_b-1.765}] [expr {$row_b-1.0}]
    } elseif {$k % 4 == 0} {
        via1 $x [expr {$row_b+0.45}]
    } else {
        via1 $x [expr {$row_b-0.45}]
    }
}
# VSS rails: dummies, side sources
horizontal m1 0.085 135.795 [expr {$row_a-1.65}] 0.23
horizontal m1 0.085 135.795 [expr {$row_b-1.65}] 0.23
foreach x {9.32 17.61 118.27 126.56} { strip_metal $x [expr {$row_a-1.765}] [expr {$row_a-1.0}] }
foreach x {0.73 9.02 126.86 135.15 25.9 109.98} { strip_metal $x [expr {$row_b-1.765}] [expr {$row_b-1.0}] }
pad_tie 9.32 [expr {$row_a+1.275}] [expr {$row_a+0.9}] right
pad_tie 126.56 [expr {$row_a+1.275}] [expr {$row_a+0.9}] left
pad_tie 0.73 [expr {$row_b+1.275}] [expr {$row_b+0.9}] right
pad_tie 135.15 [expr {$row_b+1.275}] [expr {$row_b+0.9}] left
# gate straps at IB, down to each row's IB bus
horizontal m1 18.365 117.515 [expr {$row_a+1.275}] 0.23
horizontal m1 9.775 126.105 [expr {$row_b+1.275}] 0.23
foreach y [list $row_a $row_b] {
    via1 96.955 [expr {$y+1.275}]
    vertical m2 96.955 [expr {$y+0.45}] [expr {$y+1.275}] 0.26
}
# buses
horizontal m2 [expr {$row_a_x0 + 2*8.29}] [expr {$row_a_x0 + 10*8.29}] [expr {$row_a+0.45}] 0.26
horizontal m2 $row_a_x0 [expr {$row_a_x0 + 12*8.29}] [expr {$row_a-0.45}] 0.26
horizontal m2 $row_b_x0 [expr {$row_b_x0 + 8*8.29}] [expr {$row_b+0.45}] 0.26
horizontal m2 [expr {$row_b_x0 + 2*8.29}] $trunk(pt) [expr {$row_b-0.45}] 0.26
foreach y [list $row_a $row_b] {
    via2 $trunk(IB) [expr {$y+0.45}]
    via2 $trunk(pt) [expr {$y-0.45}]
}
# side drains in m4: pc on one lane, s1 and s2 on the other
set lane_pc $row_b
set lane_sink [expr {$row_b-0.8}]
foreach x {34.19 101.69} {
    via1 $x $row_b
    via2 $x $row_b
    via3 $x $row_b
    paint_box m3 [expr {$x-0.3}] [expr {$row_b-0.3}] [expr {$x+0.3}] [expr {$row_b+0.3}]
}
horizontal m4 34.19 101.69 $lane_pc 0.3
via3 $trunk(pc) $lane_pc
foreach x {9.61 126.27} net {s1 s2} {
    via1 $x $row_b
    via2 $x $row_b
    vertical m3 $x $lane_sink $row_b 0.3
    via3 $x $lane_sink
    via3 $trunk($net) $lane_sink
}
horizontal m4 9.61 $trunk(s1) $lane_sink 0.3
horizontal m4 $trunk(s2) 126.27 $lane_sink 0.3
# to the squarer's substrate ring
foreach x {10.0 40.0 70.0} { vertical m1 $x 21.355 23.0 0.23 }

# OUTPUT MIRRORS
# unit: mirror, cascode, cascode, mirror on one diffusion
#   VDD | M | z | C | out | C | z | M | VDD
# row 1 gate p1: master XP1D/XP1C, copies XO2A XO2B; row 2 gate p2: XP2D/XP2C, XO1A XO1B
# units, master in the middle: B A B A B A B A D D D D A B A B A B A B
# mirror gates strapped on top, cascode gates (pc) below
set out_x0 2.335
set out_order {B A B A B A B A D D D D A B A B A B A B}
set out_row(1) 42.155
set out_row(2) 35.185
# mirror and cascode names
set out_device(1,D) {XP1D XP1C}
set out_device(1,A) {XO2A XO2AC}
set out_device(1,B) {XO2B XO2BC}
set out_device(2,D) {XP2D XP2C}
set out_device(2,A) {XO1A XO1AC}
set out_device(2,B) {XO1B XO1BC}
set out_gate(1) p1
set out_gate(2) p2
# bus slots: z and out of each device
set z_slot(D) 1.4
set z_slot(A) 0.7
set z_slot(B) 0.0
set out_slot(D) -0.7
set out_slot(A) -1.4
set out_slot(B) -2.1
ring n 0.4 31.7 87.47 38.67
ring n 0.4 38.67 87.47 45.64
foreach row {1 2} {
    set y $out_row($row)
    for {set u 0} {$u < 20} {incr u} {
        set kind [lindex $out_order $u]
        lassign $out_device($row,$kind) mirror cascode
        set xu [expr {$out_x0 + 4.16*$u}]
        # 5/1 mirror, 5/0.5 cascode: the schematic's 5 um fingers
        finger ${mirror}_${u}a p 5 1 [expr {$xu+0.645}] $y 1 0
        finger ${cascode}_${u}a p 5 0.5 [expr {$xu+1.685}] $y 0 1
        finger ${cascode}_${u}b p 5 0.5 [expr {$xu+2.475}] $y 0 1
        finger ${mirror}_${u}b p 5 1 [expr {$xu+3.515}] $y 1 0
        via1 $xu [expr {$y+2.1}]
        via1 [expr {$xu+1.29}] [expr {$y+$z_slot($kind)}]
        via1 [expr {$xu+2.08}] [expr {$y+$out_slot($kind)}]
        via1 [expr {$xu+2.87}] [expr {$y+$z_slot($kind)}]
    }
    via1 [expr {$out_x0+83.2}] [expr {$y+2.1}]
    # dummies at VDD
    finger XDUMMY_${row}L p 5 1 [expr {$out_x0-0.645}] $y 1 0
    finger XDUMMY_${row}R p 5 1 [expr {$out_x0+83.845}] $y 1 0
    pad_tie [expr {$out_x0-1.29}] [expr {$y+2.82}] [expr {$y+2.4}] right
    pad_tie [expr {$out_x0+84.49}] [expr {$y+2.82}] [expr {$y+2.4}] left
    horizontal m1 0.4 [expr {$out_x0-1.29}] $y 0.3
    horizontal m1 [expr {$out_x0+84.49}] 87.47 $y 0.3
    # buses
    horizontal m2 0.4 87.47 [expr {$y+2.1}] 0.26
    via1 0.4 [expr {$y+2.1}]
    via1 87.47 [expr {$y+2.1}]
    horizontal m2 [expr {$out_x0+33.28+1.29}] [expr {$out_x0+45.76+2.87}] [expr {$y+$z_slot(D)}] 0.26
    horizontal m2 [expr {$out_x0+4.16+1.29}] [expr {$out_x0+74.88+2.87}] [expr {$y+$z_slot(A)}] 0.26
    horizontal m2 [expr {$out_x0+1.29}] [expr {$out_x0+79.04+2.87}] [expr {$y+$z_slot(B)}] 0.26
    set gate $out_gate($row)
    horizontal m2 [expr {$out_x0+33.28+2.08}] $trunk($gate) [expr {$y+$out_slot(D)}] 0.26
    via2 $trunk($gate) [expr {$y+$out_slot(D)}]
    horizontal m2 [expr {$out_x0+4.16+2.08}] 88.3 [expr {$y+$out_slot(A)}] 0.26
    horizontal m2 [expr {$out_x0+2.08}] 88.3 [expr {$y+$out_slot(B)}] 0.26
    # gate straps
    horizontal m1 [expr {$out_x0+0.165}] [expr {$out_x0+83.035}] [expr {$y+2.82}] 0.23
    horizontal m1 [expr {$out_x0+1.455}] [expr {$out_x0+81.745}] [expr {$y-2.82}] 0.23
    via1 [expr {$out_x0+82.555}] [expr {$y+2.82}]
    horizontal m2 [expr {$out_x0+82.555}] $trunk($gate) [expr {$y+2.82}] 0.26
    via2 $trunk($gate) [expr {$y+2.82}]
    via1 [expr {$out_x0+81.515}] [expr {$y-2.82}]
    horizontal m2 [expr {$out_x0+81.515}] $trunk(pc) [expr {$y-2.82}] 0.26
    via2 $trunk(pc) [expr {$y-2.82}]
}

# STACK FEED AND CASCODE BIAS
# XPTD (pt diode) and XPT (t), four 2-finger units each, cross-coupled
#   row 1  T D D T
#   row 2  D T T D
set feed_x0 101.535
set feed_right 127.67
set feed_row(1) $out_row(1)
set feed_row(2) $out_row(2)
set feed_order(1) {T D D T}
set feed_order(2) {D T T D}
ring n 98.6 31.7 $feed_right 38.67
ring n 98.6 38.67 $feed_right 45.64
foreach row {1 2} {
    set y $feed_row($row)
    for {set k 0} {$k < 8} {incr k} {
        set kind [lindex $feed_order($row) [expr {$k/2}]]
        set name [expr {$kind eq "D" ? "XPTD" : "XPT"}]
        # 5/2: 40/2 in eight fingers (nf 8)
        finger ${name}_$row$k p 5 2 [expr {$feed_x0 + 2.29*$k + 1.145}] $y 1 0
    }
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$feed_x0 + 2.29*$k}]
        if {$k % 2 == 0} {
            via1 $x [expr {$y-1.4}]
        } elseif {[lindex $feed_order($row) [expr {$k/2}]] eq "D"} {
            via1 $x [expr {$y+1.4}]
        } else {
            via1 $x $y
        }
    }
    finger XDUMMY_F${row}L p 5 2 [expr {$feed_x0-1.145}] $y 1 0
    finger XDUMMY_F${row}R p 5 2 [expr {$feed_x0+19.465}] $y 1 0
    pad_tie [expr {$feed_x0-2.29}] [expr {$y+2.82}] [expr {$y+2.4}] right
    pad_tie [expr {$feed_x0+20.61}] [expr {$y+2.82}] [expr {$y+2.4}] left
    horizontal m1 98.6 [expr {$feed_x0-2.29}] $y 0.3
    via1 [expr {$feed_x0+20.61}] [expr {$y-1.4}]
    # buses
    horizontal m2 98.6 [expr {$feed_x0+20.61}] [expr {$y-1.4}] 0.26
    via1 98.6 [expr {$y-1.4}]
    set last_t [expr {$row == 1 ? 7 : 5}]
    set last_pt [expr {$row == 1 ? 5 : 7}]
    horizontal m2 $trunk(t) [expr {$feed_x0+2.29*$last_t}] $y 0.26
    horizontal m2 $trunk(pt) [expr {$feed_x0+2.29*$last_pt}] [expr {$y+1.4}] 0.26
    via2 $trunk(t) $y
    via2 $trunk(pt) [expr {$y+1.4}]
    # gate strap at pt, down to the pt bus
    horizontal m1 [expr {$feed_x0+0.165}] [expr {$feed_x0+18.155}] [expr {$y+2.82}] 0.23
    via1 [expr {$feed_x0+1.145}] [expr {$y+2.82}]
    vertical m2 [expr {$feed_x0+1.145}] [expr {$y+1.4}] [expr {$y+2.82}] 0.26
}
horizontal m1 [expr {$feed_x0+20.61}] $feed_right $feed_row(2) 0.3
# 2/4 diode as drawn in the schematic, gate from below
set y $feed_row(1)
finger XPCD p 2 4 [expr {$feed_x0+23.345}] $y 0 1
paint_box m1 [expr {$feed_x0+21.085}] [expr {$y-1.435}] [expr {$feed_x0+21.445}] [expr {$y-0.9}]
horizontal m1 [expr {$feed_x0+25.49}] $feed_right $y 0.3
via1 [expr {$feed_x0+21.2}] [expr {$y+0.6}]
horizontal m2 $trunk(pc) [expr {$feed_x0+21.2}] [expr {$y+0.6}] 0.26
via2 $trunk(pc) [expr {$y+0.6}]

# WELLS AND SUPPLIES
paint_box nwell 0 31.3 [expr {$feed_right+0.485}] 46.04
# VDD across the channel, down to the deep n-well
horizontal m1 87.47 98.6 38.67 0.23
via1 $trunk(VDD) 38.67
via2 $trunk(VDD) 38.67

# TRUNKS
set span(pc)  [list $lane_pc [expr {$feed_row(1)+0.6}]]
set span(p1)  [list $cascode_slot(p1) [expr {$out_row(1)+2.82}]]
set span(p2)  [list [expr {$square_row(bottom)-1.6}] [expr {$out_row(2)+2.82}]]
set span(t)   [list [expr {$square_row(bottom)-0.8}] $feed_row(1)]
set span(pt)  [list [expr {$row_b-0.45}] [expr {$feed_row(1)+1.4}]]
set span(IB)  [list [expr {$row_b+0.45}] [expr {$row_a+0.45}]]
set span(s1)  [list $cascode_slot(s1) $lane_sink]
set span(s2)  [list $cascode_slot(s2) $lane_sink]
set span(x1)  [list [expr {$square_row(bottom)-2.4}] [expr {$square_row(top)+2.4}]]
set span(VDD) [list 2.0 38.67]
foreach net [array names span] {
    lassign $span($net) low high
    vertical m3 $trunk($net) [expr {$low-0.165}] [expr {$high+0.165}] 0.4
}

# PORTS
port_label VDD m1 0.4 41.0 1
port_label VSS m1 0.085 27.0 2
port_label ICTRL m3 1.0 10.0 3
port_label IC1A m2 88.2 [expr {$out_row(2)-1.4}] 4
port_label IC2A m2 88.2 [expr {$out_row(1)-1.4}] 5
port_label IC1B m2 88.2 [expr {$out_row(2)-2.1}] 6
port_label IC2B m2 88.2 [expr {$out_row(1)-2.1}] 7
port_label IB m3 $trunk(IB) 27.5 8

select top cell
puts "gain_ctrl bbox [box values]"
gds write gain_ctrl.gds
quit -noprompt
