# PAVIC comparator and reset switch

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
proc cmp_fet {name model width length cx edge pads} {
    global cmp_origin cmp_geo
    set pfet [string match *pfet* $model]
    set top [expr {$pfet ? $pads eq "out" : $pads eq "gap"}]
    set cell [magic::gencell_makecell sky130::$model w $width l $length nf 1 guard 0 \
                  topc $top botc [expr {!$top}]]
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
proc cmp_drop {name side y {end gap}} {
    set y0 [cmp_tap $name $side $end]
    cmp_lane [cmp_x $name $side] $y0 $y
}

# Join the facing stripes of a column's pfet and nfet across the channel
proc cmp_join {pfet nfet side} {
    set y1 [cmp_tap $pfet $side]
    set y2 [cmp_tap $nfet $side]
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

    # Set channel tracks, top down; blocks side by side reuse a height
    set ck 10.6; set la 9.9; set lb 9.2; set pb 8.5; set pa 7.8; set tail 7.1
    set shield 6.4; set x2 5.7; set x1 5.0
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

    # Place the reset switch next to the fg landing
    cmp_fet tgp sky130_fd_pr__pfet_01v8_lvt 1 1 $tg $prow_front out
    cmp_fet tgn sky130_fd_pr__nfet_01v8_lvt 2 0.15 $tg $nrow out
    foreach device {tgp tgn} {
        cmp_drop $device l $fg
        cmp_via2 [cmp_x $device l] $fg
        cmp_drop $device r $x1
        cmp_via2 [cmp_x $device r] $x1
    }
    cmp_via1 $tg $cmp_geo(tgp,pad) h
    cmp_lane $tg $cmp_geo(tgp,pad) $top_edge
    cmp_via1 $tg $cmp_geo(tgn,pad) h
    cmp_lane $tg 0.0 $cmp_geo(tgn,pad)

    # Land fg on met4 at the left edge
    cmp_box metal4 0.0 [expr {$fg - 0.5}] 1.0 [expr {$fg + 0.5}]
    cmp_via3 0.5 $fg

    # Interleave the inv1 units with inv2 about the centre column
    foreach cx $front unit {inv1a inv1b inv2 inv1c inv1d} {
        cmp_fet p$unit sky130_fd_pr__pfet_01v8 2.7 0.15 $cx $prow_front gap
        cmp_fet n$unit sky130_fd_pr__nfet_01v8 0.9 0.15 $cx $nrow gap
        cmp_rail p$unit r
        cmp_rail n$unit r
        cmp_bar r p$unit n$unit
        if {$unit eq "inv2"} {
            cmp_join p$unit n$unit l
            cmp_stack [cmp_x p$unit r] $x1
            cmp_via2 [cmp_x p$unit l] $x2
        } else {
            cmp_stack [cmp_x p$unit r] $fg
            cmp_drop p$unit l $x1_upper out
            cmp_drop n$unit l $x1_lower out
        }
    }
    cmp_track $fg 0.5 [cmp_x pinv1d r]

    # The inv1 drains are collected above and below the rows, so that no x1
    # wire runs beside an fg gate bar in the channel (Miller capacitance).
    cmp_tap tgp r out
    cmp_lane [cmp_x tgp r] $cmp_geo(tgp,top) $x1_upper
    cmp_box metal2 [expr {[cmp_x tgp r] - 0.13}] [expr {$x1_upper - 0.13}] \
        [expr {[cmp_x pinv1d l] + 0.13}] [expr {$x1_upper + 0.13}]
    cmp_via1 [cmp_x tgn r] $x1_lower
    cmp_box metal2 [expr {[cmp_x tgn r] - 0.13}] [expr {$x1_lower - 0.13}] \
        [expr {[cmp_x ninv1d l] + 0.13}] [expr {$x1_lower + 0.13}]

    # Place the latch input pair A B B A in its own ring, under the precharge
    # devices. Mina and Minb are each drawn as two 1 um halves, which LVS
    # merges back into the schematic's 2 um devices.
    foreach cx $quad pre {prc pra prb prd} input {ina1 inb1 inb2 ina2} {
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
    foreach nfet {taila tailb} {
        cmp_bar r "" $nfet $ck
        cmp_stack [cmp_x $nfet r] $ck
    }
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
        nwidth {1 0.42 0.42 0.42 0.42} length {0.15 0.15 0.5 0.5 0.5} {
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
    cmp_via2 [cmp_x pdl5 l] $ck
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
    cmp_track $ck [cmp_x prc r] [cmp_x pdl5 l]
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
