load ota

set ota_axis 57.5
set ota_width 115.0
set ota_height 126.1

proc ota_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]um
}

proc ota_mirror {x} {
    global ota_width
    return [expr {$ota_width - $x}]
}

proc ota_rect {layer x1 y1 x2 y2} {
    box [ota_um $x1] [ota_um $y1] [ota_um $x2] [ota_um $y2]
    paint $layer
}

# same rectangle on the mirrored side
proc ota_rect_pair {layer x1 y1 x2 y2} {
    ota_rect $layer $x1 $y1 $x2 $y2
    ota_rect $layer [ota_mirror $x2] $y1 [ota_mirror $x1] $y2
}

proc ota_label {name layer x1 y1 x2 y2} {
    box [ota_um $x1] [ota_um $y1] [ota_um $x2] [ota_um $y2]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc ota_level {y low high} {
    return [list [expr {$y + $low}] [expr {$y + $high}]]
}

proc ota_bus {x1 x2 level} {
    ota_rect metal3 $x1 [lindex $level 0] $x2 [lindex $level 1]
}

proc ota_bus_pair {x1 x2 level} {
    ota_rect_pair metal3 $x1 [lindex $level 0] $x2 [lindex $level 1]
}

# place a device and keep its strips, gate bar and via range in cell um
proc ota_fet {name type w l nf x y {gate top} {lift 0} {cover 85}} {
    global ota_device
    set y [expr {$y + $lift}]
    set params [list w $w l $l nf $nf conn_gates 1]
    if {$gate eq "top"} {
        lappend params topc 1 botc 0
    } else {
        lappend params topc 0 botc 1
    }
    # full-length source and drain vias reach within 0.15 um of the gate bar on long gates
    if {$l >= 0.42} {
        lappend params viasrc +$cover viadrn +$cover
    }
    box [ota_um $x] [ota_um $y] [ota_um $x] [ota_um $y]
    magic::gencell sg13g2::sg13_lv_$type $name {*}[dict merge [sg13g2::sg13_lv_${type}_defaults] $params]
    select cell $name
    move to [ota_um $x] [ota_um $y]
    select clear

    set pitch [expr {$l + 0.38}]
    if {$type eq "nmos"} {
        set offset 0.15
        set diff_low [expr {$gate eq "top" ? 0.18 : 0.37}]
        set bar [expr {$w + 0.255}]
    } else {
        set offset 0.46
        set diff_low 0.31
        set bar [expr {$w + 0.385}]
    }
    if {$gate eq "bot"} {
        set bar 0.005
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + $offset + $k * $pitch}]
    }
    set diff_high [expr {$diff_low + $w}]
    if {$l >= 0.42} {
        set middle [expr {($diff_low + $diff_high) / 2.0}]
        set via_height [expr {$w - 0.15}]
        set strip_low [expr {$middle - ($via_height - 0.19) / 2.0 - 0.045}]
        set strip_high [expr {$strip_low + $cover / 100.0 * $via_height + 0.09}]
    } else {
        set strip_low [expr {$diff_low + 0.135}]
        set strip_high [expr {$diff_high - 0.135}]
    }
    set ota_device($name,strips) $strips
    set ota_device($name,via_low) [expr {$y + $strip_low + 0.05}]
    set ota_device($name,via_high) [expr {$y + $strip_high - 0.05}]
    set ota_device($name,bar_low) [expr {$y + $bar}]
    set ota_device($name,bar_high) [expr {$y + $bar + 0.29}]
    set ota_device($name,gate) $gate
}

# one strip to a metal3 bus
proc ota_strip {name index level} {
    global ota_device
    set x [lindex $ota_device($name,strips) $index]
    set low [expr {max([lindex $level 0] + 0.06, $ota_device($name,via_low))}]
    set high [expr {min([lindex $level 1] - 0.06, $ota_device($name,via_high))}]
    ota_rect via2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# drains are the even strips, sources the odd ones
proc ota_source_drain {name terminal level} {
    global ota_device
    set first [expr {$terminal eq "drain" ? 0 : 1}]
    set count [llength $ota_device($name,strips)]
    for {set k $first} {$k < $count} {incr k 2} {
        ota_strip $name $k $level
    }
}

# gate bar to a metal3 bus through a metal2 stub
proc ota_gate {name level} {
    global ota_device
    lassign $level low high
    set strips $ota_device($name,strips)
    set middle [expr {([lindex $strips 0] + [lindex $strips end]) / 2.0}]
    set bar_low $ota_device($name,bar_low)
    set bar_high $ota_device($name,bar_high)
    ota_rect metal2 [lindex $strips 0] $bar_low [lindex $strips end] $bar_high
    if {$ota_device($name,gate) eq "top"} {
        ota_rect metal2 [expr {$middle - 0.15}] [expr {$bar_low + 0.05}] [expr {$middle + 0.15}] $high
    } else {
        ota_rect metal2 [expr {$middle - 0.15}] $low [expr {$middle + 0.15}] [expr {$bar_high - 0.05}]
    }
    ota_rect via2 [expr {$middle - 0.1}] [expr {$low + 0.06}] [expr {$middle + 0.1}] [expr {$high - 0.06}]
}

# metal4 line and its landings on metal3 buses
proc ota_line {x low high {half_width 0.3}} {
    ota_rect metal4 [expr {$x - $half_width}] $low [expr {$x + $half_width}] $high
}

proc ota_landing {x level {half_width 0.3}} {
    lassign $level low high
    ota_rect via3 [expr {$x - $half_width + 0.1}] [expr {$low + 0.06}] [expr {$x + $half_width - 0.1}] [expr {$high - 0.06}]
}

proc ota_ptap {left right y} {
    ota_rect psd $left $y $right [expr {$y + 0.6}]
    ota_rect psc [expr {$left + 0.15}] [expr {$y + 0.15}] [expr {$right - 0.15}] [expr {$y + 0.45}]
    ota_rect metal1 $left [expr {$y + 0.05}] $right [expr {$y + 0.55}]
}

proc ota_ntap {left right y} {
    ota_rect nsd $left $y $right [expr {$y + 0.6}]
    ota_rect nsc [expr {$left + 0.15}] [expr {$y + 0.15}] [expr {$right - 0.15}] [expr {$y + 0.45}]
    ota_rect metal1 $left [expr {$y + 0.05}] $right [expr {$y + 0.55}]
}

# strip down to the tie row below the device
proc ota_tie_strip {name index tie} {
    global ota_device
    set x [lindex $ota_device($name,strips) $index]
    ota_rect metal1 [expr {$x - 0.13}] [expr {$tie + 0.1}] [expr {$x + 0.13}] [expr {$ota_device($name,via_low) + 0.3}]
}

# shorted dummy: strips and gate joined on metal2
proc ota_short {name} {
    global ota_device
    set strips $ota_device($name,strips)
    ota_rect metal2 [expr {[lindex $strips 0] - 0.1}] [expr {$ota_device($name,via_low) - 0.05}] \
        [expr {[lindex $strips 1] + 0.1}] $ota_device($name,bar_high)
}

# dummies at both ends of a row, given the left one's place
proc ota_dummies {name type w l x y tie} {
    set width [expr {$l + 0.38 + ($type eq "nmos" ? 0.3 : 0.92)}]
    foreach side {a b} place [list $x [ota_mirror [expr {$x + $width}]]] {
        ota_fet ${name}_$side $type $w $l 1 $place $y
        ota_short ${name}_$side
        ota_tie_strip ${name}_$side 0 $tie
    }
}

proc ota_draw {} {
    global ota_axis ota_width ota_height ota_device
    set axis $ota_axis
    set width $ota_width
    set height $ota_height

    # substrate ring
    ota_rect psd 0 0 $width 0.8
    ota_rect psd 0 [expr {$height - 0.8}] $width $height
    ota_rect psd 0 0 0.8 $height
    ota_rect psd [expr {$width - 0.8}] 0 $width $height
    ota_rect metal1 0 0 $width 0.8
    ota_rect metal1 0 [expr {$height - 0.8}] $width $height
    ota_rect metal1 0 0 0.8 $height
    ota_rect metal1 [expr {$width - 0.8}] 0 $width $height
    ota_rect psc 0.2 0.2 [expr {$width - 0.2}] 0.6
    ota_rect psc 0.2 [expr {$height - 0.6}] [expr {$width - 0.2}] [expr {$height - 0.2}]
    ota_rect psc 0.2 0.8 0.6 [expr {$height - 0.8}]
    ota_rect psc [expr {$width - 0.6}] 0.8 [expr {$width - 0.2}] [expr {$height - 0.8}]

    # supply straps and trunks
    set vss_strap {1.8 4.8}
    set vdd_strap {5.4 8.4}
    ota_bus 0 $width $vss_strap
    ota_bus 0 $width $vdd_strap
    ota_rect_pair via1 0.1 2.0 0.7 4.6
    ota_rect_pair via2 0.1 2.0 0.7 4.6
    ota_rect_pair metal4 1.2 1.8 3.2 112.5
    ota_rect_pair via3 1.4 1.95 3.0 4.65
    ota_rect_pair metal4 3.7 5.4 5.7 88.6
    ota_rect_pair via3 3.9 5.55 5.5 8.25

    # second-stage sinks and drivers
    set y 10.4
    set tie 9.2
    ota_ptap 0.8 [expr {$width - 0.8}] $tie
    ota_fet xh12a nmos 5 0.13 8 37.96 $y
    ota_fet xm12a nmos 4 0.25 12 43.14 $y
    ota_fet xm12b nmos 4 0.25 12 64.0 $y
    ota_fet xh12b nmos 5 0.13 8 72.66 $y
    ota_fet xdh2 nmos 2 0.13 1 53.1 $y
    ota_fet xdr2 nmos 2 0.13 1 61.09 $y
    ota_dummies xdummy_h12 nmos 5 0.13 36.55 $y $tie
    ota_dummies xdummy_m12 nmos 4 0.25 51.6 $y $tie
    set sink_lower [ota_level $y 0.45 1.9]
    set sink_upper [ota_level $y 2.25 3.95]
    set sink_run [ota_level $y 5.95 6.45]
    set sink_cmc [ota_level $y 6.75 7.25]
    set sink_init [ota_level $y 7.55 8.05]
    set sink_init_b [ota_level $y 8.35 8.85]
    ota_bus_pair 1.2 42.34 $sink_lower
    ota_bus_pair 43.14 51.0 $sink_lower
    ota_bus_pair 37.96 51.0 $sink_upper
    foreach side {a b} {
        ota_source_drain xh12$side source $sink_lower
        ota_source_drain xh12$side drain $sink_upper
        ota_source_drain xm12$side drain $sink_lower
        ota_source_drain xm12$side source $sink_upper
    }
    ota_landing 2.2 $sink_lower 1.0
    ota_landing [ota_mirror 2.2] $sink_lower 1.0
    ota_bus 37.96 77.04 $sink_run
    ota_bus 43.14 71.86 $sink_cmc
    ota_bus 60.5 62.0 $sink_init
    ota_bus 53.2 54.5 $sink_init_b
    foreach side {a b} {
        ota_gate xh12$side $sink_run
        ota_gate xm12$side $sink_cmc
    }
    ota_gate xdr2 $sink_init
    ota_gate xdh2 $sink_init_b
    ota_bus 52.2 53.4 $sink_lower
    ota_strip xdh2 0 $sink_lower
    ota_bus 61.05 62.8 $sink_lower
    ota_strip xdr2 0 $sink_lower
    ota_tie_strip xdh2 1 $tie
    ota_tie_strip xdr2 1 $tie

    # second-stage cascodes, outputs to the side pins
    set y 21.2
    set tie 20.0
    ota_ptap 0.8 [expr {$width - 0.8}] $tie
    ota_fet xm13a nmos 5 0.5 48 14.21 $y
    ota_fet xm13b nmos 5 0.5 48 58.25 $y
    ota_dummies xdummy_m13 nmos 5 0.5 12.43 $y $tie
    set output_lower [ota_level $y 0.45 2.3]
    set output_upper [ota_level $y 2.7 4.4]
    set output_ocas [ota_level $y 5.95 6.45]
    ota_bus_pair 0 56.75 $output_lower
    ota_bus_pair 14.21 56.75 $output_upper
    ota_bus 14.21 100.79 $output_ocas
    foreach side {a b} {
        ota_source_drain xm13$side drain $output_lower
        ota_source_drain xm13$side source $output_upper
        ota_gate xm13$side $output_ocas
    }
    ota_label outp metal3 0.1 [lindex $output_lower 0] 1.3 [lindex $output_lower 1]
    ota_label outn metal3 [expr {$width - 1.3}] [lindex $output_lower 0] [expr {$width - 0.1}] [lindex $output_lower 1]

    # s11 between the rows
    foreach x {46.5 68.5} {
        ota_line $x [lindex $sink_lower 0] [lindex $output_upper 1] 0.5
        ota_landing $x $sink_lower 0.5
        ota_landing $x $output_upper 0.5
    }

    # miller capacitors and nulling resistors
    # the generator stops cmim at 30 um a side unless wmax and lmax are raised
    set cap_bottom 29.3
    set cap_top [expr {$cap_bottom + 39.5}]
    foreach name {xcca xccb} x {12.2 63.3} {
        box [ota_um $x] [ota_um $cap_bottom] [ota_um $x] [ota_um $cap_bottom]
        magic::gencell sg13g2::cap_cmim $name {*}[dict merge [sg13g2::cap_cmim_defaults] {w 38.3 l 38.3 wmax 40 lmax 40}]
        select cell $name
        move to [ota_um $x] [ota_um $cap_bottom]
        select clear
    }
    set res_bottom 29.8
    foreach name {xrza xrzb} x {8.0 105.0} {
        box [ota_um $x] [ota_um $res_bottom] [ota_um $x] [ota_um $res_bottom]
        magic::gencell sg13g2::rppd $name {*}[dict merge [sg13g2::rppd_defaults] {w 2 l 4 guard 0 bar 0}]
        select cell $name
        move to [ota_um [expr {$x - 0.2}]] [ota_um [expr {$res_bottom - 0.18}]]
        select clear
    }

    # resistor ends: za to the bottom plate, the other to the output line
    set y $res_bottom
    ota_rect_pair metal3 8.07 $y 9.93 [expr {$y + 0.38}]
    ota_rect_pair via2 8.3 [expr {$y + 0.07}] 9.7 [expr {$y + 0.31}]
    ota_rect_pair via3 8.3 [expr {$y + 0.07}] 9.7 [expr {$y + 0.31}]
    ota_rect_pair metal4 8.07 [expr {$y - 0.1}] 11.8 [expr {$y + 1.1}]
    ota_rect_pair metal5 10.7 [expr {$y + 0.1}] 12.4 [expr {$y + 1.1}]
    ota_rect_pair via4 10.9 [expr {$y + 0.25}] 11.6 [expr {$y + 0.95}]
    set y [expr {$res_bottom + 4.49}]
    ota_rect_pair metal3 8.07 $y 9.93 [expr {$y + 0.37}]
    ota_rect_pair via2 8.3 [expr {$y + 0.07}] 9.7 [expr {$y + 0.3}]
    ota_rect_pair via3 8.3 [expr {$y + 0.07}] 9.7 [expr {$y + 0.3}]
    ota_rect_pair metal4 6.3 [expr {$y - 0.05}] 9.93 [expr {$y + 0.42}]

    # top plates up from the o1 lines
    ota_rect_pair metal6 32.1 [expr {$cap_top - 1.3}] 33.9 [expr {$cap_top + 2.7}]
    ota_rect_pair metal5 32.2 [expr {$cap_top + 0.8}] 33.8 [expr {$cap_top + 2.6}]
    ota_rect_pair via5 32.4 [expr {$cap_top + 1.0}] 33.6 [expr {$cap_top + 2.4}]
    ota_rect_pair via4 32.6 [expr {$cap_top + 1.1}] 33.4 [expr {$cap_top + 2.3}]

    # second-stage drivers outside, their switches inside
    set well_bottom 70.2
    set y 72.2
    set tie 71.0
    ota_ntap 3.5 [expr {$width - 3.5}] $tie
    ota_fet xm9a pmos 5 0.25 44 10.27 $y
    ota_fet xh9a pmos 5 0.13 32 39.51 $y
    ota_fet xh9b pmos 5 0.13 32 58.25 $y
    ota_fet xm9b pmos 5 0.25 44 76.09 $y
    ota_dummies xdummy_m9 pmos 5 0.25 8.42 $y $tie
    set driver_lower [ota_level $y 0.55 2.6]
    set driver_upper [ota_level $y 3.0 5.1]
    set driver_gate [ota_level $y 6.05 6.55]
    ota_bus_pair 6.3 38.91 $driver_lower
    ota_bus 39.51 75.49 $driver_lower
    ota_bus_pair 10.27 56.75 $driver_upper
    ota_bus_pair 10.27 38.91 $driver_gate
    ota_bus 39.51 75.49 $driver_gate
    foreach side {a b} {
        ota_source_drain xm9$side drain $driver_lower
        ota_source_drain xm9$side source $driver_upper
        ota_gate xm9$side $driver_gate
        ota_source_drain xh9$side source $driver_lower
        ota_source_drain xh9$side drain $driver_upper
        ota_gate xh9$side $driver_gate
    }

    # outputs down to the cascodes, past the resistors
    foreach x {6.9 108.1} {
        ota_line $x [lindex $output_lower 0] [lindex $driver_lower 1] 0.6
        ota_landing $x $output_lower 0.6
        ota_landing $x $driver_lower 0.6
    }

    # first-stage loads
    set y 80.8
    set tie 79.6
    ota_ntap 3.5 [expr {$width - 3.5}] $tie
    ota_fet xm8a pmos 4 0.25 20 28.91 $y
    ota_fet xm7a pmos 4 0.25 20 43.23 $y
    ota_fet xm7b pmos 4 0.25 20 58.25 $y
    ota_fet xm8b pmos 4 0.25 20 72.57 $y
    ota_dummies xdummy_m8 pmos 4 0.25 27.06 $y $tie
    set load_lower [ota_level $y 0.55 2.2]
    set load_upper [ota_level $y 2.6 4.1]
    set load_o1a [ota_level $y 5.05 5.55]
    set load_o1b [ota_level $y 5.85 6.35]
    ota_bus 3.7 [expr {$width - 3.7}] $load_lower
    ota_bus_pair 28.91 56.75 $load_upper
    ota_bus 28.91 86.09 $load_o1a
    ota_bus 28.91 86.09 $load_o1b
    foreach name {xm8a xm7a xm7b xm8b} {
        ota_source_drain $name source $load_lower
        ota_source_drain $name drain $load_upper
    }
    ota_gate xm7a $load_o1a
    ota_gate xm7b $load_o1a
    ota_gate xm8a $load_o1b
    ota_gate xm8b $load_o1b
    ota_landing 4.7 $load_lower 1.0
    ota_landing [ota_mirror 4.7] $load_lower 1.0

    # vdd down to the switches
    foreach x {44.0 49.0 66.0 71.0} {
        ota_line $x [lindex $driver_lower 0] [lindex $load_lower 1] 0.75
        ota_landing $x $driver_lower 0.75
        ota_landing $x $load_lower 0.75
    }

    # first-stage pmos cascodes, hold-off switch and drivers
    set y 89.2
    set tie 88.0
    ota_ntap 3.5 [expr {$width - 3.5}] $tie
    ota_fet xm5a pmos 8 0.5 20 32.48 $y
    ota_fet xm5b pmos 8 0.5 20 64.0 $y
    ota_dummies xdummy_m5 pmos 8 0.5 30.38 $y $tie
    ota_fet xdh1 pmos 4 0.13 1 52.0 $y
    ota_fet xdr1 pmos 4 0.13 1 61.57 $y
    # the switch sits 2 um up so that its strips reach the o1 buses
    ota_fet xho1p pmos 1 0.13 1 56.785 $y top 2.0
    set pcascode_lower [ota_level $y 0.55 2.05]
    set pcascode_upper [ota_level $y 2.45 3.7]
    # the gate buses clear the 8 um cascode fingers
    set pcascode_pcas [ota_level $y 9.05 9.55]
    set pcascode_init [ota_level $y 9.85 10.35]
    set pcascode_init_b [ota_level $y 10.65 11.15]
    ota_bus_pair 32.48 51.0 $pcascode_lower
    ota_bus_pair 32.48 57.35 $pcascode_upper
    ota_bus 32.48 82.52 $pcascode_pcas
    ota_bus 60.5 63.2 $pcascode_init
    ota_bus 51.9 58.0 $pcascode_init_b
    foreach side {a b} {
        ota_source_drain xm5$side source $pcascode_lower
        ota_source_drain xm5$side drain $pcascode_upper
        ota_gate xm5$side $pcascode_pcas
    }
    ota_strip xho1p 0 $pcascode_upper
    ota_strip xho1p 1 $pcascode_upper
    ota_gate xho1p $pcascode_init_b
    ota_gate xdh1 $pcascode_init_b
    ota_gate xdr1 $pcascode_init
    ota_bus 52.2 52.9 $pcascode_lower
    ota_strip xdh1 0 $pcascode_lower
    ota_bus 61.85 62.8 $pcascode_lower
    ota_strip xdr1 0 $pcascode_lower
    ota_tie_strip xdh1 1 $tie
    ota_tie_strip xdr1 1 $tie
    ota_rect nwell 3.0 $well_bottom [expr {$width - 3.0}] [expr {$y + 9.1}]

    # ntap rows to the vdd trunks
    foreach tie {71.0 79.6 88.0} {
        foreach via {via1 via2 via3} {
            ota_rect_pair $via 3.9 [expr {$tie + 0.1}] 5.5 [expr {$tie + 0.5}]
        }
    }

    # s5 between the rows
    foreach x {34.5 80.5} {
        ota_line $x [lindex $load_upper 0] [lindex $pcascode_lower 1] 0.5
        ota_landing $x $load_upper 0.5
        ota_landing $x $pcascode_lower 0.5
    }

    # first-stage nmos cascodes, cascode bias replica, hold-off switch
    set y 102.0
    set tie 100.8
    ota_ptap 0.8 [expr {$width - 0.8}] $tie
    ota_fet xm3a nmos 4 0.5 24 30.08 $y
    ota_fet xm3b nmos 4 0.5 24 63.5 $y
    ota_dummies xdummy_m3 nmos 4 0.5 28.3 $y $tie
    ota_fet xmca nmos 2 0.5 1 53.4 $y
    ota_fet xmcb nmos 1 3.3 1 58.6 $y top 0 60
    ota_fet xho1n nmos 1 0.13 1 57.095 $y top 2.0
    set ncascode_lower [ota_level $y 0.45 1.85]
    set ncascode_upper [ota_level $y 2.2 3.55]
    set ncascode_ncas [ota_level $y 4.95 5.45]
    set ncascode_init [ota_level $y 5.75 6.25]
    ota_bus_pair 30.08 51.5 $ncascode_lower
    ota_bus_pair 30.08 57.35 $ncascode_upper
    ota_bus 30.08 84.92 $ncascode_ncas
    ota_bus 57.2 61.6 $ncascode_init
    foreach side {a b} {
        ota_source_drain xm3$side source $ncascode_lower
        ota_source_drain xm3$side drain $ncascode_upper
        ota_gate xm3$side $ncascode_ncas
    }
    ota_strip xho1n 0 $ncascode_upper
    ota_strip xho1n 1 $ncascode_upper
    ota_gate xho1n $ncascode_init
    ota_gate xmca $ncascode_ncas
    ota_gate xmcb $ncascode_ncas
    ota_rect metal2 53.45 [expr {$y + 1.9}] 53.75 [expr {$y + 2.545}]
    ota_bus 54.3 58.9 $ncascode_lower
    ota_strip xmca 1 $ncascode_lower
    ota_strip xmcb 0 $ncascode_lower
    ota_bus 62.25 63.05 $ncascode_lower
    ota_strip xmcb 1 $ncascode_lower
    # the shortened strips of the long replica gate are under the metal2 minimum area
    foreach x $ota_device(xmcb,strips) {
        ota_rect metal2 [expr {$x - 0.15}] [expr {$ota_device(xmcb,via_low) - 0.05}] \
            [expr {$x + 0.15}] [expr {$ota_device(xmcb,via_high) + 0.05}]
    }

    # o1 from the cascodes down to the capacitor top plates
    foreach x {33.0 82.0} load [list $load_o1a $load_o1b] {
        ota_line $x [expr {$cap_top + 0.8}] [lindex $ncascode_upper 1] 0.5
        ota_landing $x $ncascode_upper 0.5
        ota_landing $x $pcascode_upper 0.5
        ota_landing $x $driver_gate 0.5
        ota_landing $x $load 0.5
    }

    # tail
    set y 110.2
    ota_ptap 0.8 [expr {$width - 0.8}] [expr {$y - 1.2}]
    foreach name {xmt_a1 xmt_a2 xmt_b2 xmt_b1} x {5.87 31.61 58.25 83.99} {
        ota_fet $name nmos 5 1 18 $x $y
    }
    set tail_lower [ota_level $y 0.45 2.3]
    set tail_upper [ota_level $y 2.7 4.4]
    set tail_nbias [ota_level $y 5.95 6.45]
    ota_bus_pair 1.2 56.75 $tail_lower
    ota_bus_pair 5.87 56.75 $tail_upper
    ota_bus 5.87 109.13 $tail_nbias
    foreach name {xmt_a1 xmt_a2 xmt_b2 xmt_b1} {
        ota_source_drain $name source $tail_lower
        ota_source_drain $name drain $tail_upper
        ota_gate $name $tail_nbias
    }
    ota_landing 2.2 $tail_lower 1.0
    ota_landing [ota_mirror 2.2] $tail_lower 1.0

    # input pair interleaved a b a b, keep-alive pair at the ends, dummies outside
    set y 118.2
    set pitch 1.3
    set first [expr {$axis - (26 * $pitch - 0.32) / 2.0}]
    for {set i 0} {$i < 26} {incr i} {
        set side [expr {$i % 2 ? "b" : "a"}]
        ota_fet xm1${side}_$i nmos 4 0.3 1 [expr {$first + $i * $pitch}] $y
    }
    set keep [expr {$first - 0.6 - 2.34}]
    ota_fet xka_a nmos 4 0.3 3 $keep $y bot
    ota_fet xka_b nmos 4 0.3 3 [ota_mirror [expr {$keep + 2.34}]] $y bot
    set dummy [expr {$keep - 0.6 - 0.98}]
    ota_fet xdummy_a nmos 4 0.3 1 $dummy $y
    ota_fet xdummy_b nmos 4 0.3 1 [ota_mirror [expr {$dummy + 0.98}]] $y
    set pair_tail [ota_level $y 0.6 1.6]
    set pair_d1a [ota_level $y 1.85 2.7]
    set pair_d1b [ota_level $y 2.95 3.95]
    set pair_inp [ota_level $y 4.95 5.35]
    set pair_inn [ota_level $y 6.15 6.55]
    set pair_vrefn [ota_level $y -1.2 -0.7]
    foreach level [list $pair_tail $pair_d1a $pair_d1b $pair_vrefn] {
        ota_bus $keep [ota_mirror $keep] $level
    }
    ota_bus $first [ota_mirror $first] $pair_inp
    ota_bus $first [ota_mirror $first] $pair_inn
    for {set i 0} {$i < 26} {incr i} {
        if {$i % 2} {
            ota_source_drain xm1b_$i drain $pair_d1b
            ota_gate xm1b_$i $pair_inn
            ota_source_drain xm1b_$i source $pair_tail
        } else {
            ota_source_drain xm1a_$i drain $pair_d1a
            ota_gate xm1a_$i $pair_inp
            ota_source_drain xm1a_$i source $pair_tail
        }
    }
    ota_source_drain xka_a drain $pair_d1a
    ota_source_drain xka_b drain $pair_d1b
    foreach side {a b} {
        ota_source_drain xka_$side source $pair_tail
        ota_gate xka_$side $pair_vrefn
    }

    # no tie row under the pair, so each dummy gets its own tap
    foreach x [list $dummy [ota_mirror [expr {$dummy + 0.98}]]] side {a b} {
        ota_short xdummy_$side
        if {$side eq "a"} {
            ota_rect psd [expr {$x - 1.4}] [expr {$y + 0.18}] [expr {$x - 0.6}] [expr {$y + 4.18}]
            ota_rect psc [expr {$x - 1.25}] [expr {$y + 0.4}] [expr {$x - 0.75}] [expr {$y + 3.96}]
            ota_rect metal1 [expr {$x - 1.4}] [expr {$y + 0.3}] [expr {$x + 0.28}] [expr {$y + 4.06}]
        } else {
            ota_rect psd [expr {$x + 1.58}] [expr {$y + 0.18}] [expr {$x + 2.38}] [expr {$y + 4.18}]
            ota_rect psc [expr {$x + 1.73}] [expr {$y + 0.4}] [expr {$x + 2.23}] [expr {$y + 3.96}]
            ota_rect metal1 [expr {$x + 0.7}] [expr {$y + 0.3}] [expr {$x + 2.38}] [expr {$y + 4.06}]
        }
    }

    # d1 and tail lines
    foreach x {44.5 70.5} level [list $pair_d1a $pair_d1b] {
        ota_line $x [lindex $ncascode_lower 0] [lindex $level 1] 0.5
        ota_landing $x $ncascode_lower 0.5
        ota_landing $x $level 0.5
    }
    ota_line 52.5 [lindex $tail_upper 0] [lindex $pair_tail 1] 0.5
    ota_line 62.5 [lindex $ncascode_lower 0] [lindex $pair_tail 1] 0.5
    ota_landing 62.5 $ncascode_lower 0.5
    foreach x {52.5 62.5} {
        ota_landing $x $tail_upper 0.5
        ota_landing $x $pair_tail 0.5
    }

    # inputs at the top edge
    set pad [list [expr {$height - 1.1}] $height]
    ota_rect metal3 [expr {$axis - 2.6}] [expr {[lindex $pair_inn 0] + 0.4}] [expr {$axis - 1.4}] $height
    ota_label inn metal3 [expr {$axis - 2.6}] [lindex $pad 0] [expr {$axis - 1.4}] $height
    ota_bus [expr {$axis + 1.4}] [expr {$axis + 2.6}] $pad
    ota_line [expr {$axis + 2.0}] [lindex $pair_inp 0] $height
    ota_landing [expr {$axis + 2.0}] $pair_inp
    ota_landing [expr {$axis + 2.0}] $pad
    ota_label inp metal3 [expr {$axis + 1.4}] [lindex $pad 0] [expr {$axis + 2.6}] $height

    # bias and control pins at the bottom edge, lines up the centre
    foreach {net offset} {halt -4.9 init_b -3.5 vrefn -2.1 nbias -0.7 ncas 0.7 pcas 2.1 init 3.5 run 4.9 cmc -7.0 ocas 7.0} {
        set line($net) [expr {$axis + $offset}]
    }
    set pad {0 1.2}
    foreach net {init_b vrefn nbias ncas pcas init cmc ocas} {
        set x $line($net)
        ota_bus [expr {$x - 0.5}] [expr {$x + 0.5}] $pad
        ota_landing $x $pad
        ota_label $net metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.2
    }
    foreach {net levels} [list \
            cmc [list $sink_cmc] \
            ocas [list $output_ocas] \
            init [list $sink_init $pcascode_init $ncascode_init] \
            init_b [list $sink_init_b $pcascode_init_b] \
            vrefn [list $pair_vrefn] \
            nbias [list $tail_nbias] \
            ncas [list $ncascode_ncas] \
            pcas [list $pcascode_pcas]] {
        ota_line $line($net) 0 [lindex $levels end 1]
        foreach level $levels {
            ota_landing $line($net) $level
        }
    }
    foreach {net levels} [list \
            halt [list $sink_lower $driver_gate $pcascode_lower] \
            run [list $sink_lower $sink_run $pcascode_lower]] {
        ota_line $line($net) [lindex $sink_lower 0] [lindex $pcascode_lower 1]
        foreach level $levels {
            ota_landing $line($net) $level
        }
    }

    # supply labels
    ota_label vss metal3 [expr {$width - 20.0}] [lindex $vss_strap 0] [expr {$width - 10.0}] [lindex $vss_strap 1]
    ota_label vdd metal3 [expr {$width - 20.0}] [lindex $vdd_strap 0] [expr {$width - 10.0}] [lindex $vdd_strap 1]
}

ota_draw
save ota
