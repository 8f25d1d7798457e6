set core_here [file dirname [file normalize [info script]]]
foreach block {sampler cap_array ota cmfb bias} {
    source [file join $core_here $block.tcl]
}

# blocks as drawn
proc core_extent {cell} {
    load $cell
    select top cell
    return [box values]
}

# findlabel needs a box in the cell just loaded
proc core_pin_box {cell name} {
    load $cell
    box values 0 0 0 0
    if {[catch {findlabel $name} message]} {
        error "$cell has no pin $name"
    }
    return [box values]
}

load rovane_core
box values -1000um -1000um 1000um 1000um
erase *
erase labels
foreach instance [instance list children rovane_core] {
    select clear
    select cell $instance
    delete
}

# placement
# a flipped block is mirrored left to right about its own centre
proc core_place {cell instance x y {flip 0}} {
    global core_block
    set extent [core_extent $cell]
    load rovane_core
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    if {$flip} { sideways }
    identify $instance
    select clear
    select cell $instance
    set core_block($instance) [list $cell $extent [box values] $flip]
    select clear
}

proc core_pin {instance name} {
    global core_block
    lassign $core_block($instance) cell extent placed flip
    lassign $extent ex0 ey0 ex1 ey1
    lassign $placed px0 py0 px1 py1
    lassign [core_pin_box $cell $name] x0 y0 x1 y1
    load rovane_core
    set y0 [expr {$py0 + $y0 - $ey0}]
    set y1 [expr {$py0 + $y1 - $ey0}]
    if {$flip} {
        return [list [expr {$px0 + $ex1 - $x1}] $y0 [expr {$px0 + $ex1 - $x0}] $y1]
    }
    return [list [expr {$px0 + $x0 - $ex0}] $y0 [expr {$px0 + $x1 - $ex0}] $y1]
}

proc core_centre {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

# wiring: horizontal runs on metal3, vertical runs on metal4
set core_half 0.3

proc core_rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc core_via {x y} {
    core_rect metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    core_rect metal4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    core_rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc core_h {y x0 x1 {half 0.3}} {
    core_rect metal3 [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc core_v {x y0 y1 {half 0.3}} {
    core_rect metal4 [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# from a pin, straight up or down on metal4 to a metal3 track
proc core_drop {instance name y {pin_via 1}} {
    lassign [core_centre [core_pin $instance $name]] x py
    if {$pin_via} { core_via $x $py }
    core_v $x $py $y
    core_via $x $y
    return $x
}

# from a pin on a side, along metal3 to a metal4 column, then along it to y
proc core_side {instance name x y} {
    lassign [core_centre [core_pin $instance $name]] px py
    core_h $py $px $x
    core_via $x $py
    core_v $x $py $y
    core_via $x $y
    return $x
}

proc core_label {name x y {layer metal3} {port 1}} {
    box values [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $name FreeSans 0.3um 0 0 0 c $layer
    if {$port} { port make }
}

# a port on a block's own pin, repainted in the core so that the label lies on the core's metal
proc core_pin_port {instance name port} {
    set box [core_pin $instance $name]
    lassign $box x0 y0 x1 y1
    core_rect metal3 $x0 $y0 $x1 $y1
    lassign [core_centre $box] x y
    core_label $port $x $y
}

proc core_rail_via {x y} {
    foreach dx {-0.8 0.8} {
        foreach dy {-0.8 0.8} { core_via [expr {$x + $dx}] [expr {$y + $dy}] }
    }
}
# a strap reaches the rail of its side along metal3
proc core_strap {instance net rail} {
    global core_block
    lassign [core_centre [core_pin $instance $net]] x y
    lassign [lindex $core_block($instance) 2] px0 py0 px1 py1
    set edge [expr {$rail < $x ? $px0 : $px1}]
    core_h $y $rail [expr {$rail < $x ? $edge + 0.5 : $edge - 0.5}] 0.9
    core_rail_via $rail $y
}

proc core_draw {} {
    global core_block
    # floorplan
    # mirror-symmetric about x = axis: the p side on the left, the n side on the right, the array in the middle
    # with the ota below it, and the cmfb and bias below the ota
    set axis 157.5
    lassign [core_extent ota] ox0 oy0 ox1 oy1
    lassign [core_extent cap_array] ax0 ay0 ax1 ay1
    lassign [core_extent sampler] sx0 sy0 sx1 sy1
    lassign [core_extent bias] bx0 by0 bx1 by1
    lassign [core_extent cmfb] cx0 cy0 cx1 cy1
    set ota_w [expr {$ox1 - $ox0}]
    set array_w [expr {$ax1 - $ax0}]
    set sampler_w [expr {$sx1 - $sx0}]
    set bias_w [expr {$bx1 - $bx0}]

    set row_y 12.0
    set channel_y [expr {$row_y + max($by1 - $by0, $cy1 - $cy0) + 2.0}]
    set tracks {p2_b p2 p1_b p1 init init_b cmref nbias ncas ocas pcas cmc vrefn vrefp mid outn outp}
    set pitch 1.4
    set ota_y [expr {$channel_y + [llength $tracks] * $pitch + 2.0}]
    set upper_y [expr {$ota_y + $oy1 - $oy0 + 6.0}]
    set upper_track [expr {$upper_y - 3.0}]
    set array_y [expr {$upper_y + 3.0}]
    set gap 12.0

    set ota_x [expr {$axis - $ota_w / 2.0}]
    set array_x [expr {$axis - $array_w / 2.0}]
    set sampler_p_x [expr {$array_x - $gap - $sampler_w}]
    set sampler_n_x [expr {2 * $axis - $sampler_p_x - $sampler_w}]
    # the bias ends short of the ota's pins and the cmfb starts past them, so that the cmfb's side pins rise
    # through a gap that no ota pin drops into
    set bias_x [expr {$axis - 9.5 - $bias_w}]
    set cmfb_x [expr {$axis + 20.0}]

    core_place ota xota $ota_x $ota_y
    core_place cap_array xcaps $array_x $array_y
    core_place sampler xsample_p $sampler_p_x $array_y
    core_place sampler xsample_n $sampler_n_x $array_y 1
    core_place bias xbias $bias_x $row_y
    core_place cmfb xcmfb $cmfb_x $row_y

    set index 0
    foreach net $tracks {
        set track($net) [expr {$channel_y + 0.7 + $index * $pitch}]
        incr index
    }

    # summing nodes
    # each x leaves its sampler low, climbs beside the array to its pin and drops to the ota's input above the
    # ota, away from every output and clock line
    set x_column [expr {$sampler_p_x + $sampler_w + 1.5}]
    set cs_column [expr {$x_column + 5.5}]
    set cf_column [expr {$x_column + 8.5}]
    foreach {side sampler input flip} {p xsample_p inn 0 n xsample_n inp 1} {
        set mirror [expr {$flip ? -1 : 1}]
        set column [expr {$flip ? 2 * $axis - $x_column : $x_column}]
        lassign [core_centre [core_pin xcaps x$side]] px py
        core_h $py $px $column
        core_via $column $py
        lassign [core_centre [core_pin $sampler x]] sx sy
        core_h $sy $sx $column
        core_via $column $sy
        core_v $column $py $upper_track
        core_via $column $upper_track
        # the ota's inp pin already carries its own via to metal4
        set drop [core_drop xota $input $upper_track [expr {$input eq "inn"}]]
        core_h $upper_track $column $drop
        core_label x$side [expr {($column + $drop) / 2.0}] $upper_track metal3 0

        foreach {net pin columnx} [list cs$side csb $cs_column cf$side cfb $cf_column] {
            set cx [expr {$flip ? 2 * $axis - $columnx : $columnx}]
            lassign [core_centre [core_pin $sampler $pin]] sx sy
            lassign [core_centre [core_pin xcaps $net]] ax ay
            core_h $sy $sx $cx
            core_via $cx $sy
            core_v $cx $sy $ay
            core_via $cx $ay
            core_h $ay $cx $ax
            if {$pin eq "csb"} { core_label $net [expr {($cx + $ax) / 2.0}] $ay }
        }
    }

    # output and reference channel
    # each sampler's pins drop to the channel below the ota, the ota's outputs join the drops from its sides,
    # and the cmfb and bias reach up from below
    foreach {sampler flip own cross} {xsample_p 0 outp outn xsample_n 1 outn outp} {
        set out_x [core_drop $sampler out $track($own)]
        core_drop $sampler out_cross $track($cross)
        foreach net {mid vrefp vrefn} { core_drop $sampler $net $track($net) }
        lassign [core_centre [core_pin xota $own]] px py
        core_h $py $px $out_x
        core_via $out_x $py
        set reach($own) $out_x
        set reach_cross($cross) [lindex [core_centre [core_pin $sampler out_cross]] 0]
    }

    foreach net {cmc outp outn} { set cmfb_reach($net) [core_drop xcmfb $net $track($net)] }
    foreach net {nbias ncas ocas pcas cmref} { set bias_pin($net) [core_drop xbias $net $track($net)] }
    foreach net {cmc vrefn nbias ncas ocas pcas init init_b} { set ota_pin($net) [core_drop xota $net $track($net)] }

    # the cmfb's side pins rise through the gap between the bias and the cmfb
    set gap_x [expr {$axis + 9.0}]
    foreach net {p2 p1 init vrefp vrefn cmref p1_b p2_b} {
        set side_x($net) [core_side xcmfb $net $gap_x $track($net)]
        set gap_x [expr {$gap_x + 1.3}]
    }

    # clocks
    # one bus above the samplers and the array; the lines that the cmfb and the ota need come down outside the
    # p-side sampler
    set bus_y [expr {$array_y + $ay1 - $ay0 + 3.0}]
    set clocks {p1 p1_b p1e p1e_b p2 p2_b init init_b}
    set index 0
    foreach net $clocks {
        set bus($net) [expr {$bus_y + $index * $pitch}]
        incr index
    }
    set outer_x [expr {$sampler_p_x - 5.0}]
    foreach net $clocks {
        set p_x [core_drop xsample_p $net $bus($net)]
        set n_x [core_drop xsample_n $net $bus($net)]
        set start $p_x
        if {[info exists track($net)]} {
            core_via $outer_x $bus($net)
            core_v $outer_x $bus($net) $track($net)
            core_via $outer_x $track($net)
            set clock_column($net) $outer_x
            set start $outer_x
            set outer_x [expr {$outer_x - 1.3}]
        }
        core_h $bus($net) $start $n_x
        core_label $net [expr {($p_x + $n_x) / 2.0}] $bus($net)
    }

    # channel tracks, each from its leftmost reach to its rightmost
    foreach net $tracks {
        set ends {}
        foreach table {reach reach_cross cmfb_reach bias_pin ota_pin side_x clock_column} {
            if {[info exists ${table}($net)]} { lappend ends [set ${table}($net)] }
        }
        if {$net in {mid vrefp vrefn}} {
            foreach sampler {xsample_p xsample_n} {
                lappend ends [lindex [core_centre [core_pin $sampler $net]] 0]
            }
        }
        set low [tcl::mathfunc::min {*}$ends]
        set high [tcl::mathfunc::max {*}$ends]
        core_h $track($net) $low $high
        if {$net in {mid vrefp vrefn outp outn}} { core_label $net [expr {($low + $high) / 2.0}] $track($net) }
    }

    # inputs and mode
    core_pin_port xsample_p vin vinp
    core_pin_port xsample_n vin vinn
    core_pin_port xbias fast fast

    # supply rails
    # vss and vdd rails on metal4 down both sides, joined below the bottom row; each block's straps reach out
    set rail_vss [expr {$outer_x - 4.0}]
    set rail_vdd [expr {$rail_vss - 4.0}]
    set rail_top [expr {$bus_y + [llength $clocks] * $pitch + 2.0}]
    set rail_bottom 2.0
    foreach {net x} [list vss $rail_vss vdd $rail_vdd] {
        foreach rail [list $x [expr {2 * $axis - $x}]] {
            core_v $rail $rail_bottom $rail_top 1.5
        }
    }
    core_h [expr {$rail_bottom + 1.5}] $rail_vss [expr {2 * $axis - $rail_vss}] 1.5
    core_h [expr {$rail_bottom + 6.5}] $rail_vdd [expr {2 * $axis - $rail_vdd}] 1.5
    foreach {net x y} [list vss $rail_vss [expr {$rail_bottom + 1.5}] vdd $rail_vdd [expr {$rail_bottom + 6.5}]] {
        core_rail_via $x $y
        core_rail_via [expr {2 * $axis - $x}] $y
    }

    foreach net {vss vdd} {
        set rail [set rail_$net]
        set mirror [expr {2 * $axis - $rail}]
        core_strap xsample_p $net $rail
        core_strap xsample_n $net $mirror
        core_strap xota $net $rail
        core_strap xota $net $mirror
        core_strap xbias $net $rail
        core_strap xcmfb $net $mirror
    }
    core_label vss $rail_vss [expr {$rail_top - 1.0}] metal4
    core_label vdd $rail_vdd [expr {$rail_top - 1.0}] metal4
}

core_draw
save rovane_core
