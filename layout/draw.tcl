# drawing helpers shared by the core's Magic scripts; lengths in um, y up

# 5 nm grid
proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc paint_box {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set swap $x1; set x1 $x2; set x2 $swap }
    if {$y1 > $y2} { set swap $y1; set y1 $y2; set y2 $swap }
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}
proc erase_box {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    erase $layer
}
proc horizontal {layer x1 x2 y width} {
    paint_box $layer $x1 [expr {$y - $width/2.0}] $x2 [expr {$y + $width/2.0}]
}
proc vertical {layer x y1 y2 width} {
    paint_box $layer [expr {$x - $width/2.0}] $y1 [expr {$x + $width/2.0}] $y2
}

# kit generator device, guard 0, diffusion centred at x y
proc place_device {name generator width length fingers x y {top 1} {bottom 1}} {
    # generator centres its bounding box, poly heads included, on 5 nm
    set offset [expr {[string match *pfet* $generator] ? 0.18 : 0.155}]
    set parameters [dict merge [sky130::${generator}_defaults] \
        [list w $width l $length nf $fingers guard 0 topc $top botc $bottom]]
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$parameters
    set cell [instance list celldef $name]
    select cell $name
    delete
    set origin [expr {$y + ($top - $bottom) * $offset}]
    getcell $cell child 0 0 parent [on_grid $x]um [on_grid $origin]um
    identify $name
    select clear
}

# tap ring on centre lines: diffusion, contacts, li, m1
proc ring {type x1 y1 x2 y2} {
    if {$type eq "p"} { set tap psd; set contact psc } else { set tap nsd; set contact nsc }
    foreach layer [list $tap li] {
        horizontal $layer [expr {$x1-0.085}] [expr {$x2+0.085}] $y1 0.17
        horizontal $layer [expr {$x1-0.085}] [expr {$x2+0.085}] $y2 0.17
        vertical $layer $x1 [expr {$y1-0.085}] [expr {$y2+0.085}] 0.17
        vertical $layer $x2 [expr {$y1-0.085}] [expr {$y2+0.085}] 0.17
    }
    foreach layer [list $contact mcon] inset {0.3 0.4} {
        horizontal $layer [expr {$x1+$inset}] [expr {$x2-$inset}] $y1 0.17
        horizontal $layer [expr {$x1+$inset}] [expr {$x2-$inset}] $y2 0.17
        vertical $layer $x1 [expr {$y1+$inset}] [expr {$y2-$inset}] 0.17
        vertical $layer $x2 [expr {$y1+$inset}] [expr {$y2-$inset}] 0.17
    }
    horizontal m1 [expr {$x1-0.115}] [expr {$x2+0.115}] $y1 0.23
    horizontal m1 [expr {$x1-0.115}] [expr {$x2+0.115}] $y2 0.23
    vertical m1 $x1 [expr {$y1-0.115}] [expr {$y2+0.115}] 0.23
    vertical m1 $x2 [expr {$y1-0.115}] [expr {$y2+0.115}] 0.23
}

proc net_label {name layer x y} {
    box values [on_grid [expr {$x-0.05}]]um [on_grid [expr {$y-0.05}]]um \
        [on_grid [expr {$x+0.05}]]um [on_grid [expr {$y+0.05}]]um
    label $name c $layer
}
proc port_label {name layer x y index} {
    net_label $name $layer $x $y
    port make $index
}
