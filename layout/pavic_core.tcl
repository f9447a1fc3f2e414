# PAVIC core layout

# Capacitor array

# Paint one rectangle, corners in um
proc paint_rect {layer x1 y1 x2 y2} {
    set corners {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend corners [format %.3fum $value]
    }
    box values {*}$corners
    paint $layer
}

# Paint a rectangle given by its centre and size
proc capdac_centred {layer x y width height} {
    paint_rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Paint a via with its landing metal, or an li contact
proc capdac_via {type x y} {
    switch $type {
        via1 {
            capdac_centred metal1 $x $y 0.32 0.26
            capdac_centred metal2 $x $y 0.26 0.32
            capdac_centred via1 $x $y 0.26 0.26
        }
        via2 {
            capdac_centred metal2 $x $y 0.28 0.37
            capdac_centred metal3 $x $y 0.34 0.34
            capdac_centred via2 $x $y 0.28 0.28
        }
        via3 {
            capdac_centred metal3 $x $y 0.38 0.38
            capdac_centred metal4 $x $y 0.44 0.44
            capdac_centred via3 $x $y 0.32 0.32
        }
        mcon {
            capdac_centred metal1 $x $y 0.23 0.23
            capdac_centred mcon $x $y 0.17 0.17
        }
    }
}

# One MIM unit: 1.5 um square, top plate contact at (x + contact, y)
proc capdac_unit {x y contact} {
    paint_rect metal3 [expr {$x - 1.0}] [expr {$y - 1.2}] [expr {$x + 1.0}] [expr {$y + 1.2}]
    capdac_centred mimcap $x $y 1.5 1.5
    capdac_centred mimcapcontact [expr {$x + $contact}] $y 0.4 0.4
    capdac_centred metal4 [expr {$x + $contact}] $y 0.5 0.5
}

# Record one pin shape, rounded to the 5 nm grid
proc capdac_pin {net layer x1 y1 x2 y2} {
    global capdac_pins
    set shape [list $layer]
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend shape [expr {round($value * 200.0) / 200.0}]
    }
    dict set capdac_pins $net $shape
}

proc draw_capdac {x0 y0} {
    global capdac_pins
    set capdac_pins [dict create]

    # Unit map, top row first. ofs1 is Cofs1 (fg over mid), ofs2 is Cofs2 (mid over ob).
    set map {
        {cb4 bp10 bp11 cb4  bp12 bp13 cb4}
        {bp8 cb3  cb4  cb3  cb4  cb3  bp14}
        {bp9 cb4  cb2  ofs2 cb2  cb4  bp15}
        {cb4 cb3  cb1  cb0  cb1  cb3  cb4}
        {bp1 cb4  cb2  ofs1 cb2  cb4  bp7}
        {bp0 cb3  cb4  cb3  cb4  cb3  bp6}
        {cb4 bp2  bp3  cb4  bp4  bp5  cb4}
    }
    # Unrelated met3 must stay 1.34 um from any MIM (capm.11), so plate wires run on met2
    # under the plates, and the 4 um pitch leaves room for the via2 tabs
    set pitch 4.0
    set slots {-0.75 -0.25 0.25 0.75}
    set bottom_buses {cb2 cb3 cb4}
    set top_buses {cb1 cb2 cb3 cb4}
    set joins {cb4 cb3 cb2}

    # Set out 9 x 9 sites, dummies on the outer ring
    set xs {}
    set ys {}
    for {set i 0} {$i < 9} {incr i} {
        lappend xs [expr {$x0 + 4.9 + $i * $pitch}]
        lappend ys [expr {$y0 + 4.7 + $i * $pitch}]
    }
    set x_right [expr {[lindex $xs 8] + 1.4}]
    set band_bottom [expr {[lindex $ys 0] - 1.2}]
    set band_top [expr {[lindex $ys 8] + 1.2}]
    set y_top [expr {$band_top + 4.3}]

    # Draw the dummy ring as one met3 band holding every dummy bottom plate
    set xl [lindex $xs 0]
    set xr [lindex $xs 8]
    set yb [lindex $ys 0]
    set yt [lindex $ys 8]
    paint_rect metal3 [expr {$xl - 1.4}] [expr {$yb - 1.2}] [expr {$xr + 1.4}] [expr {$yb + 1.75}]
    paint_rect metal3 [expr {$xl - 1.4}] [expr {$yt - 1.75}] [expr {$xr + 1.4}] [expr {$yt + 1.2}]
    paint_rect metal3 [expr {$xl - 1.4}] $yb [expr {$xl + 1.0}] $yt
    paint_rect metal3 [expr {$xr - 1.0}] $yb [expr {$xr + 1.4}] $yt

    # Tie each dummy top plate down to the band beside it
    for {set i 0} {$i < 9} {incr i} {
        for {set j 0} {$j < 9} {incr j} {
            if {$i > 0 && $i < 8 && $j > 0 && $j < 8} continue
            set x [lindex $xs $i]
            set y [lindex $ys $j]
            set side [expr {($i == 0 && $j > 0 && $j < 8) ? -1 : 1}]
            capdac_centred mimcap $x $y 1.5 1.5
            capdac_centred mimcapcontact [expr {$x + $side * 0.35}] $y 0.4 0.4
            paint_rect metal4 [expr {$x + $side * 0.1}] [expr {$y - 0.25}] \
                [expr {$x + $side * 1.23}] [expr {$y + 0.25}]
            capdac_via via3 [expr {$x + $side * 1.01}] $y
        }
    }

    # Draw the active units
    set tracks {}
    for {set row 0} {$row < 7} {incr row} {
        set tokens [lindex $map [expr {6 - $row}]]
        for {set column 0} {$column < 7} {incr column} {
            set name [lindex $tokens $column]
            set x [lindex $xs [expr {$column + 1}]]
            set y [lindex $ys [expr {$row + 1}]]
            set contact [expr {$name eq "ofs2" ? -0.45 : 0.0}]
            capdac_unit $x $y $contact

            # Drop the bottom plate to met2, lower half downwards
            if {$row <= 2} {
                set dx [lindex $slots $row]
                set via_y [expr {$y - 0.99}]
                set direction down
            } else {
                set dx [lindex $slots [expr {6 - $row}]]
                set via_y [expr {$y + 0.99}]
                set direction up
            }
            capdac_via via2 [expr {$x + $dx}] $via_y
            if {$name eq "ofs1"} continue
            set net [expr {$name eq "ofs2" ? "ob" : $name}]
            lappend tracks [list $net [expr {$x + $dx}] $via_y $direction]
        }
    }

    # Run fg along each row, split where the mid wire crosses
    set xc [lindex $xs 4]
    set spine_left [expr {$xl + 0.25}]
    set spine_right [expr {$xr - 0.25}]
    for {set j 1} {$j < 8} {incr j} {
        set y [lindex $ys $j]
        set y1 [expr {$y - 0.15}]
        set y2 [expr {$y + 0.15}]
        if {$j == 4} {
            paint_rect metal4 $spine_left $y1 [expr {$xc - 2.45}] $y2
            paint_rect metal4 [expr {$xc - 1.55}] $y1 $spine_right $y2
        } elseif {$j == 5} {
            paint_rect metal4 $spine_left $y1 [expr {$xc - 2.45}] $y2
            paint_rect metal4 [expr {$xc + 2.45}] $y1 $spine_right $y2
        } else {
            paint_rect metal4 $spine_left $y1 $spine_right $y2
        }
    }

    # Join the rows over the side dummies, away from every bottom plate
    set spine_bottom [expr {[lindex $ys 1] - 0.25}]
    set spine_top [expr {[lindex $ys 7] + 0.25}]
    paint_rect metal4 $spine_left $spine_bottom [expr {$xl + 0.75}] $spine_top
    paint_rect metal4 [expr {$xr - 0.75}] $spine_bottom $spine_right $spine_top

    # Bring fg out at the right edge, between two dummies
    set y_exit [expr {[lindex $ys 4] + $pitch / 2.0}]
    paint_rect metal4 [expr {$xr - 0.75}] [expr {$y_exit - 0.25}] $x_right [expr {$y_exit + 0.25}]
    capdac_pin fg metal4 [expr {$x_right - 0.5}] [expr {$y_exit - 0.25}] \
        $x_right [expr {$y_exit + 0.25}]

    # Take mid from the Cofs2 top plate down the channel beside cb0 to the Cofs1 bottom plate
    set y_ofs1 [lindex $ys 3]
    set y_ofs2 [lindex $ys 5]
    paint_rect metal4 [expr {$xc - 2.15}] [expr {$y_ofs2 - 0.15}] [expr {$xc - 0.2}] [expr {$y_ofs2 + 0.15}]
    paint_rect metal4 [expr {$xc - 2.15}] [expr {$y_ofs1 + 0.84}] [expr {$xc - 1.85}] [expr {$y_ofs2 + 0.15}]
    paint_rect metal4 [expr {$xc - 2.15}] [expr {$y_ofs1 + 0.84}] [expr {$xc - 0.53}] [expr {$y_ofs1 + 1.14}]
    capdac_via via3 [expr {$xc - 0.75}] [expr {$y_ofs1 + 0.99}]

    # Place Mmid under Cofs1, with its guard ring as the substrate tap.
    # The generator puts the cell's bounding box corner at the box, 0.79 um and 0.84 um
    # from the device origin, so the origin lands on the Cofs1 centre.
    box values [format %.3fum [expr {$xc - 0.79}]] [format %.3fum [expr {$y_ofs1 - 0.84}]] \
        [format %.3fum [expr {$xc - 0.79}]] [format %.3fum [expr {$y_ofs1 - 0.84}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 capdac_mmid w 0.42 l 0.15 nf 1 \
        guard 1 topc 1 botc 0 full_metal 1

    # Connect the drain to the Cofs1 bottom plate
    paint_rect metal1 [expr {$xc + 0.105}] [expr {$y_ofs1 - 0.365}] [expr {$xc + 0.62}] [expr {$y_ofs1 - 0.045}]
    capdac_via via1 [expr {$xc + 0.46}] [expr {$y_ofs1 - 0.205}]
    paint_rect metal2 [expr {$xc + 0.11}] [expr {$y_ofs1 - 1.175}] [expr {$xc + 0.59}] [expr {$y_ofs1 - 0.045}]

    # Run rst from the gate down on met1 under the column
    set y_rst_via [expr {$band_bottom - 0.5}]
    paint_rect metal1 [expr {$xc - 0.145}] [expr {$y_ofs1 + 0.215}] [expr {$xc + 0.145}] [expr {$y_ofs1 + 0.75}]
    paint_rect metal1 [expr {$xc - 0.145}] [expr {$y_ofs1 + 0.55}] [expr {$xc + 1.0}] [expr {$y_ofs1 + 0.75}]
    paint_rect metal1 [expr {$xc + 0.8}] $y_rst_via [expr {$xc + 1.0}] [expr {$y_ofs1 + 0.75}]
    capdac_via via1 [expr {$xc + 0.9}] $y_rst_via
    paint_rect metal2 [expr {$xc + 0.8}] $y0 [expr {$xc + 1.0}] $y_rst_via
    capdac_pin rst metal2 [expr {$xc + 0.8}] $y0 [expr {$xc + 1.0}] [expr {$y0 + 0.5}]

    # Tie source and guard ring to vss and to the dummy band
    paint_rect metal1 [expr {$xc - 1.0}] [expr {$y_ofs1 - 0.365}] [expr {$xc - 0.105}] [expr {$y_ofs1 + 0.055}]
    paint_rect locali [expr {$xc - 0.875}] [expr {$y_ofs1 - 0.4}] [expr {$xc - 0.705}] [expr {$y_ofs1 + 0.1}]
    capdac_via mcon [expr {$xc - 0.79}] [expr {$y_ofs1 - 0.16}]
    paint_rect metal1 [expr {$xc - 1.0}] $yb [expr {$xc - 0.8}] [expr {$y_ofs1 + 0.055}]
    paint_rect metal1 [expr {$xc - 1.5}] [expr {$yb - 0.43}] [expr {$xc - 0.8}] $yb
    capdac_via via1 [expr {$xc - 1.35}] [expr {$yb - 0.3}]
    capdac_via via2 [expr {$xc - 1.35}] [expr {$yb + 0.3}]
    paint_rect metal2 [expr {$xc - 1.45}] $y0 [expr {$xc - 1.25}] [expr {$yb + 0.3}]
    capdac_pin vss metal2 [expr {$xc - 1.45}] $y0 [expr {$xc - 1.25}] [expr {$y0 + 0.5}]

    # Lay out the met1 buses above and below the array
    set bus_y [dict create]
    set index 0
    foreach net $bottom_buses {
        set y1 [expr {$band_bottom - 1.3 - $index * 0.8}]
        dict set bus_y bottom $net [list $y1 [expr {$y1 + 0.3}]]
        incr index
    }
    set index 0
    foreach net $top_buses {
        set y1 [expr {$band_top + 1.0 + $index * 0.8}]
        dict set bus_y top $net [list $y1 [expr {$y1 + 0.3}]]
        incr index
    }

    # Run each met2 track to its bus or straight to its pin
    set bus_end [dict create]
    foreach track $tracks {
        lassign $track net x y direction
        set side [expr {$direction eq "down" ? "bottom" : "top"}]
        if {[dict exists $bus_y $side $net]} {
            lassign [dict get $bus_y $side $net] b1 b2
            set end [expr {($b1 + $b2) / 2.0}]
            capdac_via via1 $x $end
            set reach [expr {$x + 0.2}]
            if {![dict exists $bus_end $side $net] || [dict get $bus_end $side $net] < $reach} {
                dict set bus_end $side $net $reach
            }
        } else {
            set end [expr {$side eq "bottom" ? $y0 : $y_top}]
            set pin_y [expr {$side eq "bottom" ? $y0 + 0.5 : $y_top - 0.5}]
            capdac_pin $net metal2 [expr {$x - 0.1}] [expr {min($end, $pin_y)}] \
                [expr {$x + 0.1}] [expr {max($end, $pin_y)}]
        }
        paint_rect metal2 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
    }
    dict for {side buses} $bus_y {
        dict for {net span} $buses {
            lassign $span b1 b2
            paint_rect metal1 $x0 $b1 [dict get $bus_end $side $net] $b2
        }
    }

    # Join the bottom and top buses of each split net at the left edge
    set index 0
    foreach net $joins {
        set x [expr {$x0 + 0.75 + $index * 0.8}]
        lassign [dict get $bus_y bottom $net] b1 b2
        lassign [dict get $bus_y top $net] t1 t2
        set b [expr {($b1 + $b2) / 2.0}]
        set t [expr {($t1 + $t2) / 2.0}]
        capdac_via via1 $x $b
        capdac_via via1 $x $t
        paint_rect metal2 [expr {$x - 0.15}] $b [expr {$x + 0.15}] $t
        incr index
    }
    foreach net {cb1 cb2 cb3 cb4} {
        set side [expr {$net eq "cb1" ? "top" : "bottom"}]
        lassign [dict get $bus_y $side $net] b1 b2
        capdac_pin $net metal1 $x0 $b1 [expr {$x0 + 0.5}] $b2
    }
}

# Comparator and reset switch

# Paint one rectangle, in um from the cell origin
proc cmp_box {layer x1 y1 x2 y2} {
    global cmp_origin
    lassign $cmp_origin ox oy
    set corners {}
    foreach v [list [expr {min($x1, $x2) + $ox}] [expr {min($y1, $y2) + $oy}] \
                   [expr {max($x1, $x2) + $ox}] [expr {max($y1, $y2) + $oy}]] {
        lappend corners [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box values {*}$corners
    paint $layer
}

# Paint vias with their landings, the longer side along dir (v or h)
proc cmp_via1 {x y {dir v}} {
    if {$dir eq "v"} {set dx 0.13; set dy 0.16} else {set dx 0.16; set dy 0.13}
    cmp_box metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    cmp_box metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    cmp_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cmp_via2 {x y} {
    cmp_box metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    cmp_box metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    cmp_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc cmp_via3 {x y} {
    cmp_box metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    cmp_box metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    cmp_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Stack via1 and via2 from a gate bar up to a track
proc cmp_stack {x y} {
    cmp_via1 $x $y
    cmp_via2 $x $y
}

proc cmp_lane {x y1 y2} {
    cmp_box metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc cmp_track {y x1 x2} {
    cmp_box metal3 [expr {$x1 - 0.2}] [expr {$y - 0.17}] [expr {$x2 + 0.2}] [expr {$y + 0.17}]
}

# Measure the diffusion and metal1 extents of a generated device
proc cmp_measure {cell} {
    global cmp_extent
    if {[info exists cmp_extent($cell)]} {return $cmp_extent($cell)}
    set saved [units]
    units microns
    pushstack $cell
    box values -50um -50um 50um 50um
    select area ndiff,pdiff
    set diff [select bbox]
    select clear
    box values -50um -50um 50um 50um
    select area metal1
    set metal [select bbox]
    select clear
    popstack
    units {*}$saved
    set cmp_extent($cell) [list $diff $metal]
    return $cmp_extent($cell)
}

# Place one generated MOSFET (nf = 1) with its gate centred at cx.
# The generator centres its poly rather than its diffusion, so the device is
# measured and then shifted: a pfet stands on its row with the diffusion
# bottom at edge, an nfet hangs from its row with the diffusion top at edge.
# The gate contact faces the routing channel (gap) or the rail (out).
proc cmp_fet {name model width length cx edge pads {options {}}} {
    global cmp_origin cmp_geo
    set pfet [string match *pfet* $model]
    set top [expr {$pfet ? $pads eq "out" : $pads eq "gap"}]
    set cell [magic::gencell_makecell sky130::$model w $width l $length nf 1 guard 0 \
                  topc $top botc [expr {!$top}] {*}$options]
    lassign [cmp_measure $cell] diff metal
    lassign $diff dx1 dy1 dx2 dy2
    lassign $metal mx1 my1 mx2 my2
    set ox [expr {$cx - ($dx1 + $dx2) / 2.0}]
    set oy [expr {$pfet ? $edge - $dy1 : $edge - $dy2}]
    lassign $cmp_origin x0 y0
    set corner [list [format %.3fum [expr {$ox + $x0}]] [format %.3fum [expr {$oy + $y0}]]]
    box values {*}$corner {*}$corner
    getcell $cell child 0 0
    identify cmp_$name
    set cmp_geo($name,cx) $cx
    set cmp_geo($name,stripe) [expr {$length / 2.0 + 0.145}]
    set cmp_geo($name,bottom) [expr {$oy + $dy1}]
    set cmp_geo($name,top) [expr {$oy + $dy2}]
    if {$top} {
        set cmp_geo($name,pad) [expr {$oy + $my2 - 0.115}]
    } else {
        set cmp_geo($name,pad) [expr {$oy + $my1 + 0.115}]
    }
    set cmp_geo($name,pfet) $pfet
}

# Return the centre of the left (l) or right (r) source/drain stripe
proc cmp_x {name side} {
    global cmp_geo
    if {$side eq "l"} {
        return [expr {$cmp_geo($name,cx) - $cmp_geo($name,stripe)}]
    }
    return [expr {$cmp_geo($name,cx) + $cmp_geo($name,stripe)}]
}

# Drop a via1 on the channel end (gap) or the rail end (out) of a stripe
proc cmp_tap {name side {end gap}} {
    global cmp_geo
    if {$cmp_geo($name,pfet) == ($end eq "gap")} {
        set y [expr {$cmp_geo($name,bottom) + 0.16}]
    } else {
        set y [expr {$cmp_geo($name,top) - 0.16}]
    }
    cmp_via1 [cmp_x $name $side] $y
    return $y
}

# Tap a stripe that the generator left without metal1, through one mcon
proc cmp_tap_li {name side {end gap}} {
    set y [cmp_tap $name $side $end]
    set x [cmp_x $name $side]
    cmp_box mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    return $y
}

# Extend a stripe on metal1 to its rail
proc cmp_rail {name side} {
    global cmp_geo cmp_rails
    set x [cmp_x $name $side]
    if {$cmp_geo($name,pfet)} {
        cmp_box metal1 [expr {$x - 0.115}] $cmp_geo($name,top) [expr {$x + 0.115}] [dict get $cmp_rails vddg]
    } else {
        cmp_box metal1 [expr {$x - 0.115}] [dict get $cmp_rails vss] [expr {$x + 0.115}] $cmp_geo($name,bottom)
    }
}

# Run a stripe on metal2 to a height, usually a track
proc cmp_drop {name side y {end gap} {tap cmp_tap}} {
    set y0 [$tap $name $side $end]
    cmp_lane [cmp_x $name $side] $y0 $y
}

# Join the facing stripes of a column's pfet and nfet across the channel
proc cmp_join {pfet nfet side {tap cmp_tap}} {
    set y1 [$tap $pfet $side]
    set y2 [$tap $nfet $side]
    cmp_lane [cmp_x $pfet $side] [expr {$y1 + 0.16}] [expr {$y2 - 0.16}]
}

# Draw a gate bar from one pad, or between both pads of a column, widened
# towards side so that a via stack can land over that stripe's column
proc cmp_bar {side pfet nfet {y ""}} {
    global cmp_geo
    set name [expr {$pfet ne "" ? $pfet : $nfet}]
    set cx $cmp_geo($name,cx)
    set reach [expr {$cmp_geo($name,stripe) + 0.13}]
    if {$side eq "r"} {
        set x1 $cx; set x2 [expr {$cx + $reach}]
    } else {
        set x1 [expr {$cx - $reach}]; set x2 $cx
    }
    if {$pfet ne ""} {
        set y2 [expr {$cmp_geo($pfet,pad) + 0.115}]
    } else {
        set y2 [expr {$y + 0.16}]
    }
    if {$nfet ne ""} {
        set y1 [expr {$cmp_geo($nfet,pad) - 0.115}]
    } else {
        set y1 [expr {$y - 0.16}]
    }
    cmp_box metal1 $x1 $y1 $x2 $y2
}

# Bridge the facing stripes of two neighbouring nfets, return a via spot
proc cmp_bridge {west east} {
    global cmp_geo
    set x1 [expr {[cmp_x $west r] - 0.115}]
    set x2 [expr {[cmp_x $east l] + 0.115}]
    set y1 [expr {max($cmp_geo($west,bottom), $cmp_geo($east,bottom))}]
    set y2 [expr {min($cmp_geo($west,top), $cmp_geo($east,top))}]
    cmp_box metal1 $x1 $y1 $x2 $y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.16}]]
}

# Draw a tap ring on centre lines, contacted down every side, with an mcon
# strip under the rail; an ntap ring also gets its n-well
proc cmp_ring {kind x1 y1 x2 y2 rail} {
    if {$kind eq "ptap"} {set diff psd; set contact psc} else {set diff nsd; set contact nsc}
    foreach layer [list $diff locali] {
        cmp_box $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        cmp_box $layer [expr {$x1 - 0.085}] [expr {$y2 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        cmp_box $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        cmp_box $layer [expr {$x2 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
    cmp_box $contact [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
    cmp_box $contact [expr {$x1 + 0.4}] [expr {$y2 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]
    cmp_box $contact [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
    cmp_box $contact [expr {$x2 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
    set y [expr {$rail eq "top" ? $y2 : $y1}]
    cmp_box mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    if {$kind eq "ntap"} {
        cmp_box nwell [expr {$x1 - 0.285}] [expr {$y1 - 0.285}] [expr {$x2 + 0.285}] [expr {$y2 + 0.285}]
    }
}

proc draw_cmp {x0 y0} {
    global cmp_origin cmp_rails cmp_pins cmp_geo
    set cmp_origin [list $x0 $y0]

    # Set rails, rows and edges (um above the cell's lower edge)
    set vss 0.9
    set vddg 13.485
    set cmp_rails [dict create vss $vss vddg $vddg]
    set nrow 4.0
    set ptap_top 4.685
    set prow 11.0
    set prow_front 7.6
    set x1_lower 2.65
    set x1_upper 10.75
    set top_edge 14.3
    set right_edge 40.4

    # Set channel tracks, top down; blocks side by side reuse a height.
    # ck runs between la and lb so that both see the same coupling to it.
    set la 10.6; set ck 9.9; set lb 9.2; set pb 8.5; set pa 7.8; set tail 7.1
    set shield 6.4; set x2 5.75; set x1 4.7; set ck_low 5.0
    set fg $tail
    set cmp $la; set clk $lb; set rst $pb; set q $pb; set qb $pa
    set jog $shield

    # Set column centres
    set tg 2.65
    set front {4.35 5.65 6.95 8.25 9.55}
    set quad {11.35 12.65 13.95 15.25}
    set latch {17.05 18.35 19.65 20.95}
    set sr {22.75 24.05 25.35 26.65 27.95 29.25}
    set delay {30.55 31.85 33.25 34.85 36.45}
    set reset {37.85 39.15}

    # Draw tap rings, wells and rails
    cmp_ring ntap 1.3 [expr {$prow_front - 0.785}] 10.45 $vddg top
    cmp_ring ntap 10.45 [expr {$prow - 0.785}] 19.25 $vddg top
    cmp_ring ntap 21.85 [expr {$prow - 0.785}] 40.05 $vddg top
    cmp_ring ptap 1.3 $vss 10.45 $ptap_top bottom
    cmp_ring ptap 10.45 $vss 16.15 $ptap_top bottom
    cmp_ring ptap 16.15 $vss 21.85 $ptap_top bottom
    cmp_ring ptap 21.85 $vss 40.05 $ptap_top bottom
    cmp_box metal1 1.0 [expr {$vddg - 0.3}] $right_edge [expr {$vddg + 0.3}]
    cmp_box metal1 1.0 [expr {$vss - 0.3}] $right_edge [expr {$vss + 0.3}]

    # Place the reset switch next to the fg landing, its stripes bare of metal1
    set bare {viadrn 0 viasrc 0}
    cmp_fet tgp sky130_fd_pr__pfet_01v8_lvt 1 1 $tg $prow_front out $bare
    cmp_fet tgn sky130_fd_pr__nfet_01v8_lvt 2 0.15 $tg $nrow out $bare
    foreach device {tgp tgn} {
        cmp_drop $device l $fg gap cmp_tap_li
        cmp_via2 [cmp_x $device l] $fg
        cmp_drop $device r $x1 gap cmp_tap_li
        cmp_via2 [cmp_x $device r] $x1
    }
    cmp_via1 $tg $cmp_geo(tgp,pad) h
    cmp_lane $tg $cmp_geo(tgp,pad) $top_edge
    cmp_via1 $tg $cmp_geo(tgn,pad) h
    cmp_lane $tg 0.0 $cmp_geo(tgn,pad)

    # Land fg on met4 at the left edge
    cmp_box metal4 0.0 [expr {$fg - 0.5}] 1.0 [expr {$fg + 0.5}]
    cmp_via3 0.5 $fg

    # Interleave the inv1 units with inv2 about the centre column. The output
    # stripes get no metal1 along their length (viadrn 0, the generator's
    # drain is the left stripe), because its fringe to the well was most of x1.
    foreach cx $front unit {inv1a inv1b inv2 inv1c inv1d} {
        cmp_fet p$unit sky130_fd_pr__pfet_01v8 3.3 0.15 $cx $prow_front gap {viadrn 0}
        cmp_fet n$unit sky130_fd_pr__nfet_01v8 1.1 0.15 $cx $nrow gap {viadrn 0}
        cmp_rail p$unit r
        cmp_rail n$unit r
        cmp_bar r p$unit n$unit
        if {$unit eq "inv2"} {
            cmp_join p$unit n$unit l cmp_tap_li
            cmp_stack [cmp_x p$unit r] $x1
            cmp_via2 [cmp_x p$unit l] $x2
        } else {
            cmp_stack [cmp_x p$unit r] $fg
            cmp_lane [cmp_x p$unit l] [cmp_tap_li p$unit l out] $x1_upper
            cmp_lane [cmp_x n$unit l] [cmp_tap_li n$unit l out] $x1_lower
        }
    }
    cmp_track $fg 0.5 [cmp_x pinv1d r]

    # The inv1 drains are collected above and below the rows, so that no x1
    # wire runs beside an fg gate bar in the channel (Miller capacitance).
    cmp_tap_li tgp r out
    cmp_lane [cmp_x tgp r] $cmp_geo(tgp,top) $x1_upper
    cmp_box metal2 [expr {[cmp_x tgp r] - 0.13}] [expr {$x1_upper - 0.13}] \
        [expr {[cmp_x pinv1d l] + 0.13}] [expr {$x1_upper + 0.13}]
    set x [cmp_x tgn r]
    cmp_via1 $x $x1_lower
    cmp_box mcon [expr {$x - 0.085}] [expr {$x1_lower - 0.085}] [expr {$x + 0.085}] [expr {$x1_lower + 0.085}]
    cmp_box metal2 [expr {[cmp_x tgn r] - 0.13}] [expr {$x1_lower - 0.13}] \
        [expr {[cmp_x ninv1d l] + 0.13}] [expr {$x1_lower + 0.13}]

    # Place the latch input pair A B B A in its own ring, under the precharge
    # devices. Mina and Minb are each drawn as two 1 um halves, which LVS
    # merges back into the schematic's 2 um devices. The lb precharge column
    # sits left of the la one, so that both tracks run beside ck for the same length.
    foreach cx $quad pre {prc prb pra prd} input {ina1 inb1 inb2 ina2} {
        cmp_fet $pre sky130_fd_pr__pfet_01v8 0.42 0.15 $cx $prow gap
        cmp_fet $input sky130_fd_pr__nfet_01v8_lvt 1 0.15 $cx $nrow gap
        cmp_rail $pre r
        cmp_bar r $pre "" $ck
        cmp_stack [cmp_x $pre r] $ck
    }
    foreach device {prc pra prb prd} net [list $pa $la $lb $pb] {
        cmp_drop $device l $net
        cmp_via2 [cmp_x $device l] $net
    }

    # Take pa out half a pitch beside each A device, as the bridges do for
    # pb and tail, so that both inputs see similar wiring beside their gates
    foreach input {ina1 ina2} side {l r} sign {-1 1} {
        set stripe [cmp_x $input $side]
        set lane [expr {$cmp_geo($input,cx) + $sign * 0.65}]
        set y [expr {$nrow - 0.16}]
        cmp_box metal1 [expr {$stripe - $sign * 0.115}] [expr {$nrow - 0.32}] $lane $nrow
        cmp_via1 $lane $y
        cmp_lane $lane $y $pa
        cmp_via2 $lane $pa
    }
    foreach input {ina1 inb1 inb2 ina2} side {r r l l} net [list $x2 $x1 $x1 $x2] {
        cmp_bar $side "" $input $net
        cmp_stack [cmp_x $input $side] $net
    }
    foreach {west east net} [list ina1 inb1 $tail inb1 inb2 $pb inb2 ina2 $tail] {
        lassign [cmp_bridge $west $east] x y
        cmp_via1 $x $y
        cmp_lane $x $y $net
        cmp_via2 $x $net
    }

    # Shield the input tracks from the latch tracks, tied to the tap ring
    set tie 16.4
    cmp_track $shield 1.5 $tie
    cmp_box mcon [expr {$tie - 0.085}] [expr {$ptap_top - 0.085}] [expr {$tie + 0.085}] [expr {$ptap_top + 0.085}]
    cmp_box metal1 [expr {$tie - 0.13}] [expr {$ptap_top - 0.145}] [expr {$tie + 0.13}] $shield
    cmp_stack $tie $shield

    # Draw the cross-coupled pairs and the tail, also split in two halves
    lassign $latch west east tail_west tail_east
    cmp_fet pla sky130_fd_pr__pfet_01v8 1 0.15 $west $prow gap
    cmp_fet nla sky130_fd_pr__nfet_01v8 1 0.15 $west $nrow gap
    cmp_fet plb sky130_fd_pr__pfet_01v8 1 0.15 $east $prow gap
    cmp_fet nlb sky130_fd_pr__nfet_01v8 1 0.15 $east $nrow gap
    cmp_fet taila sky130_fd_pr__nfet_01v8 2 0.15 $tail_west $nrow gap
    cmp_fet tailb sky130_fd_pr__nfet_01v8 2 0.15 $tail_east $nrow gap
    foreach {pfet nfet own gate source} [list pla nla $la $lb $pa plb nlb $lb $la $pb] {
        cmp_rail $pfet r
        cmp_join $pfet $nfet l
        cmp_via2 [cmp_x $pfet l] $own
        cmp_drop $nfet r $source
        cmp_via2 [cmp_x $nfet r] $source
        cmp_bar r $pfet $nfet
        cmp_stack [cmp_x $pfet r] $gate
    }
    cmp_rail taila l
    cmp_rail tailb r
    # Feed the tail from a low ck track; the tailb bar also carries ck up to
    # the precharge track, so that track stops at the tail
    cmp_bar r "" taila $ck_low
    cmp_stack [cmp_x taila r] $ck_low
    cmp_bar r "" tailb $ck
    cmp_stack [cmp_x tailb r] $ck
    cmp_stack [cmp_x tailb r] $ck_low
    lassign [cmp_bridge taila tailb] x y
    cmp_via1 $x $y
    cmp_lane $x $y $tail
    cmp_via2 $x $tail

    # Draw the SR latch of two NAND2, then the output and balancing inverters
    foreach cx $sr name {qa qb qba qbb out bal} width {0.84 0.84 0.84 0.84 1.68 1.68} {
        cmp_fet p$name sky130_fd_pr__pfet_01v8 $width 0.15 $cx $prow gap
        cmp_fet n$name sky130_fd_pr__nfet_01v8 0.84 0.15 $cx $nrow gap
    }
    foreach {first second own input_first input_second} [list qa qb $q $la $qb qba qbb $qb $lb $q] {
        cmp_rail p$first r
        cmp_join p$first n$first l
        cmp_via2 [cmp_x p$first l] $own
        cmp_bar r p$first n$first
        cmp_stack [cmp_x p$first r] $input_first
        cmp_bridge n$first n$second
        cmp_rail p$second l
        cmp_rail n$second r
        cmp_drop p$second r $own
        cmp_via2 [cmp_x p$second r] $own
        cmp_bar l p$second n$second
        cmp_stack [cmp_x p$second l] $input_second
    }
    foreach {name input} [list out $qb bal $q] {
        cmp_rail p$name r
        cmp_rail n$name r
        cmp_join p$name n$name l
        cmp_bar r p$name n$name
        cmp_stack [cmp_x p$name r] $input
    }
    cmp_via2 [cmp_x pout l] $cmp

    # Draw the strobe delay, clk entering at the right
    foreach cx $delay stage {dl5 dl4 dl3 dl2 dl1} pwidth {2 0.84 0.84 0.84 0.84} \
        nwidth {1 0.42 0.42 0.42 0.42} length {0.15 0.15 0.15 0.15 0.5} {
        cmp_fet p$stage sky130_fd_pr__pfet_01v8 $pwidth $length $cx $prow gap
        cmp_fet n$stage sky130_fd_pr__nfet_01v8 $nwidth $length $cx $nrow gap
        cmp_rail p$stage r
        cmp_rail n$stage r
        cmp_join p$stage n$stage l
        cmp_bar r p$stage n$stage
    }
    foreach {stage driver} {dl5 dl4 dl4 dl3 dl3 dl2 dl2 dl1} {
        set gate [cmp_x p$stage r]
        cmp_via1 $gate $jog h
        cmp_box metal2 $gate [expr {$jog - 0.13}] [cmp_x p$driver l] [expr {$jog + 0.13}]
    }
    cmp_via2 [cmp_x pdl5 l] $ck_low
    cmp_stack [cmp_x pdl1 r] $clk

    # Draw the reset phases far from fg. rstb and rsti reach the switch along
    # the top and bottom edges, outside the rails.
    foreach cx $reset stage {rst2 rst1} {
        cmp_fet p$stage sky130_fd_pr__pfet_01v8 0.84 0.15 $cx $prow gap
        cmp_fet n$stage sky130_fd_pr__nfet_01v8 0.42 0.15 $cx $nrow gap
        cmp_rail p$stage r
        cmp_rail n$stage r
        cmp_join p$stage n$stage l
        cmp_bar r p$stage n$stage
    }
    set gate [cmp_x prst2 r]
    cmp_via1 $gate $jog h
    cmp_box metal2 $gate [expr {$jog - 0.13}] [cmp_x prst1 l] [expr {$jog + 0.13}]
    cmp_stack [cmp_x prst1 r] $rst
    cmp_lane [cmp_x prst1 l] [expr {$prow + 0.3}] $top_edge
    cmp_lane [cmp_x prst2 l] 0.0 [expr {$nrow - 0.3}]
    cmp_box metal2 [expr {$tg - 0.13}] [expr {$top_edge - 0.3}] [expr {[cmp_x prst1 l] + 0.13}] $top_edge
    cmp_box metal2 [expr {$tg - 0.13}] 0.0 [expr {[cmp_x prst2 l] + 0.13}] 0.3

    # Run the channel tracks
    cmp_track $ck [cmp_x prc r] [cmp_x tailb r]
    cmp_track $ck_low [cmp_x taila r] [cmp_x pdl5 l]
    cmp_track $la [cmp_x pra l] [cmp_x pqa r]
    cmp_track $lb [cmp_x prb l] [cmp_x pqba r]
    cmp_track $pb [lindex [cmp_bridge inb1 inb2] 0] [cmp_x nlb r]
    cmp_track $pa [expr {$cmp_geo(ina1,cx) - 0.65}] [cmp_x nla r]
    cmp_track $tail [lindex [cmp_bridge ina1 inb1] 0] [lindex [cmp_bridge taila tailb] 0]
    cmp_track $x2 [cmp_x pinv2 l] [cmp_x ina2 l]
    cmp_track $x1 [cmp_x tgn r] [cmp_x inb2 l]
    cmp_track $q [cmp_x pqa l] [cmp_x pbal r]
    cmp_track $qb [cmp_x pqb l] [cmp_x pout r]
    cmp_track $cmp [cmp_x pout l] [expr {$right_edge - 0.2}]
    cmp_track $clk [cmp_x pdl1 r] [expr {$right_edge - 0.2}]
    cmp_track $rst [cmp_x prst1 r] [expr {$right_edge - 0.2}]

    # Record one pin shape per port
    set cmp_pins [dict create]
    foreach {port layer x1p y1p x2p y2p} [list \
        fg metal4 0.0 [expr {$fg - 0.5}] 1.0 [expr {$fg + 0.5}] \
        rst metal3 [expr {$right_edge - 1.0}] [expr {$rst - 0.17}] $right_edge [expr {$rst + 0.17}] \
        clk metal3 [expr {$right_edge - 1.0}] [expr {$clk - 0.17}] $right_edge [expr {$clk + 0.17}] \
        cmp metal3 [expr {$right_edge - 1.0}] [expr {$cmp - 0.17}] $right_edge [expr {$cmp + 0.17}] \
        x1 metal3 [expr {[cmp_x tgn r] - 0.2}] [expr {$x1 - 0.17}] [expr {[cmp_x inb2 l] + 0.2}] [expr {$x1 + 0.17}] \
        vddg metal1 1.0 [expr {$vddg - 0.3}] $right_edge [expr {$vddg + 0.3}] \
        vss metal1 1.0 [expr {$vss - 0.3}] $right_edge [expr {$vss + 0.3}]] {
        set shape [list $layer]
        foreach v [list [expr {$x1p + $x0}] [expr {$y1p + $y0}] [expr {$x2p + $x0}] [expr {$y2p + $y0}]] {
            lappend shape [expr {round($v * 200.0) / 200.0}]
        }
        dict set cmp_pins $port $shape
    }
}

# Core

# Label a port on a shape from a pin table
proc core_port {name shape} {
    lassign $shape layer x1 y1 x2 y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    paint_rect $layer [expr {$xm - 0.05}] [expr {$ym - 0.05}] [expr {$xm + 0.05}] [expr {$ym + 0.05}]
    label $name c $layer
    port make
}

proc draw_core {} {
    global capdac_pins cmp_pins

    # Place the array at the origin and the comparator to its right, fg landings level.
    # The 1 um gap keeps the comparator's fg via3 landing 1.34 um from the nearest
    # dummy MIM (capm.11).
    draw_capdac 0 0
    lassign [dict get $capdac_pins fg] layer fx1 fy1 fx2 fy2
    set fg_y [expr {($fy1 + $fy2) / 2.0}]
    set cmp_x [expr {$fx2 + 1.0}]
    set cmp_y [expr {$fg_y - 7.1}]
    draw_cmp $cmp_x $cmp_y

    # Bridge fg on met4
    lassign [dict get $cmp_pins fg] layer cx1 cy1 cx2 cy2
    paint_rect metal4 [expr {$fx2 - 0.5}] $fy1 $cx2 $fy2

    # Tie the comparator's vss rail to the array's vss pin under the array
    lassign [dict get $capdac_pins vss] layer vx1 vy1 vx2 vy2
    paint_rect metal2 $vx1 -1.2 $vx2 $vy2
    paint_rect via1 [expr {($vx1 + $vx2) / 2.0 - 0.13}] -1.03 [expr {($vx1 + $vx2) / 2.0 + 0.13}] -0.77
    paint_rect metal2 [expr {($vx1 + $vx2) / 2.0 - 0.13}] -1.06 [expr {($vx1 + $vx2) / 2.0 + 0.13}] -0.74
    paint_rect metal1 [expr {$vx1 - 0.2}] -1.2 [expr {$cmp_x + 2.1}] -0.6
    paint_rect metal1 [expr {$cmp_x + 1.5}] -1.2 [expr {$cmp_x + 2.1}] [expr {$cmp_y + 1.0}]

    # Run rst from the array's pin on met3 below the array and up past the comparator's right edge
    lassign [dict get $capdac_pins rst] layer rx1 ry1 rx2 ry2
    set rx [expr {($rx1 + $rx2) / 2.0}]
    lassign [dict get $cmp_pins rst] layer px1 py1 px2 py2
    set riser [expr {$px2 + 0.8}]
    paint_rect metal2 $rx1 -2.3 $rx2 $ry2
    paint_rect metal2 [expr {$rx - 0.14}] -2.3 [expr {$rx + 0.14}] -1.8
    paint_rect via2 [expr {$rx - 0.14}] -2.19 [expr {$rx + 0.14}] -1.91
    paint_rect metal3 [expr {$rx - 0.17}] -2.22 [expr {$riser + 0.34}] -1.88
    paint_rect metal3 $riser -2.22 [expr {$riser + 0.34}] $py2
    paint_rect metal3 $px1 $py1 [expr {$riser + 0.34}] $py2

    # Label the ports in the schematic's order
    foreach name {bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
                  cb0 cb1 cb2 cb3 cb4 ob rst} {
        core_port $name [dict get $capdac_pins $name]
    }
    foreach name {clk cmp} {
        core_port $name [dict get $cmp_pins $name]
    }
    core_port fg [list metal4 $fx2 $fy1 $cx1 $fy2]
    foreach name {x1 vddg vss} {
        core_port $name [dict get $cmp_pins $name]
    }
}

# Draw the core and write its GDS
set out [lindex $argv end]
if {[catch {
    load pavic_core
    draw_core
    select top cell
    file delete $out
    gds write $out
    if {![file exists $out] || [file size $out] == 0} {
        error "no GDS written to $out"
    }
} message]} {
    puts stderr "layout: $message"
    exit 1
}
puts "layout: wrote $out"
quit -noprompt
