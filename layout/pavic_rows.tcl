# PAVIC row bank layout

# Slice pitch and the heights of rails, rows and routing tracks (um from the bank's outer edge).
# Facing gate pads stand 0.64 um apart, so that their poly, contacts and npc keep their spacing.
set rows_pitch 5.1
set rows_height 14.25
array set rail {vddg_low 0.3 vss_low 4.45 vaon 7.72 vss_high 8.35 vddg_high 13.96}
array set well {gate_low 0.0 gate_high 1.95 cell_low 6.35 cell_high 8.0 drive_low 10.45 drive_high 14.25}
set gate_pfet_bottom 0.7
set gate_nfet_bottom 3.375
set cell_nfet_bottom 5.255
set cell_pfet_bottom 6.92
set drive_nfet_top 9.75
set drive_pfet_bottom 11.0
array set track {clk 2.1 pd_hold 2.75 wl 4.98 bl 5.465 blb 6.1 q_cross 5.95 qb_cross 6.6 drive 10.35}

# Drawing origin, moved for each block drawn in the top cell
set rows_origin {0 0}

# Paint one rectangle, corners in um from the origin, on the 5 nm grid
proc rows_box {layer x1 y1 x2 y2} {
    global rows_origin
    lassign $rows_origin ox oy
    set corners {}
    foreach v [list [expr {min($x1, $x2) + $ox}] [expr {min($y1, $y2) + $oy}] \
                   [expr {max($x1, $x2) + $ox}] [expr {max($y1, $y2) + $oy}]] {
        lappend corners [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box values {*}$corners
    paint $layer
}

proc rows_centred {layer x y width height} {
    rows_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Contacts and vias with their landings
proc rows_mcon {x y {dir v}} {
    if {$dir eq "v"} {set w 0.23; set h 0.29} else {set w 0.29; set h 0.23}
    rows_centred metal1 $x $y $w $h
    rows_centred mcon $x $y 0.17 0.17
}

proc rows_via1 {x y {dir v}} {
    if {$dir eq "v"} {set w 0.26; set h 0.32} else {set w 0.32; set h 0.26}
    rows_centred metal1 $x $y $w $h
    rows_centred metal2 $x $y $w $h
    rows_centred via1 $x $y 0.26 0.26
}

proc rows_via2 {x y} {
    rows_centred metal2 $x $y 0.28 0.37
    rows_centred metal3 $x $y 0.34 0.34
    rows_centred via2 $x $y 0.28 0.28
}

# Stack from li up to met2, or to met3
proc rows_up2 {x y} {
    rows_mcon $x $y
    rows_via1 $x $y
}

proc rows_up3 {x y} {
    rows_up2 $x $y
    rows_via2 $x $y
}

# Wires, vertical (lane) and horizontal (run), with their centre line and width
proc rows_lane {layer x y1 y2 {width 0.2}} {
    rows_box $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc rows_run {layer y x1 x2 {width 0.2}} {
    rows_box $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# Measure the diffusion and li extents of a generated device, once for each cell
proc rows_measure {cell} {
    global rows_extent
    if {[info exists rows_extent($cell)]} {return $rows_extent($cell)}
    set saved [units]
    units microns
    pushstack $cell
    set result {}
    foreach layers {ndiff,pdiff locali} {
        box values -50um -50um 50um 50um
        select area $layers
        lappend result [select bbox]
        select clear
    }
    popstack
    units {*}$saved
    set rows_extent($cell) $result
    return $result
}

# Place one generated MOSFET (nf = 1) with its gate centred at cx and its
# diffusion's lower (anchor bottom) or upper (anchor top) edge at y. Its
# source and drain stripes carry li alone, and its gate pad faces contact.
proc rows_fet {name model width length cx anchor y contact} {
    global rows_origin rows_geo
    set cell [magic::gencell_makecell sky130::$model w $width l $length nf 1 guard 0 \
                  topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}] \
                  viasrc 0 viadrn 0 viagate 0]
    lassign [rows_measure $cell] diff li
    lassign $diff dx1 dy1 dx2 dy2
    lassign $li lx1 ly1 lx2 ly2
    set ox [expr {$cx - ($dx1 + $dx2) / 2.0}]
    set oy [expr {$anchor eq "bottom" ? $y - $dy1 : $y - $dy2}]
    lassign $rows_origin x0 y0
    set corner [list [format %.3fum [expr {$ox + $x0}]] [format %.3fum [expr {$oy + $y0}]]]
    box values {*}$corner {*}$corner
    getcell $cell child 0 0
    identify $name
    set rows_geo($name,cx) $cx
    set rows_geo($name,stripe) [expr {$length / 2.0 + 0.145}]
    set rows_geo($name,bottom) [expr {$oy + $dy1}]
    set rows_geo($name,top) [expr {$oy + $dy2}]
    set rows_geo($name,pad) [expr {$contact eq "top" ? $oy + $ly2 - 0.085 : $oy + $ly1 + 0.085}]
}

# Centre of the left (l) or right (r) stripe, and the middle of the diffusion
proc rows_x {name side} {
    global rows_geo
    set sign [expr {$side eq "l" ? -1 : 1}]
    return [expr {$rows_geo($name,cx) + $sign * $rows_geo($name,stripe)}]
}

proc rows_mid {name} {
    global rows_geo
    return [expr {($rows_geo($name,bottom) + $rows_geo($name,top)) / 2.0}]
}

# Run a stripe on li to a height (a rail or a track)
proc rows_stripe {name side y} {
    global rows_geo
    set x [rows_x $name $side]
    set y1 [expr {min($y - 0.085, $rows_geo($name,bottom))}]
    set y2 [expr {max($y + 0.085, $rows_geo($name,top))}]
    rows_box locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Join two stripes of a row on li, across the field between them
proc rows_jumper {west wside east eside y} {
    rows_box locali [rows_x $west $wside] [expr {$y - 0.085}] [rows_x $east $eside] [expr {$y + 0.085}]
}

# Join the gate pads of a column on li, or run one pad to a height
proc rows_bar {name y} {
    global rows_geo
    set x $rows_geo($name,cx)
    rows_box locali [expr {$x - 0.085}] [expr {min($y, $rows_geo($name,pad))}] \
        [expr {$x + 0.085}] [expr {max($y, $rows_geo($name,pad))}]
}

# Tap a stripe through one mcon and run met1 sideways to x
proc rows_tap {name side y x} {
    set xs [rows_x $name $side]
    rows_mcon $xs $y
    rows_run metal1 $y [expr {min($xs, $x) - 0.115}] [expr {max($xs, $x) + 0.115}] 0.23
}

# Draw a rail: met1 over an li strip and a tap strip. The tap stops short of the ends, so that
# slices abut without contacts meeting at their edges and a well encloses its tap at the bank's ends
proc rows_rail {kind y x1 x2} {
    if {$kind eq "ntap"} {set diff nsd; set contact nsc} else {set diff psd; set contact psc}
    rows_box $diff [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rows_box locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rows_box $contact [expr {$x1 + 0.35}] [expr {$y - 0.085}] [expr {$x2 - 0.35}] [expr {$y + 0.085}]
    rows_box mcon [expr {$x1 + 0.35}] [expr {$y - 0.085}] [expr {$x2 - 0.35}] [expr {$y + 0.085}]
    rows_box metal1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

# Draw the rails, wells and buses that every slice carries across its pitch
proc rows_frame {x1 x2 {bands {gate cell drive}}} {
    global rail well track
    if {"gate" in $bands} {
        rows_box nwell $x1 $well(gate_low) $x2 $well(gate_high)
        rows_rail ntap $rail(vddg_low) $x1 $x2
        rows_rail ptap $rail(vss_low) $x1 $x2
    }
    if {"cell" in $bands} {
        rows_box nwell $x1 $well(cell_low) $x2 $well(cell_high)
        rows_rail ntap $rail(vaon) $x1 $x2
    }
    if {"drive" in $bands} {
        rows_box nwell $x1 $well(drive_low) $x2 $well(drive_high)
        rows_rail ptap $rail(vss_high) $x1 $x2
        rows_rail ntap $rail(vddg_high) $x1 $x2
    }
    foreach net {clk pd_hold bl blb} {
        rows_run metal3 $track($net) $x1 $x2 0.3
    }
    if {"drive" in $bands} {
        rows_run metal3 $track(drive) $x1 $x2 0.3
    }
}

# Row slice

proc draw_slice {} {
    global rows_pitch rows_height rail track rows_geo
    global gate_pfet_bottom gate_nfet_bottom cell_nfet_bottom cell_pfet_bottom
    global drive_nfet_top drive_pfet_bottom
    rows_frame 0 $rows_pitch

    # Place the word-line gate: wsel inverter, clk pair, select pair and the clamp.
    # The PMOS row stands on the outer vddg rail, the NMOS row hangs from the vss rail.
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    foreach {column cx width_p width_n} {inv 0.55 0.42 0.42 clk 1.75 0.7 0.65 sel 2.95 0.7 0.65} {
        rows_fet p$column $pfet $width_p 0.15 $cx bottom $gate_pfet_bottom top
        rows_fet n$column $nfet $width_n 0.15 $cx bottom $gate_nfet_bottom bottom
        rows_bar p$column $rows_geo(n$column,pad)
    }
    rows_fet clamp $nfet 0.42 0.15 4.15 bottom $gate_nfet_bottom bottom

    # Tie sources to their rails; the PMOS pair runs vddg, clk, p1, wselb, wl
    rows_stripe pinv l $rail(vddg_low)
    rows_stripe pclk l $rail(vddg_low)
    rows_stripe ninv l $rail(vss_low)
    rows_stripe nclk l $rail(vss_low)
    rows_stripe nsel r $rail(vss_low)
    rows_stripe clamp r $rail(vss_low)
    rows_jumper pclk r psel l [expr {$gate_pfet_bottom + 0.2}]

    # Take wselb from the inverter drains up a lane at 1.15 to the select gates
    set y_pinv [rows_mid pinv]
    set y_ninv [rows_mid ninv]
    rows_tap pinv r $y_pinv 1.15
    rows_tap ninv r $y_ninv 1.15
    rows_lane metal1 1.15 $y_pinv $y_ninv 0.23
    rows_run metal1 $track(pd_hold) 1.035 2.95 0.23
    rows_mcon 2.95 $track(pd_hold)

    # Collect wl: the NMOS drains on li and met1 in the row, the PMOS drain down a lane at 3.55
    set y_wl [expr {$gate_nfet_bottom + 0.21}]
    rows_box locali [rows_x nclk r] [expr {$y_wl - 0.17}] [rows_x nsel l] [expr {$y_wl + 0.17}]
    rows_mcon 2.35 $y_wl h
    rows_mcon [rows_x clamp l] $y_wl h
    rows_run metal1 $y_wl 2.205 [expr {[rows_x clamp l] + 0.145}] 0.3
    set y_psel [expr {$gate_pfet_bottom + 0.5}]
    rows_tap psel r $y_psel 3.55
    rows_lane metal1 3.55 $y_psel $y_wl 0.23
    rows_via1 3.55 $y_wl h
    rows_lane metal2 3.55 $y_wl $track(wl)
    rows_via1 3.55 $track(wl) h

    # Bring wsel in on met2 from the outer edge, clk and pd_hold down from their buses
    rows_lane metal2 0.55 0 $track(clk)
    rows_up2 0.55 $track(clk)
    rows_up3 1.75 $track(clk)
    rows_bar clamp $track(pd_hold)
    rows_up3 4.15 $track(pd_hold)

    # Place the cell: access devices outside, long pull-downs inside, the hvt pull-ups above
    rows_fet access_q $nfet 0.42 0.15 0.45 bottom $cell_nfet_bottom bottom
    rows_fet down_q $nfet 0.42 0.5 1.7 bottom $cell_nfet_bottom top
    rows_fet down_qb $nfet 0.42 0.5 3.1 bottom $cell_nfet_bottom top
    rows_fet access_qb $nfet 0.42 0.15 4.35 bottom $cell_nfet_bottom bottom
    rows_fet up_q sky130_fd_pr__pfet_01v8_hvt 0.42 0.15 1.7 bottom $cell_pfet_bottom bottom
    rows_fet up_qb sky130_fd_pr__pfet_01v8_hvt 0.42 0.15 3.1 bottom $cell_pfet_bottom bottom
    rows_stripe down_q r $rail(vss_low)
    rows_stripe down_qb l $rail(vss_low)
    rows_stripe up_q r $rail(vaon)
    rows_stripe up_qb l $rail(vaon)
    rows_bar down_q $rows_geo(up_q,pad)
    rows_bar down_qb $rows_geo(up_qb,pad)

    # Run wl under the row on met1 to both access gates
    foreach device {access_q access_qb} {
        set x $rows_geo($device,cx)
        rows_box locali [expr {$x - 0.085}] $rows_geo($device,pad) [expr {$x + 0.085}] $track(wl)
        rows_mcon $x $track(wl) h
    }
    rows_run metal1 $track(wl) 0.3 4.5 0.23

    # Cross-couple: q rises on a lane at 1.05 and crosses to the qb column's gates,
    # qb rises on a lane at 3.8 and crosses back above it
    set y_cell [rows_mid access_q]
    set y_up [rows_mid up_q]
    rows_jumper access_q r down_q l $y_cell
    rows_jumper down_qb r access_qb l $y_cell
    rows_mcon 1.05 $y_cell
    rows_tap up_q l $y_up 1.05
    rows_lane metal1 1.05 $y_cell $y_up 0.23
    rows_run metal1 $track(q_cross) 0.935 3.1 0.23
    rows_mcon 3.1 $track(q_cross)
    rows_mcon 3.8 $y_cell
    rows_tap up_qb r $y_up 3.8
    rows_lane metal1 3.8 $y_cell $y_up 0.23
    rows_run metal1 $track(qb_cross) 1.7 3.915 0.23
    rows_mcon 1.7 $track(qb_cross)

    # Connect the access devices' outer stripes to the bitline buses
    rows_up3 [rows_x access_q l] $y_cell
    rows_stripe access_qb r $track(blb)
    rows_up3 [rows_x access_qb r] $track(blb)

    # Place the row driver: NAND of q, a and row_en, then the output inverter
    foreach {column cx width_p} {w 1.05 1.1 a 2.25 1.1 en 3.45 1.1 out 4.65 2.6} {
        rows_fet n$column $nfet 1 0.15 $cx top $drive_nfet_top top
        rows_fet p$column $pfet $width_p 0.15 $cx bottom $drive_pfet_bottom bottom
        rows_bar n$column $rows_geo(p$column,pad)
    }
    rows_stripe nw l $rail(vss_high)
    rows_stripe nout l $rail(vss_high)
    rows_stripe pw l $rail(vddg_high)
    rows_stripe pa r $rail(vddg_high)
    rows_stripe pen l $rail(vddg_high)
    rows_stripe pout l $rail(vddg_high)
    set y_n [rows_mid nw]
    rows_jumper nw r na l $y_n
    rows_jumper na r nen l $y_n

    # Gather nb from the PMOS drains in their row and take it down a lane at 4.05
    set y_p [expr {$drive_pfet_bottom + 0.45}]
    rows_jumper pw r pa l $y_p
    rows_mcon 1.65 $y_p
    rows_tap pen r $y_p 4.05
    rows_run metal1 $y_p 1.535 4.165 0.23
    rows_tap nen r $y_n 4.05
    rows_lane metal1 4.05 $y_n $y_p 0.23
    rows_run metal1 $track(drive) 4.05 4.65 0.23
    rows_mcon 4.65 $track(drive)

    # Take q up from the cell on met2, a up from the outer edge, row_en down from its bus
    rows_via1 1.05 $y_up
    rows_lane metal2 1.05 $y_up $track(drive)
    rows_up2 1.05 $track(drive)
    rows_lane metal2 2.25 0 $track(drive)
    rows_up2 2.25 $track(drive)
    rows_up3 3.45 $track(drive)

    # Run bp up to the edge that faces the core
    set x_bp [rows_x nout r]
    rows_up2 $x_bp $y_n
    rows_up2 $x_bp [expr {$drive_pfet_bottom + 0.45}]
    rows_lane metal2 $x_bp $y_n $rows_height
}

# Bitline drivers

proc draw_drivers {} {
    global rail track rows_geo gate_pfet_bottom gate_nfet_bottom
    rows_frame 0 3.6 {gate}

    # wbit drives the blb inverter (d1) and the first bl inverter (d2), which drives d3
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    foreach {column cx width_p width_n} {blb 0.55 0.7 0.65 wbitb 1.75 0.42 0.42 bl 2.95 0.7 0.65} {
        rows_fet p$column $pfet $width_p 0.15 $cx bottom $gate_pfet_bottom top
        rows_fet n$column $nfet $width_n 0.15 $cx bottom $gate_nfet_bottom bottom
        rows_bar p$column $rows_geo(n$column,pad)
        rows_stripe p$column l $rail(vddg_low)
        rows_stripe n$column l $rail(vss_low)
    }

    # Bring wbit in on met2 and across both gates on met1
    rows_lane metal2 1.25 0 $track(clk)
    rows_via1 1.25 $track(clk)
    rows_run metal1 $track(clk) 0.435 1.865 0.23
    rows_mcon 0.55 $track(clk)
    rows_mcon 1.75 $track(clk)

    # Pass wbitb to the bl inverter on a lane at 2.35
    set y_p [rows_mid pwbitb]
    set y_n [rows_mid nwbitb]
    rows_tap pwbitb r $y_p 2.35
    rows_tap nwbitb r $y_n 2.35
    rows_lane metal1 2.35 $y_p $y_n 0.23
    rows_run metal1 $track(pd_hold) 2.235 2.95 0.23
    rows_mcon 2.95 $track(pd_hold)

    # Lift both outputs on met2 to their bitline buses
    foreach {column net} {blb blb bl bl} {
        set x [rows_x p$column r]
        rows_up2 $x [rows_mid p$column]
        rows_up2 $x [rows_mid n$column]
        rows_lane metal2 $x [rows_mid p$column] $track($net)
        rows_via2 $x $track($net)
    }
}

# Bank

# Label a port on a small square of metal in the top cell
proc rows_port {name layer x y} {
    rows_centred $layer $x $y 0.1 0.1
    label $name c $layer
    port make
}

proc draw_bank {} {
    global rows_pitch rows_height rows_origin rail track

    # Draw the slice once as its own cell
    load pavic_row
    draw_slice
    load pavic_rows

    # Step it eight times along the bank
    for {set k 0} {$k < 8} {incr k} {
        box values [format %.3fum [expr {$k * $rows_pitch}]] 0um [format %.3fum [expr {$k * $rows_pitch}]] 0um
        getcell pavic_row child 0 0
        identify xslice$k
    }

    # Add the bitline drivers after the last slice
    set end [expr {8 * $rows_pitch}]
    set rows_origin [list $end 0]
    draw_drivers
    set rows_origin {0 0}

    # Extend rails, wells and buses over a strap column at the start of the bank,
    # where met2 straps join the two vddg rails and the two vss rails
    set strap -1.4
    rows_frame $strap 0
    rows_lane metal2 -1.0 $rail(vddg_low) $rail(vddg_high) 0.26
    rows_via1 -1.0 $rail(vddg_low)
    rows_via1 -1.0 $rail(vddg_high)
    rows_lane metal2 -0.5 $rail(vss_low) $rail(vss_high) 0.26
    rows_via1 -0.5 $rail(vss_low)
    rows_via1 -0.5 $rail(vss_high)

    # Label the ports in the schematic's order: activations and word selects on the outer edge,
    # shared inputs at the start of the bank, row plates on the edge that faces the core
    foreach {name slice} {a0 0 a1 1 a2 2 a3 3 a4 4 a5 5 a6 6 a7 7} {
        rows_port $name metal2 [expr {$slice * $rows_pitch + 2.25}] 0.1
    }
    foreach {name slice} {wsel0 0 wsel1 1 wsel2 2 wsel3 3 wsel4 4 wsel5 5 wsel6 6 wsel7 7} {
        rows_port $name metal2 [expr {$slice * $rows_pitch + 0.55}] 0.1
    }
    rows_port wbit metal2 [expr {$end + 1.25}] 0.1
    foreach name {clk row_en pd_hold} net {clk drive pd_hold} {
        rows_port $name metal3 [expr {$strap + 0.1}] $track($net)
    }
    foreach {name slice} {bp0 0 bp1 1 bp2 2 bp3 3 bp4 4 bp5 5 bp6 6 bp7 7} {
        rows_port $name metal2 [expr {$slice * $rows_pitch + 4.87}] [expr {$rows_height - 0.1}]
    }
    foreach name {vaon vddg vss} y [list $rail(vaon) $rail(vddg_low) $rail(vss_low)] {
        rows_port $name metal1 [expr {$strap + 0.1}] $y
    }
}

# Draw the bank and write its GDS
set out [lindex $argv end]
if {[catch {
    load pavic_rows
    draw_bank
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
