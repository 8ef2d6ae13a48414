# GEOMETRY
# Units are um. Cell x runs from its left edge, and y = 0 is the signal row where the
# inverter gates, the mid and out wires and the line nodes meet.
set pitch 12.2
set stage 6.1
set inverter 0.9
set switches {2.42 3.94 5.46}
set starving 1.2                ;# x of MPC and MNC
set fixed_p 3.04
set fixed_n 2.94

set rail_vdd {13.3 14.3}
set rail_vss {-12.0 -11.0}
set bundle_p {11.1 11.55 12.0 12.45 12.9}      ;# vdd vcp vdd vbp vdd
set bundle_n {-8.95 -9.4 -9.85 -10.3 -10.75}   ;# vss vcn vss vbn vss
set band_lines {-2.35 -2.75 -3.15}             ;# bt1 bt2 bt3
set landing -1.88
set mim_top -3.5
set well {0.1 14.5}

set mid_caps {1.18 1.66 2.27}
set out_caps {1.53 2.16 2.93}

set decoder_x [expr {10 * $pitch + 2.0}]
set edge [expr {$decoder_x + 9.0}]              ;# right end of the rails and band inputs
set decoder_y -4.1

# HELPERS
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A stack of pads and cuts at one point, bottom layer first.
proc via {x y args} {
    set size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 m1 0.32 m2 0.37 m3 0.5 m4 0.5}
    foreach pass {metal cut} {
        foreach layer $args {
            if {($pass eq "cut") != ($layer in {mcon via1 via2 via3})} continue
            set half [expr {[dict get $size $layer] / 2.0}]
            rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
}

# The kit generators draw at the origin of the edited cell whatever the box says, so
# each device is drawn once in a cell of its own and placed by its origin.
proc device {name kind args} {
    load $name -silent
    set p [sky130::${kind}_defaults]
    dict set p guard 0
    dict set p viagate 0
    foreach {key value} $args {dict set p $key $value}
    box values 0 0 0 0
    sky130::${kind}_draw $p
    property FIXED_BBOX ""
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}

# DEVICES
proc draw_devices {} {
    global mid_caps out_caps
    device vcdl_mp sky130_fd_pr__pfet_01v8 w 1.5 l 0.15 nf 2 topc 0 min_allc 0 viasrc 0 viadrn 0
    device vcdl_mn sky130_fd_pr__nfet_01v8 w 0.75 l 0.15 nf 2 botc 0 min_allc 0 viasrc 0 viadrn 0
    device vcdl_ms sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 2 topc 0 min_allc 0 viasrc 0 viadrn 0
    device vcdl_mpc sky130_fd_pr__pfet_01v8_lvt w 7.5 l 0.35 nf 2 botc 0
    device vcdl_mpf sky130_fd_pr__pfet_01v8_lvt w 6.5 l 0.35 nf 2 botc 0
    device vcdl_mnc sky130_fd_pr__nfet_01v8 w 3.75 l 0.3 nf 2 topc 0
    device vcdl_mnf sky130_fd_pr__nfet_01v8 w 3.25 l 0.3 nf 2 topc 0
    foreach w [concat $mid_caps $out_caps] {
        set name vcdl_c[string map {. ""} $w]
        device $name sky130_fd_pr__cap_mim_m3_1 w $w l $w

        # The plates join one vss plate on metal3, so the generator's bottom-plate tab goes.
        set right [expr {$w / 2.0 - 0.73}]
        box values [um [expr {$right + 0.8}]] [um -2] [um [expr {$right + 2}]] [um 2]
        erase via3
        erase m4
        box values [um [expr {$right + 0.2}]] [um -2] [um [expr {$right + 2}]] [um 2]
        erase m3
    }
}

# CELL
# One stage: starved inverter, its band switches, and the three loads on its output.
proc draw_stage {x0 caps} {
    global inverter switches starving fixed_p fixed_n landing mim_top band_lines bundle_p bundle_n
    set xi [expr {$x0 + $inverter}]
    set xpc [expr {$x0 + $starving}]
    set xpf [expr {$x0 + $fixed_p}]
    set xnc [expr {$x0 + $starving}]
    set xnf [expr {$x0 + $fixed_n}]

    place vcdl_mp $xi 1.17
    place vcdl_mn $xi -0.72
    place vcdl_mpc $xpc 6.68
    place vcdl_mpf $xpf 7.18
    place vcdl_mnc $xnc -6.43
    place vcdl_mnf $xnf -6.68

    # gates and shared drain
    # Two-finger devices here take both gate contacts on one side, closer than poly and
    # li spacing allow, so their pads are merged into one bar. The inverter's columns
    # stay on li, with metal1 only at their ends, to keep coupling off mid and out.
    rect poly [expr {$xi - 0.405}] -0.39 [expr {$xi + 0.405}] 0.445
    rect li [expr {$xi - 0.75}] -0.31 [expr {$xi + 0.405}] 0.365
    via [expr {$xi - 0.6}] 0 mcon m1
    via $xi 0.665 mcon
    via $xi -0.565 mcon
    rect m1 [expr {$xi - 0.115}] -0.71 [expr {$xi + 0.115}] 0.81

    # sp and sn
    foreach side {-0.48 0.48} {
        via [expr {$xi + $side}] 2.035 mcon m1
        via [expr {$xi + $side}] -1.185 mcon m1
        rect m1 [expr {$xi + $side - 0.16}] 2.035 [expr {$xi + $side + 0.16}] 2.5
        rect m1 [expr {$xi + $side - 0.115}] -4.2 [expr {$xi + $side + 0.115}] -1.185
    }
    rect m1 [expr {$xi - 0.595}] 2.3 [expr {$xpf + 0.115}] 2.5
    rect m1 [expr {$xpc - 0.115}] 2.5 [expr {$xpc + 0.115}] 2.75
    rect m1 [expr {$xpf - 0.115}] 2.5 [expr {$xpf + 0.115}] 3.75
    rect m1 [expr {$xi - 0.595}] -4.2 [expr {$xnf + 0.115}] -4.0
    rect m1 [expr {$xnc - 0.115}] -4.4 [expr {$xnc + 0.115}] -4.0
    rect m1 [expr {$xnf - 0.115}] -4.9 [expr {$xnf + 0.115}] -4.0

    # starving and fixed gates to their bias lines, sources to the rails and shields
    foreach x [list $xpc $xpf] line [list [lindex $bundle_p 1] [lindex $bundle_p 3]] {
        rect li [expr {$x - 0.495}] 10.485 [expr {$x + 0.495}] 10.655
        rect li [expr {$x - 0.085}] 10.485 [expr {$x + 0.085}] 10.85
        via $x 10.765 mcon m1
        rect m1 [expr {$x - 0.16}] 10.765 [expr {$x + 0.16}] [expr {$line + 0.16}]
        via $x $line m1 via1
        foreach side {-0.64 0.64} {
            set xs [expr {$x + $side}]
            rect m1 [expr {$xs - 0.16}] 10.25 [expr {$xs + 0.16}] 13.3
            foreach shield [list [lindex $bundle_p 0] [lindex $bundle_p 2] [lindex $bundle_p 4]] {
                via $xs $shield m1 via1
            }
        }
    }
    foreach x [list $xnc $xnf] line [list [lindex $bundle_n 1] [lindex $bundle_n 3]] {
        rect li [expr {$x - 0.46}] -8.51 [expr {$x + 0.46}] -8.34
        rect li [expr {$x - 0.085}] -8.7 [expr {$x + 0.085}] -8.34
        via $x -8.6 mcon m1
        rect m1 [expr {$x - 0.16}] [expr {$line - 0.16}] [expr {$x + 0.16}] -8.6
        via $x $line m1 via1
        foreach side {-0.59 0.59} {
            set xs [expr {$x + $side}]
            rect m1 [expr {$xs - 0.16}] -11.0 [expr {$xs + 0.16}] -8.15
            foreach shield [list [lindex $bundle_n 0] [lindex $bundle_n 2] [lindex $bundle_n 4]] {
                via $xs $shield m1 via1
            }
        }
    }

    # band switches: two fingers around one drain on the output wire, gate down to its
    # band line, sources down to the landing of its load
    foreach xs $switches line $band_lines {
        set xs [expr {$x0 + $xs}]
        place vcdl_ms $xs -0.905
        rect poly [expr {$xs - 0.405}] -1.44 [expr {$xs + 0.405}] -1.11
        rect li [expr {$xs - 0.405}] -1.36 [expr {$xs + 0.405}] -1.19
        rect li [expr {$xs - 0.085}] -1.7 [expr {$xs + 0.085}] -1.19
        via $xs -1.615 mcon m1
        rect m1 [expr {$xs - 0.16}] [expr {$line - 0.16}] [expr {$xs + 0.16}] -1.615
        via $xs $line m1 via1
        rect li [expr {$xs - 0.085}] -0.48 [expr {$xs + 0.085}] 0.085
        via $xs 0 mcon m1
        via [expr {$xs - 0.48}] -0.935 mcon
        via [expr {$xs + 0.48}] -0.935 mcon
        rect m1 [expr {$xs - 0.64}] -1.095 [expr {$xs + 0.64}] -0.775
        rect m1 [expr {$xs + 0.365}] $landing [expr {$xs + 0.595}] -0.935
        via [expr {$xs + 0.48}] $landing m1 via1 m2 via2 m3 via3 m4
    }

    # loads: smallest on top, each reached by its own metal4 strap. Their plates join one
    # vss plate, which ends at the loads to keep the straps off it.
    set top $mim_top
    set left [expr {$x0 + 0.3}]
    set right [expr {$left + [lindex $caps end]}]
    set bottom [expr {$top - [tcl::mathop::+ {*}$caps] - 1.68}]
    rect m3 [expr {$left - 0.2}] [expr {$bottom - 0.2}] [expr {$right + 0.65}] [expr {$top + 0.2}]
    foreach shield [list [lindex $bundle_n 0] [lindex $bundle_n 2]] {
        via [expr {$right + 0.35}] $shield via2 m3
    }
    foreach w $caps xs $switches index {1 2 3} {
        set y [expr {$top - $w / 2.0}]
        place vcdl_c[string map {. ""} $w] [expr {$left + $w / 2.0 + 0.73}] $y
        set strap [expr {$x0 + $xs + 0.48}]
        set contact [expr {$left + $w - 0.195}]
        if {$index == 1} {
            rect m4 [expr {$x0 + 0.95}] [expr {$landing - 0.25}] $strap [expr {$landing + 0.25}]
            rect m4 [expr {$x0 + 0.95}] [expr {$top - 0.5}] [expr {$x0 + 1.25}] $landing
        } else {
            rect m4 [expr {$strap - 0.15}] [expr {$y - 0.15}] [expr {$strap + 0.15}] $landing
            rect m4 [expr {$contact - 0.3}] [expr {$y - 0.15}] [expr {$strap + 0.15}] [expr {$y + 0.15}]
        }
        set top [expr {$top - $w - 0.84}]
    }
}

proc draw_cell {} {
    global pitch stage mid_caps out_caps switches inverter rail_vdd rail_vss bundle_p bundle_n \
        band_lines well
    load vcdl_cell -silent
    draw_stage 0 $mid_caps
    draw_stage $stage $out_caps

    # mid and out wires
    set last [expr {$stage + [lindex $switches end] + 0.16}]
    rect m1 [expr {$inverter - 0.115}] -0.07 [expr {$stage + $inverter - 0.6}] 0.07
    rect m1 [expr {$stage + $inverter - 0.115}] -0.07 $last 0.07

    # lines through the cell, joined by abutment
    foreach y [concat $bundle_p $bundle_n] {
        rect m2 0 [expr {$y - 0.15}] $pitch [expr {$y + 0.15}]
    }
    foreach y $band_lines {
        rect m2 0 [expr {$y - 0.13}] $pitch [expr {$y + 0.13}]
    }
    rect m1 0 [lindex $rail_vdd 0] $pitch [lindex $rail_vdd 1]
    rect m1 0 [lindex $rail_vss 0] $pitch [lindex $rail_vss 1]
    rect nwell 0 [lindex $well 0] $pitch [lindex $well 1]

    # well and substrate taps
    rect nsd 0.2 13.6 [expr {$pitch - 0.2}] 14.0
    rect nsc 0.3 13.715 [expr {$pitch - 0.3}] 13.885
    rect mcon 0.3 13.715 [expr {$pitch - 0.3}] 13.885
    rect psd 0.2 -11.7 [expr {$pitch - 0.2}] -11.3
    rect psc 0.3 -11.585 [expr {$pitch - 0.3}] -11.415
    rect mcon 0.3 -11.585 [expr {$pitch - 0.3}] -11.415
}

# ROW
proc place_row {} {
    global pitch decoder_x decoder_y
    load vcdl -silent
    for {set k 0} {$k < 10} {incr k} {
        place vcdl_cell [expr {$k * $pitch}] 0
    }
    set x $decoder_x
    foreach cell {tapvpwrvgnd_1 or2_2 buf_2 and2_2} width {0.46 2.3 1.84 2.76} {
        place sky130_fd_sc_hd__$cell $x $decoder_y
        set x [expr {$x + $width}]
    }
}

# WIRING
# Node k is driven by cell k - 1 (k = 0 is the input) and runs over an identical bridge,
# with an identical stub up to the point where its tap and detector buffers connect.
proc node_x {k} {
    global pitch
    return [expr {$k * $pitch - 0.35}]
}

proc wire_row {} {
    global bundle_p bundle_n rail_vdd rail_vss edge
    for {set k 0} {$k <= 10} {incr k} {
        set x [node_x $k]
        rect m1 [expr {$x - 0.25}] -0.07 [expr {$x + 0.65}] 0.07
        via $x 0 m1 via1 m2
        rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] 0.5
        rect m2 [expr {$x - 0.16}] 0.34 [expr {$x + 0.16}] 0.66
    }

    foreach y [concat $bundle_p $bundle_n] {
        rect m2 -1.0 [expr {$y - 0.15}] 0 [expr {$y + 0.15}]
    }
    rect m1 -1.0 [lindex $rail_vdd 0] $edge [lindex $rail_vdd 1]
    rect m1 -1.0 [lindex $rail_vss 0] $edge [lindex $rail_vss 1]
}

proc wire_decoder {} {
    global pitch band_lines decoder_x decoder_y rail_vdd rail_vss edge
    set end [expr {10 * $pitch}]
    set y0 $decoder_y
    set pin [expr {$y0 + 1.19}]
    set x_or [expr {$decoder_x + 0.46}]
    set x_buf [expr {$x_or + 2.3}]
    set x_and [expr {$x_buf + 1.84}]

    # outputs to the band lines
    foreach line $band_lines x [list [expr {$x_or + 2.075}] [expr {$x_buf + 1.145}] [expr {$x_and + 2.07}]] \
        y [list [expr {$y0 + 1.87}] [expr {$y0 + 1.87}] [expr {$y0 + 0.85}]] {
        via $x $y mcon m1
        rect m1 [expr {$x - 0.13}] [expr {min($y, $line) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $line)}]
        via $x $line m1 via1
        rect m2 $end [expr {$line - 0.13}] [expr {$x + 0.3}] [expr {$line + 0.13}]
    }

    # band inputs
    set band0 [expr {$y0 + 0.55}]
    set band1 [expr {$y0 + 2.15}]
    foreach x [list [expr {$x_or + 1.155}] [expr {$x_and + 0.23}]] {
        via $x $pin mcon m1
        rect m1 [expr {$x - 0.13}] [expr {$band0 - 0.16}] [expr {$x + 0.13}] $pin
        rect via1 [expr {$x - 0.13}] [expr {$band0 - 0.13}] [expr {$x + 0.13}] [expr {$band0 + 0.13}]
    }
    foreach x [list [expr {$x_or + 0.235}] [expr {$x_buf + 0.23}] [expr {$x_and + 1.15}]] {
        via $x $pin mcon m1
        rect m1 [expr {$x - 0.13}] $pin [expr {$x + 0.13}] [expr {$band1 + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$band1 - 0.13}] [expr {$x + 0.13}] [expr {$band1 + 0.13}]
    }
    rect m2 [expr {$x_or + 0.8}] [expr {$band0 - 0.13}] $edge [expr {$band0 + 0.13}]
    rect m2 $x_or [expr {$band1 - 0.13}] $edge [expr {$band1 + 0.13}]

    # supplies
    set right [expr {$decoder_x + 7.36}]
    rect m1 $right [lindex $rail_vss 0] [expr {$right + 0.5}] [expr {$y0 + 0.24}]
    rect m1 $right [expr {$y0 + 2.48}] $edge [expr {$y0 + 2.96}]
    rect m1 [expr {$right + 0.9}] [expr {$y0 + 2.48}] $edge [lindex $rail_vdd 1]
}

# PORTS
proc label_ports {} {
    global bundle_p bundle_n decoder_y rail_vdd rail_vss edge
    set ports {}
    for {set k 0} {$k <= 9} {incr k} {
        set x [node_x $k]
        lappend ports [expr {$k == 0 ? "in" : "n[expr {$k - 1}]"}] m2 [expr {$x - 0.16}] 0.34 [expr {$x + 0.16}] 0.66
    }
    foreach name {vcn vcp vbn vbp} y [list [lindex $bundle_n 1] [lindex $bundle_p 1] \
        [lindex $bundle_n 3] [lindex $bundle_p 3]] {
        lappend ports $name m2 -1.0 [expr {$y - 0.15}] -0.6 [expr {$y + 0.15}]
    }
    lappend ports band0 m2 [expr {$edge - 0.4}] [expr {$decoder_y + 0.42}] $edge [expr {$decoder_y + 0.68}]
    lappend ports band1 m2 [expr {$edge - 0.4}] [expr {$decoder_y + 2.02}] $edge [expr {$decoder_y + 2.28}]
    lappend ports vdd m1 -1.0 [lindex $rail_vdd 0] -0.5 [lindex $rail_vdd 1]
    lappend ports vss m1 -1.0 [lindex $rail_vss 0] -0.5 [lindex $rail_vss 1]

    set index 1
    foreach {name layer x1 y1 x2 y2} $ports {
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port make $index
        incr index
    }
}

# BUILD
if {[catch {
    snap internal
    draw_devices
    draw_cell
    place_row
    wire_row
    wire_decoder
    label_ports
    file mkdir build/gds
    gds write build/gds/vcdl.gds
} message]} {
    puts stderr "vcdl.tcl: $message"
    exit 1
}
quit -noprompt
