# PAVIC capacitor array

# Paint one rectangle, corners in um
proc capdac_rect {layer x1 y1 x2 y2} {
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
    capdac_rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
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
    capdac_rect metal3 [expr {$x - 1.0}] [expr {$y - 1.2}] [expr {$x + 1.0}] [expr {$y + 1.2}]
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
    capdac_rect metal3 [expr {$xl - 1.4}] [expr {$yb - 1.2}] [expr {$xr + 1.4}] [expr {$yb + 1.75}]
    capdac_rect metal3 [expr {$xl - 1.4}] [expr {$yt - 1.75}] [expr {$xr + 1.4}] [expr {$yt + 1.2}]
    capdac_rect metal3 [expr {$xl - 1.4}] $yb [expr {$xl + 1.0}] $yt
    capdac_rect metal3 [expr {$xr - 1.0}] $yb [expr {$xr + 1.4}] $yt

    # Tie each dummy top plate down to the band beside it
    for {set i 0} {$i < 9} {incr i} {
        for {set j 0} {$j < 9} {incr j} {
            if {$i > 0 && $i < 8 && $j > 0 && $j < 8} continue
            set x [lindex $xs $i]
            set y [lindex $ys $j]
            set side [expr {($i == 0 && $j > 0 && $j < 8) ? -1 : 1}]
            capdac_centred mimcap $x $y 1.5 1.5
            capdac_centred mimcapcontact [expr {$x + $side * 0.35}] $y 0.4 0.4
            capdac_rect metal4 [expr {$x + $side * 0.1}] [expr {$y - 0.25}] \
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
            capdac_rect metal4 $spine_left $y1 [expr {$xc - 2.45}] $y2
            capdac_rect metal4 [expr {$xc - 1.55}] $y1 $spine_right $y2
        } elseif {$j == 5} {
            capdac_rect metal4 $spine_left $y1 [expr {$xc - 2.45}] $y2
            capdac_rect metal4 [expr {$xc + 2.45}] $y1 $spine_right $y2
        } else {
            capdac_rect metal4 $spine_left $y1 $spine_right $y2
        }
    }

    # Join the rows over the side dummies, away from every bottom plate
    set spine_bottom [expr {[lindex $ys 1] - 0.25}]
    set spine_top [expr {[lindex $ys 7] + 0.25}]
    capdac_rect metal4 $spine_left $spine_bottom [expr {$xl + 0.75}] $spine_top
    capdac_rect metal4 [expr {$xr - 0.75}] $spine_bottom $spine_right $spine_top

    # Bring fg out at the right edge, between two dummies
    set y_exit [expr {[lindex $ys 4] + $pitch / 2.0}]
    capdac_rect metal4 [expr {$xr - 0.75}] [expr {$y_exit - 0.25}] $x_right [expr {$y_exit + 0.25}]
    capdac_pin fg metal4 [expr {$x_right - 0.5}] [expr {$y_exit - 0.25}] \
        $x_right [expr {$y_exit + 0.25}]

    # Take mid from the Cofs2 top plate down the channel beside cb0 to the Cofs1 bottom plate
    set y_ofs1 [lindex $ys 3]
    set y_ofs2 [lindex $ys 5]
    capdac_rect metal4 [expr {$xc - 2.15}] [expr {$y_ofs2 - 0.15}] [expr {$xc - 0.2}] [expr {$y_ofs2 + 0.15}]
    capdac_rect metal4 [expr {$xc - 2.15}] [expr {$y_ofs1 + 0.84}] [expr {$xc - 1.85}] [expr {$y_ofs2 + 0.15}]
    capdac_rect metal4 [expr {$xc - 2.15}] [expr {$y_ofs1 + 0.84}] [expr {$xc - 0.53}] [expr {$y_ofs1 + 1.14}]
    capdac_via via3 [expr {$xc - 0.75}] [expr {$y_ofs1 + 0.99}]

    # Place Mmid under Cofs1, with its guard ring as the substrate tap.
    # The generator puts the cell's bounding box corner at the box, 0.79 um and 0.84 um
    # from the device origin, so the origin lands on the Cofs1 centre.
    box values [format %.3fum [expr {$xc - 0.79}]] [format %.3fum [expr {$y_ofs1 - 0.84}]] \
        [format %.3fum [expr {$xc - 0.79}]] [format %.3fum [expr {$y_ofs1 - 0.84}]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 capdac_mmid w 0.42 l 0.15 nf 1 \
        guard 1 topc 1 botc 0 full_metal 1

    # Connect the drain to the Cofs1 bottom plate
    capdac_rect metal1 [expr {$xc + 0.105}] [expr {$y_ofs1 - 0.365}] [expr {$xc + 0.62}] [expr {$y_ofs1 - 0.045}]
    capdac_via via1 [expr {$xc + 0.46}] [expr {$y_ofs1 - 0.205}]
    capdac_rect metal2 [expr {$xc + 0.11}] [expr {$y_ofs1 - 1.175}] [expr {$xc + 0.59}] [expr {$y_ofs1 - 0.045}]

    # Run rst from the gate down on met1 under the column
    set y_rst_via [expr {$band_bottom - 0.5}]
    capdac_rect metal1 [expr {$xc - 0.145}] [expr {$y_ofs1 + 0.215}] [expr {$xc + 0.145}] [expr {$y_ofs1 + 0.75}]
    capdac_rect metal1 [expr {$xc - 0.145}] [expr {$y_ofs1 + 0.55}] [expr {$xc + 1.0}] [expr {$y_ofs1 + 0.75}]
    capdac_rect metal1 [expr {$xc + 0.8}] $y_rst_via [expr {$xc + 1.0}] [expr {$y_ofs1 + 0.75}]
    capdac_via via1 [expr {$xc + 0.9}] $y_rst_via
    capdac_rect metal2 [expr {$xc + 0.8}] $y0 [expr {$xc + 1.0}] $y_rst_via
    capdac_pin rst metal2 [expr {$xc + 0.8}] $y0 [expr {$xc + 1.0}] [expr {$y0 + 0.5}]

    # Tie source and guard ring to vss and to the dummy band
    capdac_rect metal1 [expr {$xc - 1.0}] [expr {$y_ofs1 - 0.365}] [expr {$xc - 0.105}] [expr {$y_ofs1 + 0.055}]
    capdac_rect locali [expr {$xc - 0.875}] [expr {$y_ofs1 - 0.4}] [expr {$xc - 0.705}] [expr {$y_ofs1 + 0.1}]
    capdac_via mcon [expr {$xc - 0.79}] [expr {$y_ofs1 - 0.16}]
    capdac_rect metal1 [expr {$xc - 1.0}] $yb [expr {$xc - 0.8}] [expr {$y_ofs1 + 0.055}]
    capdac_rect metal1 [expr {$xc - 1.5}] [expr {$yb - 0.43}] [expr {$xc - 0.8}] $yb
    capdac_via via1 [expr {$xc - 1.35}] [expr {$yb - 0.3}]
    capdac_via via2 [expr {$xc - 1.35}] [expr {$yb + 0.3}]
    capdac_rect metal2 [expr {$xc - 1.45}] $y0 [expr {$xc - 1.25}] [expr {$yb + 0.3}]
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
        capdac_rect metal2 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
    }
    dict for {side buses} $bus_y {
        dict for {net span} $buses {
            lassign $span b1 b2
            capdac_rect metal1 $x0 $b1 [dict get $bus_end $side $net] $b2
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
        capdac_rect metal2 [expr {$x - 0.15}] $b [expr {$x + 0.15}] $t
        incr index
    }
    foreach net {cb1 cb2 cb3 cb4} {
        set side [expr {$net eq "cb1" ? "top" : "bottom"}]
        lassign [dict get $bus_y $side $net] b1 b2
        capdac_pin $net metal1 $x0 $b1 [expr {$x0 + 0.5}] $b2
    }
}
