# vga_stage: layout of one dB-linear gain stage (spice/vga_stage.spice)
# Magic script, run in build/layout; writes vga_stage.gds there
# ports VDD VSS INP INN OUTP OUTN IC1 IC2 IB; lengths in um, y up

units internal
snap internal
load vga_stage

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# vias with the kit's end enclosures; via1 m1 long in y (on a strip) or x (on a strap)
proc via1 {x y {dir v}} {
    paint_box via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    if {$dir eq "v"} {
        paint_box m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    } else {
        paint_box m1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    }
    paint_box m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc via2 {x y} {
    paint_box via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    paint_box m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    paint_box m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}
proc via3 {x y} {
    paint_box via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    paint_box m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    paint_box m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
}
proc stack12 {x y {dir h}} { via1 $x $y $dir; via2 $x $y }

# strip k and finger j of a device whose diffusion starts at x0
proc sx {x0 l k} { return [expr {$x0 + 0.145 + $k * ($l + 0.29)}] }
proc fx {x0 l j} { return [expr {$x0 + 0.29 + $l / 2.0 + $j * ($l + 0.29)}] }
proc diffw {l nf} { return [expr {$nf * ($l + 0.29) + 0.29}] }

# gate pad of finger xf to strip xs, pad top (t) or bottom (b) of a w-wide diffusion at yc
proc tie {xs xf yc w l side} {
    set hp [expr {max($l - 0.04, 0.29) / 2.0}]
    if {$side eq "t"} {
        set y1 [expr {$yc + $w/2.0 + 0.16}]; set y2 [expr {$y1 + 0.23}]; set ys [expr {$yc + $w/2.0 - 0.05}]
    } else {
        set y2 [expr {$yc - $w/2.0 - 0.16}]; set y1 [expr {$y2 - 0.23}]; set ys [expr {$yc - $w/2.0 + 0.05}]
    }
    paint_box m1 [expr {min($xs - 0.115, $xf - $hp)}] $y1 [expr {max($xs + 0.115, $xf + $hp)}] $y2
    paint_box m1 [expr {$xs - 0.115}] [expr {min($ys, $y1)}] [expr {$xs + 0.115}] [expr {max($ys, $y2)}]
}

# m1 strip k stretched to y
proc stretch {xs yc w y} {
    if {$y > $yc} { vertical m1 $xs [expr {$yc + $w/2.0 - 0.05}] $y 0.23 } \
    else { vertical m1 $xs $y [expr {$yc - $w/2.0 + 0.05}] 0.23 }
}

# TRUNKS (m3, vertical)
set T(rep1) 79.065
set T(op1)  81.355
set T(on1)  83.645
set T(ct)   87.0
set T(tail) 91.3
set T(outp) 97.0
set T(outn) 100.0
set T(vg)   106.2
set T(rx)   111.2
set T(rep2) 114.3

# IC1 MIRROR
# XMD1 master in the middle, replica sinks XMSR1-4 beside it, output sinks XMS1/XMS2
# interdigitated about it, mirror symmetric: every device's centroid on the centre
# One diffusion of 4/2 fingers, two-finger units (S D S), a dummy at each end
# Gates strapped on top; sources down to the ring; drains up to m2 tracks
set x1 1.0
set y1 3.2
set l1 2.0
place_device XM_IC1 sky130_fd_pr__nfet_01v8 4 $l1 60 [expr {$x1 + [diffw $l1 60]/2.0}] $y1 1 0
ring p 0.5 0.6 [expr {$x1 + [diffw $l1 60] + 0.5}] 6.2
set side1 {S1 S2 S2 S1 S1 S2 S2 S1 S1 S2 S2 S1 R R}
set units1 [concat $side1 D [lreverse $side1]]
array set net1 {S1 OUTP S2 OUTN R REP D IC1}
set trk1(OUTP) 4.45
set trk1(REP)  3.2
set trk1(OUTN) 1.95
foreach n {OUTP OUTN REP} { set lo1($n) 1e9; set hi1($n) -1e9 }
for {set q 0} {$q < 29} {incr q} {
    set n $net1([lindex $units1 $q])
    set xs [sx $x1 $l1 [expr {2*$q + 2}]]
    if {$n eq "IC1"} {
        # diode: drain to the gate strap
        stretch $xs $y1 4 5.59
    } else {
        via1 $xs $trk1($n)
        set lo1($n) [expr {min($lo1($n), $xs)}]
        set hi1($n) [expr {max($hi1($n), $xs)}]
    }
}
# sources and outer strips down to the ring
for {set k 1} {$k < 60} {incr k 2} { stretch [sx $x1 $l1 $k] $y1 4 0.6 }
stretch [sx $x1 $l1 0] $y1 4 0.6
stretch [sx $x1 $l1 60] $y1 4 0.6
# gate strap, dummies tied to their outer strips
horizontal m1 [expr {[fx $x1 $l1 1] - 0.98}] [expr {[fx $x1 $l1 58] + 0.98}] 5.475 0.23
tie [sx $x1 $l1 0] [fx $x1 $l1 0] $y1 4 $l1 t
tie [sx $x1 $l1 60] [fx $x1 $l1 59] $y1 4 $l1 t
# tracks; REP stretched to its second trunk
set hi1(REP) [expr {$T(rep2) + 0.25}]
set lo1(REP) [expr {$T(rep1) - 0.25 < $lo1(REP) ? $T(rep1) - 0.25 : $lo1(REP)}]
horizontal m2 $lo1(OUTP) $hi1(OUTP) $trk1(OUTP) 0.4
horizontal m2 $lo1(OUTN) $hi1(OUTN) $trk1(OUTN) 0.4
horizontal m2 $lo1(REP) $hi1(REP) $trk1(REP) 0.3
# IC1 out: stack on the strap at a finger centre
set T(ic1) [fx $x1 $l1 17]
stack12 $T(ic1) 5.475

# IB MIRROR
# XMB0 (bias diode) master in the middle; XMXT, XMB2, XMXR copies on both sides,
# mirror symmetric; XMB0 and XMB1 have five fingers each, so the row is two
# diffusions whose inner ends are single fingers: B0 on the left, B1 on the right
# Unit 2/1 fingers, gates strapped below, drains up into a channel of m2 tracks
set l3 1.0
set y3 8.15
set x3L 34.21
set x3R [expr {$x3L + [diffw $l3 40] + 0.7}]
place_device XM_IBL sky130_fd_pr__nfet_01v8 2 $l3 40 [expr {$x3L + [diffw $l3 40]/2.0}] $y3 0 1
place_device XM_IBR sky130_fd_pr__nfet_01v8 2 $l3 40 [expr {$x3R + [diffw $l3 40]/2.0}] $y3 0 1
set x3E [expr {$x3R + [diffw $l3 40]}]
ring p [expr {$x3L - 0.5}] 6.2 [expr {$x3E + 0.5}] 12.75
array set net3 {T TAIL B2 VG R RX B1 CT B0 IB}
set trk3(IB)   9.75
set trk3(CT)   10.35
set trk3(RX)   10.95
set trk3(VG)   11.55
set trk3(TAIL) 12.15
set side3 {T B2 T T B2 T R T B2 T T B2 T R T B2 T}
# drain strips: island, strip, unit
set drains3 {}
for {set q 0} {$q < 17} {incr q} { lappend drains3 [list L [expr {2*$q + 2}] [lindex $side3 $q]] }
lappend drains3 {L 36 B1} {L 38 B0} {L 40 B0} {R 0 B1} {R 2 B0} {R 4 B1}
set rside3 [lreverse $side3]
for {set q 0} {$q < 17} {incr q} { lappend drains3 [list R [expr {2*$q + 6}] [lindex $rside3 $q]] }
foreach d $drains3 {
    lassign $d isl k u
    set x0 [expr {$isl eq "L" ? $x3L : $x3R}]
    set xs [sx $x0 $l3 $k]
    set n $net3($u)
    stretch $xs $y3 2 [expr {$trk3($n) + 0.16}]
    via1 $xs $trk3($n)
    # diode: drain to the gate strap
    if {$n eq "IB"} { stretch $xs $y3 2 [expr {$y3 - 1.39}] }
}
# sources on an m2 track to the ring
horizontal m2 [expr {$x3L - 0.5}] [expr {$x3E + 0.5}] $y3 0.3
via1 [expr {$x3L - 0.5}] $y3
via1 [expr {$x3E + 0.5}] $y3
foreach k [concat 0 [lsort -integer [list 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31 33 35 37 39]]] {
    via1 [sx $x3L $l3 $k] $y3
}
foreach k {1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31 33 35 37 39 40} {
    via1 [sx $x3R $l3 $k] $y3
}
# gate strap, dummies tied to their outer strips
horizontal m1 [expr {[fx $x3L $l3 1] - 0.48}] [expr {[fx $x3R $l3 38] + 0.48}] [expr {$y3 - 1.275}] 0.23
tie [sx $x3L $l3 0] [fx $x3L $l3 0] $y3 2 $l3 b
tie [sx $x3R $l3 40] [fx $x3R $l3 39] $y3 2 $l3 b
foreach n {IB CT RX VG} { horizontal m2 [sx $x3L $l3 0] [sx $x3R $l3 40] $trk3($n) 0.3 }
horizontal m2 [sx $x3L $l3 0] [sx $x3R $l3 40] $trk3(TAIL) 0.4

# XCT, GATE HOLD OF IC2
# 35 x 35 um MIM over the mirrors' left ends (m1/m2 only below), mirrored so that
# its bottom-plate strip lies on the left, over the VSS ring; w 35 past the generator's
# 30 um default limit (wmax 0): no drawing rule bounds a MIM's size
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCT {*}[dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 35 l 35 wmax 0 lmax 0}]
set def [instance list celldef XCT]
select cell XCT
delete
getcell $def child 0 0 parent 18.815um 18.1um
identify XCT
sideways
select clear
# bottom plate to the VSS ring
foreach y {1.6 3.2 4.8} { stack12 0.5 $y v }

# IC2 MIRROR
# XMD2 (three 5/0.5 fingers) in the middle of the tail's sixty: the left diffusion
# ends in the diode's single finger, so both centroids fall on finger 32 of 63
# Gates on top, sources down to the ring, tail drains on a wide m2 track
set l2 0.5
set y2 15.85
set x2L 38.0
set x2R [expr {$x2L + [diffw $l2 34] + 0.7}]
place_device XM_IC2L sky130_fd_pr__nfet_01v8 5 $l2 34 [expr {$x2L + [diffw $l2 34]/2.0}] $y2 1 0
place_device XM_IC2R sky130_fd_pr__nfet_01v8 5 $l2 31 [expr {$x2R + [diffw $l2 31]/2.0}] $y2 1 0
set x2E [expr {$x2R + [diffw $l2 31]}]
ring p 37.5 12.75 [expr {$x2E + 0.5}] 19.35
# left: dummy, 15 tail pairs, diode pair, diode single
stretch [sx $x2L $l2 0] $y2 5 12.75
for {set k 1} {$k <= 33} {incr k 2} { stretch [sx $x2L $l2 $k] $y2 5 12.75 }
for {set k 2} {$k <= 30} {incr k 2} {
    via1 [sx $x2L $l2 $k] [expr {$y2 - 0.25}]
    via1 [sx $x2L $l2 $k] [expr {$y2 + 0.25}]
}
foreach k {32 34} { stretch [sx $x2L $l2 $k] $y2 5 [expr {$y2 + 2.89}] }
# right: 15 tail pairs, dummy
for {set k 0} {$k <= 30} {incr k 2} { stretch [sx $x2R $l2 $k] $y2 5 12.75 }
stretch [sx $x2R $l2 31] $y2 5 12.75
for {set k 1} {$k <= 29} {incr k 2} {
    via1 [sx $x2R $l2 $k] [expr {$y2 - 0.25}]
    via1 [sx $x2R $l2 $k] [expr {$y2 + 0.25}]
}
set ys2 [expr {$y2 + 2.775}]
horizontal m1 [expr {[fx $x2L $l2 1] - 0.23}] [expr {[fx $x2R $l2 29] + 0.23}] $ys2 0.23
tie [sx $x2L $l2 0] [fx $x2L $l2 0] $y2 5 $l2 t
tie [sx $x2R $l2 31] [fx $x2R $l2 30] $y2 5 $l2 t
horizontal m2 [sx $x2L $l2 2] [expr {$T(tail) + 0.5}] $y2 1.0
# IC2 from the strap to the hold capacitor's top plate
set xi2 [fx $x2L $l2 1]
stack12 $xi2 $ys2
via3 $xi2 $ys2
paint_box m4 36.0 [expr {$ys2 - 0.4}] [expr {$xi2 + 0.25}] [expr {$ys2 + 0.4}]

# DEEP N-WELL GROUP
# Pair, loads, replica, XMXC and XMF, each in its own p-well island (body to its
# source) inside one deep n-well; n-well between islands and around, ring at VDD
set gx 91.8
set gy 13.4
set dw 27.35
set dh 15.5
paint_box dnwell $gx $gy [expr {$gx + $dw}] [expr {$gy + $dh}]
paint_box nwell [expr {$gx - 0.4}] [expr {$gy - 0.4}] [expr {$gx + $dw + 0.4}] [expr {$gy + $dh + 0.4}]
ring n [expr {$gx + 0.3}] [expr {$gy + 0.3}] [expr {$gx + $dw - 0.3}] [expr {$gy + $dh - 0.3}]
proc well {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    erase nwell
    ring p [expr {$x1 + 0.25}] [expr {$y1 + 0.25}] [expr {$x2 - 0.25}] [expr {$y2 - 0.25}]
}

# PAIR
# ABBA of 3/0.25 fingers, each device split into halves of four, dummies at both
# ends, all sources shared: one diffusion, body and sources at TAIL
# Gate pads alternate top and bottom: INP and INN on two m2 tracks each side
set pw [list [expr {$gx + 1.03}] [expr {$gy + 1.03}] [expr {$gx + 12.53}] [expr {$gy + 8.13}]]
well {*}$pw
set pxc [expr {$gx + 6.78}]
set pyc [expr {$gy + 4.58}]
set lp 0.25
set px0 [expr {$pxc - [diffw $lp 18]/2.0}]
place_device XM_PAIR sky130_fd_pr__nfet_01v8_lvt 3 $lp 18 $pxc $pyc 1 1
# finger: device (A = XM1, INP, drain OUTN; B = XM2, INN, drain OUTP; X dummy)
set pf {X A A A A B B B B B B B B A A A A X}
set ptr(OUTN) [expr {$pyc + 1.0}]
set ptr(TAIL) $pyc
set ptr(OUTP) [expr {$pyc - 1.0}]
set gtr(A,t) [expr {$pyc + 2.3}]
set gtr(B,t) [expr {$pyc + 2.8}]
set gtr(A,b) [expr {$pyc - 2.3}]
set gtr(B,b) [expr {$pyc - 2.8}]
for {set k 0} {$k <= 18} {incr k} {
    set xs [sx $px0 $lp $k]
    if {$k % 2 == 0 && $k > 0 && $k < 18} {
        set n [expr {[lindex $pf $k] eq "A" ? "OUTN" : "OUTP"}]
        via1 $xs $ptr($n)
    } else {
        via1 $xs $ptr(TAIL)
    }
}
for {set j 1} {$j < 17} {incr j} {
    set d [lindex $pf $j]
    set xf [fx $px0 $lp $j]
    if {$j % 2} {
        vertical m1 $xf [expr {$pyc + 1.66}] [expr {$gtr($d,t) + 0.16}] 0.26
        via1 $xf $gtr($d,t)
    } else {
        vertical m1 $xf [expr {$gtr($d,b) - 0.16}] [expr {$pyc - 1.66}] 0.26
        via1 $xf $gtr($d,b)
    }
}
tie [sx $px0 $lp 0] [fx $px0 $lp 0] $pyc 3 $lp b
tie [sx $px0 $lp 18] [fx $px0 $lp 17] $pyc 3 $lp t
set pl [expr {$pxc - 5.5}]
set pr [expr {$pxc + 5.5}]
set xinp [expr {$pxc - 5.25}]
set xinn [expr {$pxc + 5.25}]
foreach s {t b} {
    horizontal m2 [expr {$xinp - 0.19}] [expr {[fx $px0 $lp 16] + 0.16}] $gtr(A,$s) 0.3
    horizontal m2 [fx $px0 $lp 1] [expr {$xinn + 0.19}] $gtr(B,$s) 0.3
    via2 $xinp $gtr(A,$s)
    via2 $xinn $gtr(B,$s)
}
vertical m3 $xinp $gtr(A,b) $gtr(A,t) 0.4
vertical m3 $xinn $gtr(B,b) $gtr(B,t) 0.4
horizontal m2 [sx $px0 $lp 2] [sx $px0 $lp 16] $ptr(OUTN) 0.4
horizontal m2 [sx $px0 $lp 6] [sx $px0 $lp 12] $ptr(OUTP) 0.4
horizontal m2 $pl $pr $ptr(TAIL) 0.6
via1 $pl $ptr(TAIL)
via1 $pr $ptr(TAIL)

# LOADS AND REPLICA
# Loads [A][B][B][A], each half in its own p-well of one size (body to source), so that
# OUTP and OUTN see the same well junction: XML1 (A, OUTP) in the outer wells, XML2
# (B, OUTN) in the inner, each pair joined by metal. Five 2.4/0.25 fingers a half,
# the replica's four beside them, every one with its source on the left. Gates tied
# to the VDD drains beside their pads
set ly [expr {$gy + 12.17}]
set lw 2.4
set lsrc [expr {$ly - 0.6}]
set lvdd [expr {$ly + 0.6}]
proc loadhalf {name xc nf y} {
    global lw lp lsrc lvdd
    set x0 [expr {$xc - [diffw $lp $nf]/2.0}]
    place_device $name sky130_fd_pr__nfet_01v8_lvt $lw $lp $nf $xc $y 1 1
    for {set k 0} {$k <= $nf} {incr k} {
        via1 [sx $x0 $lp $k] [expr {$k % 2 ? $lvdd : $lsrc}]
    }
    for {set j 0} {$j < $nf} {incr j} {
        if {$j % 2} {
            tie [sx $x0 $lp $j] [fx $x0 $lp $j] $y $lw $lp t
        } else {
            tie [sx $x0 $lp [expr {$j + 1}]] [fx $x0 $lp $j] $y $lw $lp b
        }
    }
}
set wy1 [expr {$gy + 9.87}]
set wy2 [expr {$gy + 14.47}]
# well centres, 5.33 apart (4.49 wells, 0.84 n-well between)
set lx(A1) [expr {$gx + 3.275}]
set lx(B1) [expr {$gx + 8.605}]
set lx(B2) [expr {$gx + 13.935}]
set lx(A2) [expr {$gx + 19.265}]
set lrp [expr {$gx + 24.325}]
foreach h {A1 B1 B2 A2} { well [expr {$lx($h) - 2.245}] $wy1 [expr {$lx($h) + 2.245}] $wy2 }
well [expr {$lrp - 1.975}] $wy1 [expr {$lrp + 1.975}] $wy2
loadhalf XML1_0 $lx(A1) 5 $ly
loadhalf XML2_0 $lx(B1) 5 $ly
loadhalf XML2_1 $lx(B2) 5 $ly
loadhalf XML1_1 $lx(A2) 5 $ly
loadhalf XMLR $lrp 4 $ly
# sources and body rings; B halves joined across their n-well
foreach h {A1 B1 B2 A2} {
    via1 [expr {$lx($h) - 1.995}] $lsrc
    via1 [expr {$lx($h) + 1.995}] $lsrc
}
horizontal m2 [expr {$lx(A1) - 1.995}] [expr {$T(outp) + 0.19}] $lsrc 0.3
horizontal m2 [expr {$lx(B1) - 1.995}] [expr {$lx(B2) + 1.995}] $lsrc 0.3
horizontal m2 [expr {$lx(A2) - 1.995}] [expr {$lx(A2) + 1.995}] $lsrc 0.3
horizontal m2 [expr {$T(rep2) - 0.19}] [expr {$lrp + 1.725}] $lsrc 0.3
via1 [expr {$lrp - 1.725}] $lsrc
via1 [expr {$lrp + 1.725}] $lsrc
# drains to the deep n-well ring (VDD)
horizontal m2 [expr {$gx + 0.3}] [expr {$gx + $dw - 0.3}] $lvdd 0.3
via1 [expr {$gx + 0.3}] $lvdd
via1 [expr {$gx + $dw - 0.3}] $lvdd

# XMXC, REPLICA DROP
# four 4/0.25 fingers, diode from REP, own p-well at RX; gates tied to the REP drains
set cxc [expr {$gx + 21.135}]
set cyc [expr {$gy + 4.13}]
well [expr {$cxc - 1.975}] [expr {$gy + 1.03}] [expr {$cxc + 1.975}] [expr {$gy + 7.23}]
set cx0 [expr {$cxc - [diffw $lp 4]/2.0}]
place_device XMXC sky130_fd_pr__nfet_01v8_lvt 4 $lp 4 $cxc $cyc 1 1
set crx [expr {$cyc - 0.8}]
set crep [expr {$cyc + 0.8}]
for {set k 0} {$k <= 4} {incr k} { via1 [sx $cx0 $lp $k] [expr {$k % 2 ? $crep : $crx}] }
for {set j 0} {$j < 4} {incr j} {
    if {$j % 2} {
        tie [sx $cx0 $lp $j] [fx $cx0 $lp $j] $cyc 4 $lp t
    } else {
        tie [sx $cx0 $lp [expr {$j + 1}]] [fx $cx0 $lp $j] $cyc 4 $lp b
    }
}
horizontal m2 [expr {$cxc - 1.725}] [expr {$cxc + 1.725}] $crx 0.3
via1 [expr {$cxc - 1.725}] $crx
via1 [expr {$cxc + 1.725}] $crx
horizontal m2 [sx $cx0 $lp 1] [expr {$T(rep2) + 0.19}] $crep 0.3

# XMF, CMFB FOLLOWER
# four 6/0.5 fingers, own p-well at VG; gate strap on top (Y), sources down to the well ring
set fxc [expr {$gx + 15.845}]
set fyc [expr {$gy + 4.88}]
set lf 0.5
well [expr {$gx + 13.37}] [expr {$gy + 1.03}] [expr {$gx + 18.32}] [expr {$gy + 9.03}]
set fx0 [expr {$fxc - [diffw $lf 4]/2.0}]
place_device XMF sky130_fd_pr__nfet_01v8_lvt 6 $lf 4 $fxc $fyc 1 0
foreach k {0 2 4} { stretch [sx $fx0 $lf $k] $fyc 6 [expr {$gy + 1.28}] }
set fvdd [expr {$fyc + 1.5}]
foreach k {1 3} { via1 [sx $fx0 $lf $k] $fvdd }
horizontal m2 [sx $fx0 $lf 1] [expr {$gx + $dw - 0.3}] $fvdd 0.3
via1 [expr {$gx + $dw - 0.3}] $fvdd
set fys [expr {$fyc + 3.275}]
horizontal m1 [expr {[fx $fx0 $lf 0] - 0.23}] [expr {[fx $fx0 $lf 3] + 0.23}] $fys 0.23
set yline 21.8
via1 [fx $fx0 $lf 0] $fys h
vertical m2 [fx $fx0 $lf 0] $fys $yline 0.32

# XMP1/XMP2, PMOS SOURCES
# 4/0.25 fingers in two-finger units A B B A A B B A A B (A = XMP1 at OUTP), dummies
# at the ends; n-well joined to the deep n-well's, ring shared with it
set mxc 101.0
set myc 31.5
set lm 0.25
set mx0 [expr {$mxc - [diffw $lm 22]/2.0}]
paint_box nwell 94.0 28.5 108.0 34.85
ring n [expr {$mx0 - 0.5}] [expr {$gy + $dh - 0.3}] [expr {$mx0 + [diffw $lm 22] + 0.5}] 34.5
place_device XM_P sky130_fd_pr__pfet_01v8 4 $lm 22 $mxc $myc 1 1
set units4 {A B B A A B B A A B}
set mtr(OUTP) [expr {$myc + 1.2}]
set mtr(VDD)  $myc
set mtr(OUTN) [expr {$myc - 1.2}]
for {set k 0} {$k <= 22} {incr k} {
    set xs [sx $mx0 $lm $k]
    if {$k % 2 == 0 && $k > 0 && $k < 22} {
        set n [expr {[lindex $units4 [expr {$k/2 - 1}]] eq "A" ? "OUTP" : "OUTN"}]
        via1 $xs $mtr($n)
    } else {
        via1 $xs $mtr(VDD)
    }
}
# gate straps at VG: odd fingers on top, even below
horizontal m1 [expr {[fx $mx0 $lm 1] - 0.145}] [expr {$T(vg) + 0.16}] [expr {$myc + 2.275}] 0.23
horizontal m1 [expr {[fx $mx0 $lm 2] - 0.145}] [expr {[fx $mx0 $lm 20] + 0.145}] [expr {$myc - 2.275}] 0.23
tie [sx $mx0 $lm 0] [fx $mx0 $lm 0] $myc 4 $lm b
tie [sx $mx0 $lm 22] [fx $mx0 $lm 21] $myc 4 $lm t
horizontal m2 [sx $mx0 $lm 2] 110.19 $mtr(OUTP) 0.4
horizontal m2 [sx $mx0 $lm 4] [sx $mx0 $lm 20] $mtr(OUTN) 0.4
horizontal m2 [expr {$mx0 - 0.5}] [expr {$mx0 + [diffw $lm 22] + 0.5}] $mtr(VDD) 0.3
via1 [expr {$mx0 - 0.5}] $mtr(VDD)
via1 [expr {$mx0 + [diffw $lm 22] + 0.5}] $mtr(VDD)
stack12 $T(vg) [expr {$myc + 2.275}]
stack12 [fx $mx0 $lm 20] [expr {$myc - 2.275}]
# second load half (XML1_1) up to the OUTP track
vertical m3 110.0 $lsrc $mtr(OUTP) 0.4
via2 110.0 $lsrc
via2 110.0 $mtr(OUTP)

# XMC1-XMC4, CMFB SENSE
# common centroid C3 C1 C2 C4 on one 2/2 diffusion (C1, C2 share CX; C3, C4 sit at
# the Y ends), a 2/1 dummy on its own diffusion either side; gates on top, drains down to
# m2 tracks
set l4 2.0
set ld 1.0
set gxc 82.5
set gyc 22.75
set g0 [expr {$gxc - [diffw $l4 4]/2.0}]
place_device XM_CS sky130_fd_pr__nfet_01v8_lvt 2 $l4 4 $gxc $gyc 1 0
set gdl [expr {$g0 - 0.5 - [diffw $ld 1]/2.0}]
set gdr [expr {$g0 + [diffw $l4 4] + 0.5 + [diffw $ld 1]/2.0}]
place_device XM_CSDL sky130_fd_pr__nfet_01v8_lvt 2 $ld 1 $gdl $gyc 1 0
place_device XM_CSDR sky130_fd_pr__nfet_01v8_lvt 2 $ld 1 $gdr $gyc 1 0
ring p [expr {$gdl - [diffw $ld 1]/2.0 - 0.5}] 19.35 [expr {$gdr + [diffw $ld 1]/2.0 + 0.5}] [expr {$gyc + 2.6}]
foreach xd [list $gdl $gdr] {
    set d0 [expr {$xd - [diffw $ld 1]/2.0}]
    stretch [sx $d0 $ld 0] $gyc 2 19.35
    stretch [sx $d0 $ld 1] $gyc 2 19.35
    tie [sx $d0 $ld 0] [fx $d0 $ld 0] $gyc 2 $ld t
}
set gtr(CT) [expr {$gyc - 1.6}]
set gtr(Y)  [expr {$gyc - 2.2}]
set gtr(CX) [expr {$gyc - 2.8}]
foreach k {0 1 2 3 4} n {Y CT CX CT Y} {
    stretch [sx $g0 $l4 $k] $gyc 2 [expr {$gtr($n) - 0.16}]
    via1 [sx $g0 $l4 $k] $gtr($n)
}
horizontal m2 [sx $g0 $l4 1] [expr {$T(ct) + 0.19}] $gtr(CT) 0.3
horizontal m2 74.31 90.69 $gtr(Y) 0.3
horizontal m2 75.21 [sx $g0 $l4 2] $gtr(CX) 0.3
# gates: C1 OUTP, C2 OUTN from below on m3; C3, C4 REP on an m2 strap above
set gp [expr {$gyc + 1.275}]
stack12 [fx $g0 $l4 1] $gp
stack12 [fx $g0 $l4 2] $gp
set grep [expr {$gyc + 2.0}]
foreach j {0 3} {
    via1 [fx $g0 $l4 $j] $gp h
    vertical m2 [fx $g0 $l4 $j] $gp $grep 0.32
}
horizontal m2 [expr {$T(rep1) - 0.19}] [expr {[fx $g0 $l4 3] + 0.16}] $grep 0.3
# Y on to the follower's gate
via2 90.5 $gtr(Y)
vertical m3 90.5 $gtr(Y) $yline 0.4
via2 90.5 $yline
horizontal m2 90.31 [expr {[fx $fx0 $lf 0] + 0.16}] $yline 0.3

# XMCP1/XMCP2, CMFB MIRROR
# lvt 8/4 fingers P2 P1 P1 P2 (P1 the diode at CX), Y at both ends; no dummies
set pxc2 64.225
set pyc2 24.6
set l5 4.0
set p0 [expr {$pxc2 - [diffw $l5 4]/2.0}]
paint_box nwell 54.6 19.6 73.85 29.95
ring n 55.0 20.0 73.45 29.6
place_device XMCP sky130_fd_pr__pfet_01v8_lvt 8 $l5 4 $pxc2 $pyc2 1 0
foreach k {1 3} { stretch [sx $p0 $l5 $k] $pyc2 8 20.0 }
foreach k {0 4} { via1 [sx $p0 $l5 $k] $pyc2 }
horizontal m2 [sx $p0 $l5 0] 74.69 $pyc2 0.3
stretch [sx $p0 $l5 2] $pyc2 8 [expr {$pyc2 + 4.39}]
set pys [expr {$pyc2 + 4.275}]
horizontal m1 [expr {[fx $p0 $l5 0] - 1.98}] [expr {[fx $p0 $l5 3] + 1.98}] $pys 0.23
# CX down to the sense pair, Y down to it and up to XMCC
via1 72.3 $pys h
horizontal m2 72.14 75.59 $pys 0.38
via2 75.4 $pys
vertical m3 75.4 $gtr(CX) $pys 0.4
via2 75.4 $gtr(CX)
via2 74.5 $gtr(Y)
via2 74.5 $pyc2
vertical m3 74.5 $gtr(Y) 27.0 0.4
via3 74.5 27.0
# VDD across to the PMOS sources
horizontal m2 72.5 [expr {$mx0 - 0.5}] 29.6 0.3
via1 73.0 29.6 h
via1 [expr {$mx0 - 0.5}] 29.6

# XMCC, CMFB COMPENSATION
# 12 x 12 um MIM over the CMFB mirror, mirrored: bottom-plate strip (VDD) on the left
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XMCC {*}[dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 12 l 12}]
set def [instance list celldef XMCC]
select cell XMCC
delete
getcell $def child 0 0 parent 64.2um 26.0um
identify XMCC
sideways
select clear
stack12 57.9 29.6 h
stack12 57.9 20.0 h
paint_box m4 70.3 26.75 74.75 27.25

# TRUNKS
vertical m3 $T(rep1) $trk1(REP) $grep 0.4
vertical m3 $T(op1) $trk1(OUTP) $gp 0.4
vertical m3 $T(on1) $trk1(OUTN) $gp 0.4
vertical m3 $T(ct) $trk3(CT) $gtr(CT) 0.4
vertical m3 $T(tail) $trk3(TAIL) $y2 0.4
vertical m3 $T(outp) $trk1(OUTP) $mtr(OUTP) 0.4
vertical m3 $T(outn) $trk1(OUTN) $mtr(OUTN) 0.4
vertical m3 $T(vg) $trk3(VG) [expr {$myc + 2.275}] 0.4
vertical m3 $T(rx) $trk3(RX) $crx 0.4
vertical m3 $T(rep2) $trk1(REP) $lsrc 0.4
foreach {t y} [list rep1 $trk1(REP) op1 $trk1(OUTP) on1 $trk1(OUTN) rep1 $grep \
        ct $trk3(CT) ct $gtr(CT) tail $trk3(TAIL) tail $y2 \
        outp $trk1(OUTP) outp $ptr(OUTP) outp $lsrc outp $mtr(OUTP) \
        outn $trk1(OUTN) outn $ptr(OUTN) outn $lsrc outn $mtr(OUTN) \
        vg $trk3(VG) rx $trk3(RX) rx $crx rep2 $trk1(REP) rep2 $crep rep2 $lsrc] {
    via2 $T($t) $y
}
stack12 $T(vg) [expr {$gy + 1.28}]
# tail: the IC2 mirror's track, jogged up into the pair
vertical m2 $T(tail) $y2 $ptr(TAIL) 1.0
horizontal m2 $T(tail) $pl $ptr(TAIL) 0.6

# PORTS
port_label VDD m1 [expr {$gx + 0.3}] [expr {$gy + 8.0}] 1
port_label VSS m1 70.0 0.6 2
port_label INP m3 $xinp $pyc 3
port_label INN m3 $xinn $pyc 4
port_label OUTP m3 $T(outp) 23.0 5
port_label OUTN m3 $T(outn) 23.0 6
port_label IC1 m3 $T(ic1) 5.475 7
port_label IC2 m4 37.0 $ys2 8
port_label IB m2 138.0 $trk3(IB) 9
net_label TAIL m2 $pxc $ptr(TAIL)
net_label VG m3 $T(vg) 25.0
net_label REP m3 $T(rep2) 22.0

select top cell
puts "vga_stage bbox [box values]"
gds write vga_stage.gds
quit -noprompt
