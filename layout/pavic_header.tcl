# PAVIC header layout

# Paint one rectangle, corners in um, rounded to the 5 nm grid
proc hb {layer x1 y1 x2 y2} {
    set corners {}
    foreach v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                   [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend corners [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box values {*}$corners
    paint $layer
}

# Paint a rectangle given by its centre and size
proc hc {layer x y width height} {
    hb $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Paint vias with their landings
proc via1 {x y} {
    hc metal1 $x $y 0.26 0.32
    hc metal2 $x $y 0.26 0.32
    hc via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    hc metal2 $x $y 0.28 0.37
    hc metal3 $x $y 0.34 0.34
    hc via2 $x $y 0.28 0.28
}

proc mcon {x y} {
    hc metal1 $x $y 0.26 0.32
    hc mcon $x $y 0.17 0.17
}

# Stack li to met3 on a kit cell's pin
proc pin_stack {x y {top metal2}} {
    mcon $x $y
    via1 $x $y
    if {$top eq "metal3"} {via2 $x $y}
}

# Run a row of vias along a bar, from x1 to x2 at height y
proc via_row {type x1 x2 y {pitch 0.6}} {
    set count [expr {int(floor(($x2 - $x1) / $pitch))}]
    for {set i 0} {$i <= $count} {incr i} {
        $type [expr {$x1 + $i * $pitch}] $y
    }
}

# Place a generated device with the lower left corner of its bounding box at (x, y)
proc hfet {name model w l nf x y {options {}}} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 {*}$options
}

# Tap strips: diffusion, li and contacts along a line, with an mcon row up to metal1
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "ptap"} {set diff psd; set contact psc} else {set diff nsd; set contact nsc}
    hb $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    hb locali $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    hb $contact [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    hb mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    hb metal1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
}

# Label a port on a metal shape, in the top cell
proc port_label {name layer x1 y1 x2 y2} {
    hb $layer $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    hc $layer $xm $ym 0.1 0.1
    label $name c $layer
    port make
}

# Kit cells of the pd_hold row, left to right, with their offsets in the row
proc draw_row {} {
    set cells {tapvpwrvgnd_1 0.0 inv_2 0.46 nor2_2 1.84 nor2_2 4.14 dfrtn_1 6.44 dfrtn_1 15.64 inv_4 24.84 tapvpwrvgnd_1 27.14}
    set index 0
    foreach {cell x} $cells {
        box values [format %.3fum $x] 0um [format %.3fum $x] 0um
        getcell sky130_fd_sc_hd__$cell child 0 0
        identify row$index
        incr index
    }

    # Set the met3 tracks: pdb low, clock and q2 in the middle, pd and q1 high, clkg above the row
    set t1 0.7; set t2 1.7; set t3 2.4; set t4 3.1

    # Land every pin on metal2 and drop or lift it to its track.
    # The D pad of each flop sits low, under the flop's own metal1 at 1.075 um.
    foreach {net x y track} [list \
        pd 0.73 1.2 $t3  pdb 1.19 1.185 $t1  pd 2.29 1.175 $t3  clk 3.205 1.175 $t2 \
        pd 5.505 1.175 $t3  clkg 6.17 1.175 $t4  clkg 6.705 1.3 $t4  q1 15.445 1.12 $t3 \
        clkg 15.905 1.3 $t4  q1 17.285 0.75 $t3  q2 24.645 1.12 $t2  q2 25.34 1.2 $t2  pd_hold 26.88 1.2 $t2] {
        pin_stack $x $y
        hb metal2 [expr {$x - 0.13}] [expr {min($y, $track)}] [expr {$x + 0.13}] [expr {max($y, $track)}]
        via2 $x $track
    }

    # Join clkn from the first NOR's output to the second NOR's input on metal1
    mcon 3.87 1.175
    mcon 4.59 1.175
    hb metal1 3.74 1.015 4.72 1.335

    # Take both resets from the flops' own metal1
    foreach x {13.63 22.83} {
        via1 $x 1.12
        hb metal2 [expr {$x - 0.13}] $t1 [expr {$x + 0.13}] 1.12
        via2 $x $t1
    }

    # Tie the first flop's D to vaon
    pin_stack 8.085 0.75
    hb metal2 7.955 0.75 8.215 2.72
    via1 8.085 2.72

    # Run the tracks
    hb metal3 1.02 [expr {$t1 - 0.17}] 23.0 [expr {$t1 + 0.17}]
    hb metal3 -0.8 [expr {$t2 - 0.17}] 3.375 [expr {$t2 + 0.17}]
    hb metal3 14.23 [expr {$t2 - 0.17}] 25.51 [expr {$t2 + 0.17}]
    hb metal3 26.71 [expr {$t2 - 0.17}] 28.6 [expr {$t2 + 0.17}]
    hb metal3 -0.8 [expr {$t3 - 0.17}] 5.675 [expr {$t3 + 0.17}]
    hb metal3 15.275 [expr {$t3 - 0.17}] 17.455 [expr {$t3 + 0.17}]
    hb metal3 6.0 [expr {$t4 - 0.17}] 16.075 [expr {$t4 + 0.17}]

    # Lift pdb at 10.2 um and q2 at 14.4 um towards the drivers
    via2 10.2 $t1
    via2 14.4 $t2
}

# Switches, gate drivers and decap above the row
proc draw_header {} {
    # Set bands: row at 0, substrate tap at 4, NMOS from 5, PMOS well from 17.5
    set tap_low 4.0
    set tap_high 16.9
    set py 18.0
    set right 134.5

    # Draw the n-well of vdd with its tap strip along the top
    hb nwell 0.5 17.5 [expr {$right + 0.4}] 30.2
    tap_strip ntap 1.0 $right 29.5

    # Draw the substrate taps
    tap_strip ptap 0.5 106.0 $tap_low
    tap_strip ptap 18.5 $right $tap_high
    hb metal1 105.5 [expr {$tap_low - 0.2}] 106.0 [expr {$tap_high + 0.2}]

    # Place the switches: the small one at the left, the main one after the drivers.
    # Sources carry metal1 on the upper 40% of each stripe and drains on the lower 40%,
    # so one metal1 bar crosses every source and another every drain.
    set bars {full_metal 0 viasrc +40 viadrn -40 topc 1 botc 0}
    set switches [list small 1.0 11 main 18.5 240]
    foreach {name x nf} $switches {
        hfet header_$name sky130_fd_pr__pfet_01v8_hvt 10 0.15 $nf $x $py $bars
        set x2 [expr {$x + $nf * 0.48 + 0.47}]
        hb metal1 [expr {$x + 0.18}] [expr {$py + 6.6}] $x2 [expr {$py + 10.1}]
        hb metal1 [expr {$x + 0.18}] [expr {$py + 0.9}] $x2 [expr {$py + 4.4}]
        via_row via1 [expr {$x + 0.5}] [expr {$x2 - 0.3}] [expr {$py + 7.0}]
        via_row via1 [expr {$x + 0.5}] [expr {$x2 - 0.3}] [expr {$py + 9.7}]
        via_row via1 [expr {$x + 0.5}] [expr {$x2 - 0.3}] [expr {$py + 1.3}]
        via_row via1 [expr {$x + 0.5}] [expr {$x2 - 0.3}] [expr {$py + 4.0}]
        hb metal2 [expr {$x + 0.18}] [expr {$py + 0.9}] $x2 [expr {$py + 4.4}]

        # Join the gate pads along the top and bottom edges
        hb metal1 [expr {$x - 0.9}] [expr {$py + 10.705}] [expr {$x2 + 0.1}] [expr {$py + 10.935}]
        hb metal1 [expr {$x - 0.9}] [expr {$py + 0.065}] [expr {$x2 + 0.1}] [expr {$py + 0.295}]
    }

    # Join each switch's two gate bars at one end
    hb metal1 7.4 [expr {$py + 0.065}] 7.63 [expr {$py + 10.935}]
    hb metal1 6.8 [expr {$py + 0.065}] 7.63 [expr {$py + 0.295}]
    hb metal1 6.8 [expr {$py + 10.705}] 7.63 [expr {$py + 10.935}]
    hb metal1 17.6 13.3 17.83 [expr {$py + 10.935}]

    # Tie the vdd strap over both sources and the well tap
    hb metal2 1.25 [expr {$py + 6.6}] $right 29.7
    via_row via1 1.5 [expr {$right - 0.3}] 29.5

    # Bridge the small switch's drain strap to the main one on metal3
    hb metal3 1.3 [expr {$py + 1.6}] 19.5 [expr {$py + 3.7}]
    via_row via2 1.6 6.6 [expr {$py + 2.0}]
    via_row via2 1.6 6.6 [expr {$py + 3.3}]
    via_row via2 18.9 19.4 [expr {$py + 2.0}]
    via_row via2 18.9 19.4 [expr {$py + 3.3}]

    # Place the decap under the main switch: all stripes to vss on one bar, gates to vddg
    hfet decap sky130_fd_pr__nfet_01v8 10 4 20 18.5 5.0 {full_metal 0 viasrc +40 viadrn +40}
    hb metal1 18.53 6.1 104.56 9.0
    hb metal1 17.95 [expr {$tap_low - 0.2}] 18.38 9.0
    hb metal1 17.95 6.1 18.76 9.0
    hb metal1 104.5 [expr {$tap_low - 0.2}] 105.1 9.0
    hb metal1 18.81 15.6 104.29 15.83
    foreach x {25.0 45.0 65.0 85.0 103.0} {
        via1 $x 15.715
        hb metal2 [expr {$x - 0.13}] 15.715 [expr {$x + 0.13}] [expr {$py + 1.0}]
    }

    # Place the gate drivers between the switches
    hfet mps sky130_fd_pr__pfet_01v8_hvt 1 0.15 1 8.5 $py {topc 1 botc 0}
    hfet mpg2 sky130_fd_pr__pfet_01v8_hvt 4 0.15 1 12.0 $py {topc 1 botc 0}
    hfet mns sky130_fd_pr__nfet_01v8 1 0.15 1 8.5 8.0 {topc 1 botc 0}
    hfet mnw sky130_fd_pr__nfet_01v8 6 1 1 11.0 5.5 {topc 1 botc 0}
    hfet mng2 sky130_fd_pr__nfet_01v8 4 0.15 1 15.0 5.5 {topc 1 botc 0}

    # Take the NMOS sources down to the tap
    hb metal1 8.53 [expr {$tap_low - 0.2}] 8.76 8.2
    hb metal1 11.03 [expr {$tap_low - 0.2}] 11.26 5.7
    hb metal1 15.47 [expr {$tap_low - 0.2}] 15.7 5.7

    # Take the PMOS sources up to the vdd strap
    via1 8.825 19.1
    hb metal2 8.695 19.1 8.955 [expr {$py + 6.8}]
    via1 12.325 22.0
    hb metal2 12.195 22.0 12.455 [expr {$py + 6.8}]

    # Run pdb up from the row to all four gates
    hb metal2 10.07 0.7 10.33 22.79
    foreach {x1 y} {8.72 9.405 10.07 11.905 8.9 19.63 10.07 22.63} {
        hb metal1 [expr {min($x1, 10.07)}] [expr {$y - 0.115}] [expr {max($x1, 10.33)}] [expr {$y + 0.115}]
    }
    hb metal1 10.07 11.79 11.31 12.02
    hb metal1 10.07 22.515 12.69 22.745
    foreach y {9.405 11.905 19.63 22.63} {via1 10.2 $y}

    # Join sgate from both small drivers to the small switch
    via1 9.085 8.6
    via1 9.265 18.6
    hb metal2 8.955 8.44 9.395 18.76
    hb metal2 7.385 18.45 9.395 18.75
    via1 7.515 18.6

    # Join hgate from the pull-downs and the pull-up to the main switch
    hb metal1 12.32 5.85 15.26 6.15
    via1 15.145 8.5
    hb metal2 15.015 8.5 15.275 13.65
    via1 12.765 18.6
    hb metal2 12.635 13.35 12.895 18.6
    hb metal2 12.635 13.35 17.845 13.65
    via1 17.715 13.5

    # Hold vddg at vss in power-down: pd from the row to the gate, the drain up to the small switch's drain strap
    hfet mpd sky130_fd_pr__nfet_01v8 1 0.15 1 2.5 5.5 {topc 1 botc 0}
    hb metal1 2.53 [expr {$tap_low - 0.2}] 2.76 5.7
    hb metal2 0.6 2.4 0.86 6.905
    via1 0.73 6.905
    hb metal1 0.6 6.79 3.01 7.02
    via1 3.085 6.2
    hb metal2 2.955 6.2 3.215 [expr {$py + 1.0}]

    # Bring q2 up from the row to the strong pull-down
    hb metal2 14.27 1.7 14.53 10.36
    via1 14.4 10.2
    hb metal1 14.27 9.79 15.51 10.36
}

# Header

proc draw_all {} {
    draw_row
    draw_header

    # Tie the row's ground rail to the substrate tap
    hb metal1 0.0 -0.24 27.6 0.24
    hb metal1 27.8 -0.24 28.2 4.2
    hb metal1 27.6 -0.24 28.2 0.24

    # Label the ports in the schematic's order
    port_label vdd metal2 40.0 25.0 41.0 26.0
    port_label vddg metal2 40.0 19.5 41.0 20.5
    port_label pd metal3 -0.8 2.23 -0.3 2.57
    port_label clk metal3 -0.8 1.53 -0.3 1.87
    port_label pd_hold metal3 28.1 1.53 28.6 1.87
    port_label vaon metal1 0.0 2.48 27.6 2.96
    port_label vss metal1 30.0 3.8 31.0 4.2
}

# Draw the header and write its GDS
set out [lindex $argv end]
if {[catch {
    load pavic_header
    drc off
    draw_all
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
