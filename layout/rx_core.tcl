# sizes, as in build/netlist (w is the total width, as in the schematic)
set sw_w 84;     set sw_l 0.5;    set sw_nf 14;    set sw_mult 1
set drvp_w 40;   set drvp_nf 20;  set drvn_w 12;   set drvn_nf 6;   set drv_l 0.15
set drvd_w 24;   set drvd_nf 12
set m1p_w 3;     set m1p_l 0.35;  set m1p_nf 1;    set m1p_mult 1
set m1n_w 1;     set m1n_l 0.15;  set m1n_nf 1;    set m1n_mult 2
set rf_l 13
set m2_w 2;      set m2_l 0.3;    set m2_nf 1;     set m2_mult 24
set mfs_w 0.42;  set mfs_l 0.5;   set mfs_kind nfet_01v8_lvt
set m3_w 4;      set m3_l 0.5
set mpz_w 1.5;   set mpz_l 2;     set mpz_nf 1;    set mpz_mult 4
set rb_l 2000;   set rb_nx 59
set cbb_units 4; set cc_units 4

crashbackups stop
drc off
snap internal
load rx_core

# helpers
proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.4}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vwire {layer x y1 y2 {w 0.4}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

proc via {n x y {dx 0} {dy 0}} {
    set x [q $x]; set y [q $y]
    set s [dict get {1 0.13 2 0.14 3 0.16} $n]
    box [q [expr {$x - $s - $dx}]]um [q [expr {$y - $s - $dy}]]um \
        [q [expr {$x + $s + $dx}]]um [q [expr {$y + $s + $dy}]]um
    sky130::via${n}_draw
}

proc pin {name layer x y {class inout}} {
    set x [q $x]; set y [q $y]
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box [q [expr {$x - 0.2}]]um [q [expr {$y - 0.2}]]um [q [expr {$x + 0.2}]]um [q [expr {$y + 0.2}]]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
    port class $class
}

# place a kit device with its centre at cx cy
proc put {inst gen cx cy args} {
    box 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$args
    select cell $inst
    set def [instance list celldef $inst]
    set ::def($inst) $def
    select clear
    if {![file exists $def.mag]} { writeall force $def }
    set low_x 1e9; set low_y 1e9
    set file [open $def.mag]
    set layer ""
    foreach line [split [read $file] \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {$layer ne "checkpaint" && [regexp {^rect (\S+) (\S+) \S+ \S+} $line -> a b]} {
            set low_x [expr {min($low_x, $a)}]; set low_y [expr {min($low_y, $b)}]
        }
    }
    close $file
    set ::low($inst) [list $low_x $low_y]
    move_to $inst $cx $cy
}

# a free spot, off the layout, for a device that is moved once its row is known
proc park {} { return [expr {-1000.0 - 60 * [incr ::parked]}] }
set parked 0

# move moves the selection by the offset of the box, so the box is set on the cell first
proc move_to {inst cx cy} {
    select cell $inst
    lassign [select bbox] x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    move to [expr {round($cx * 200) - ($x2 - $x1) / 2}] [expr {round($cy * 200) - ($y2 - $y1) / 2}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    lassign $::low($inst) low_x low_y
    set ::box($inst) [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    set ::ctr($inst) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    set ::org($inst) [list [expr {($x1 - $low_x) / 200.0}] [expr {($y1 - $low_y) / 200.0}]]
}

proc wide {inst} { return [expr {[lindex $::box($inst) 2] - [lindex $::box($inst) 0]}] }
proc high {inst} { return [expr {[lindex $::box($inst) 3] - [lindex $::box($inst) 1]}] }

# rectangles of one layer of a generated cell, in the top cell's um
proc shapes {inst layers} {
    set def $::def($inst)
    lassign $::org($inst) cx cy
    set found {}
    set layer ""
    set file [open $def.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lsearch -exact $layers $layer] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend found [list [expr {$cx + $a / 200.0}] [expr {$cy + $b / 200.0}] \
                               [expr {$cx + $c / 200.0}] [expr {$cy + $d / 200.0}]]
        }
    }
    close $file
    return $found
}

# source and drain columns of a MOS device, left to right
proc columns {inst} {
    return [lsort -real -index 0 [shapes $inst {ndiffc pdiffc mvndiffc mvpdiffc}]]
}

# join the columns of one parity with via1 and a metal2 band in the upper or
# lower half of the diffusion; returns the band
proc band {inst parity half} {
    set cols [columns $inst]
    set top [lindex $cols 0 3]
    set bottom [lindex $cols 0 1]
    set cy [q [expr {($top + $bottom) / 2}]]
    # wide metal2 needs 0.28 um, so wide bands keep a larger gap
    set gap [expr {$top - $cy > 0.7 ? 0.2 : 0.16}]
    if {$half eq "upper"} {
        set y1 [expr {$cy + $gap}]; set y2 [expr {$top - 0.01}]
    } elseif {$half eq "lower"} {
        set y1 [expr {$bottom + 0.01}]; set y2 [expr {$cy - $gap}]
    } else {
        set y1 [expr {$cy - 0.13}]; set y2 [expr {$cy + 0.13}]
    }
    if {$y2 - $y1 < 0.259} {
        error "$inst: fingers too narrow for two metal2 bands"
    }
    set xs {}
    set i 0
    foreach c $cols {
        if {($parity eq "even" && $i % 2 == 0) || ($parity eq "odd" && $i % 2 == 1) ||
            ($parity eq "first" && $i == 0) || ($parity eq "last" && $i == [llength $cols] - 1)} {
            set x [q [expr {([lindex $c 0] + [lindex $c 2]) / 2}]]
            box [q [expr {$x - 0.13}]]um [q $y1]um [q [expr {$x + 0.13}]]um [q $y2]um
            sky130::via1_draw
            lappend xs $x
        }
        incr i
    }
    set x1 [expr {[lindex $xs 0] - 0.13}]
    set x2 [expr {[lindex $xs end] + 0.13}]
    rect m2 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    return [list $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]]
}

# metal1 strap over each row of gate contacts; with contacts at both ends the two
# rows are joined on both sides of the device; returns the metal2 pad of via1 at x
proc gate {inst side x} {
    set pads [shapes $inst polycont]
    set cols [columns $inst]
    set cy [expr {([lindex $cols 0 1] + [lindex $cols 0 3]) / 2}]
    set left [expr {[lindex $cols 0 0] - 0.5}]
    set right [expr {[lindex $cols end 2] + 0.5}]
    set rows {}
    foreach s {1 -1} {
        set sel {}
        foreach p $pads {
            if {([lindex $p 1] - $cy) * $s > 0} { lappend sel $p }
        }
        if {[llength $sel] == 0} continue
        set px1 [expr {[lindex [lsort -real -index 0 $sel] 0 0] - 0.06}]
        set px2 [expr {[lindex [lsort -real -index 2 $sel] end 2] + 0.06}]
        set py [expr {([lindex $sel 0 1] + [lindex $sel 0 3]) / 2}]
        lappend rows [list $s $px1 $px2 $py]
    }
    if {[llength $rows] == 2} {
        foreach r $rows {
            lassign $r s px1 px2 py
            rect m1 [expr {$left - 0.1}] [expr {$py - 0.115}] [expr {$right + 0.1}] [expr {$py + 0.115}]
        }
        rect m1 [expr {$left - 0.1}] [lindex $rows 1 3] [expr {$left + 0.2}] [lindex $rows 0 3]
        rect m1 [expr {$right - 0.2}] [lindex $rows 1 3] [expr {$right + 0.1}] [lindex $rows 0 3]
    } else {
        lassign [lindex $rows 0] s px1 px2 py
        rect m1 [expr {min($px1, $x - 0.18)}] [expr {$py - 0.115}] [expr {max($px2, $x + 0.18)}] [expr {$py + 0.115}]
    }
    foreach r $rows {
        lassign $r s px1 px2 py
        if {($s > 0 && $side eq "top") || ($s < 0 && $side eq "bottom")} {
            set yv [expr {$py + $s * 0.335}]
            rect m1 [expr {$x - 0.18}] [expr {$py - 0.115 * $s}] [expr {$x + 0.18}] [expr {$yv + 0.13 * $s}]
            via 1 $x $yv
            return [list [expr {$x - 0.13}] [expr {$yv - 0.18}] [expr {$x + 0.13}] [expr {$yv + 0.18}]]
        }
    }
    error "no gate contact on the $side of $inst"
}

# switch gates, contacted at both ends: a metal1 strap widened outwards over each row of
# contacts, and one metal3 line of width w over the device that takes both rows through
# via arrays; returns the metal2 pad of the inner row, from which the line rises
proc switch_gate {inst inner x w} {
    set pads [shapes $inst polycont]
    set col0 [lindex [columns $inst] 0]
    set cy [expr {([lindex $col0 1] + [lindex $col0 3]) / 2}]
    foreach s {1 -1} {
        set sel {}
        foreach p $pads {
            if {([lindex $p 1] - $cy) * $s > 0} { lappend sel $p }
        }
        set px1 [expr {[lindex [lsort -real -index 0 $sel] 0 0] - 0.06}]
        set px2 [expr {[lindex [lsort -real -index 2 $sel] end 2] + 0.06}]
        set py($s) [expr {([lindex $sel 0 1] + [lindex $sel 0 3]) / 2}]
        set near [expr {$py($s) - 0.115 * $s}]
        set far [expr {$py($s) + 0.32 * $s}]
        rect m1 $px1 $near $px2 $far
        set a [expr {$x - $w / 2 - 0.1}]
        set b [expr {$x + $w / 2 + 0.1}]
        rect m2 $a $near $b $far
        vias 1 [expr {$a + 0.06}] [expr {$py($s) - 0.03 * $s}] [expr {$b - 0.06}] [expr {$py($s) + 0.235 * $s}]
        vias 2 [expr {$x - $w / 2 + 0.05}] [expr {$py($s) + 0.03 * $s}] [expr {$x + $w / 2 - 0.05}] [expr {$py($s) + 0.33 * $s}]
    }
    set s [expr {$inner eq "top" ? 1 : -1}]
    vwire m3 $x [expr {$py($s) + 0.45 * $s}] [expr {$py([expr {-$s}]) - 0.45 * $s}] $w
    set yv [expr {$py($s) + 0.18 * $s}]
    return [list [expr {$x - 0.28}] [expr {$yv - 0.18}] [expr {$x + 0.28}] [expr {$yv + 0.18}]]
}

# outermost contact row (with its metal1) of a guard ring drawn with viagb or viagt
proc ring_row {inst side} {
    lassign $::ctr($inst) cx cy
    set s [expr {$side eq "top" ? 1 : -1}]
    set best {}
    foreach r [shapes $inst viali] {
        if {([lindex $r 1] - $cy) * $s > 0 && ($best eq "" || ([lindex $r 1] - [lindex $best 1]) * $s > 0)} {
            set best $r
        }
    }
    if {$best eq ""} { error "no ring contacts on the $side of $inst" }
    return $best
}
proc ring_bottom {inst} { return [ring_row $inst bottom] }

# resistor ends (metal1), lower one first; snake ends on li get mcon and metal1
proc res_ends {inst} {
    set ends [shapes $inst viali]
    if {[llength $ends] < 2} {
        set ends {}
        foreach c [shapes $inst xpolycontact] {
            lassign $c x1 y1 x2 y2
            set xm [expr {($x1 + $x2) / 2}]
            set ym [expr {($y1 + $y2) / 2}]
            rect viali [expr {$xm - 0.085}] [expr {$ym - 0.6}] [expr {$xm + 0.085}] [expr {$ym + 0.6}]
            rect m1 [expr {$xm - 0.145}] [expr {$ym - 0.66}] [expr {$xm + 0.145}] [expr {$ym + 0.66}]
            lappend ends [list [expr {$xm - 0.145}] [expr {$ym - 0.66}] [expr {$xm + 0.145}] [expr {$ym + 0.66}]]
        }
    }
    return [lsort -real -index 1 $ends]
}

# from a metal2 shape, a stub at its centre height to x, via2, and a metal3 drop to y
# (a wider line gets a row of vias at each end)
proc hook {shape x y {w 0.4} {end 2}} {
    lassign $shape x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2}]
    set h [expr {max(0.36, $y2 - $y1)}]
    set half [expr {max(0.2, $w / 2)}]
    if {$x < $x1} {
        rect m2 [expr {$x - $half}] [expr {$ym - $h / 2}] $x2 [expr {$ym + $h / 2}]
    } elseif {$x > $x2} {
        rect m2 $x1 [expr {$ym - $h / 2}] [expr {$x + $half}] [expr {$ym + $h / 2}]
    }
    set d [expr {max(0.0, $w / 2 - 0.19)}]
    via 2 $x $ym $d
    vwire m3 $x $ym $y $w
    via $end $x $y $d [expr {$end == 3 ? max($d, 0.4) : $d}]
}

# from a metal1 shape, the same through via1
proc hook1 {shape x y} {
    lassign $shape x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2}]
    if {$x < $x1 || $x > $x2} {
        rect m1 [expr {min($x, $x1)}] [expr {$ym - 0.15}] [expr {max($x, $x2)}] [expr {$ym + 0.15}]
    }
    via 1 $x $ym
    hook [list [expr {$x - 0.13}] [expr {$ym - 0.18}] [expr {$x + 0.13}] [expr {$ym + 0.18}]] $x $y
}

# finger width and fingers of each half of a device split for common centroid
proc halves {w nf mult} {
    if {($nf * $mult) % 2 == 0} {
        return [list [expr {double($w) / $nf}] [expr {$nf * $mult / 2}]]
    }
    return [list [expr {double($w) / $nf / 2}] [expr {$nf * $mult}]]
}

# array of vias of one kind over a rectangle, with the metal around it
proc vias {n x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
        [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    sky130::via${n}_draw
}

# substrate tap strip with metal1 along it
proc tapstrip {x1 x2 y} {
    rect psubdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.17}] [expr {$x2 - 0.12}] [expr {$y + 0.17}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.12}] [expr {$y - 0.2}] [expr {$x2 - 0.12}] [expr {$y + 0.2}]
}

# floorplan (um): phases 0 and 180 take the left two slices and 90 and 270 the right two,
# so that each A1 pair sits between its own slices; quad A sits above them between the
# two halves of the C_bb array, with lo_driver_a over it
set slice 72.0
set slot {0 0 1 2 2 1 3 3}
set phases {0 1 2 3}
set cap_w 30
set cap_pitch [expr {$cap_w + 1.5}]
set cap_col [expr {$cap_w + 4.0}]
set cap_h [expr {$cap_w + 0.4}]
set cc_rows [expr {($cc_units + 1) / 2}]
set cbb_rows [expr {$cbb_units / 2}]
set caps_top [expr {($cc_rows - 1) * $cap_pitch + $cap_h}]
set rb_y [expr {$caps_top + 23.0}]
set dev_y [expr {$rb_y + 31.0}]
set c3 [expr {$dev_y + 5.0}]
set width [expr {4 * $slice}]
set mid [expr {$width / 2}]

# buses in the channel above the slice devices: the lower ones are reached from the
# slices and the upper ones from the A1 pairs, so that lines from below and above never meet
set y_out [expr {$c3 + 0.0}]
set y_vbp [expr {$c3 + 0.8}]
set y_fs [expr {$c3 + 1.6}]
set y_vdd_low [expr {$c3 + 2.6}]
set y_y1 [list [expr {$c3 + 3.8}] [expr {$c3 + 4.6}] [expr {$c3 + 5.4}] [expr {$c3 + 6.2}]]
set y_vss [expr {$c3 + 7.4}]
set y_vdd [expr {$c3 + 9.1}]
set y_vb2 [expr {$dev_y - 6.0}]
set y_vss_dev [expr {$dev_y - 4.6}]

# A1 row and the x1 buses above it take their heights from the feedback resistors
foreach k $phases {
    put rf$k sky130_fd_pr__res_high_po_1p41 [park] 0 l $rf_l
}
set a1_y [expr {$c3 + 11.0 + [high rf0] / 2}]
set x1_bus [expr {$a1_y + [high rf0] / 2 + 2.6}]

# x1 trunks above the x1 buses join each phase's switch, C_bb, C_c and A1
set trunk_w 4.5
foreach k $phases {
    set trunk_y($k) [expr {$x1_bus + 3 * 1.2 + 3.0 + $trunk_w / 2 + $k * ($trunk_w + 1.0)}]
}
set band_y [expr {$trunk_y(3) + $trunk_w / 2 + 2.5}]

# quad A: two rows of four half switches around the rf line, rows in reverse order
lassign [halves $sw_w $sw_nf $sw_mult] sw_fw sw_half
set order_top {0 1 2 3}
set order_bottom {3 2 1 0}
for {set i 0} {$i < 4} {incr i} {
    put sw_t$i sky130_fd_pr__nfet_03v3_nvt [park] 0 w $sw_fw l $sw_l nf $sw_half m 1 topc 1 botc 1 viagl 100 viagr 100
    put sw_b$i sky130_fd_pr__nfet_03v3_nvt [park] 0 w $sw_fw l $sw_l nf $sw_half m 1 topc 1 botc 1 viagl 100 viagr 100
}
set quad_pitch [expr {[wide sw_t0] + 3.0}]
set row_off [expr {[high sw_t0] / 2 + 1.05}]
set quad_y [expr {$band_y + 3.0 + $row_off + [high sw_t0] / 2}]
for {set i 0} {$i < 4} {incr i} {
    set ux [expr {$mid + ($i - 1.5) * $quad_pitch}]
    set ux_col($i) $ux
    move_to sw_t$i $ux [expr {$quad_y + $row_off}]
    move_to sw_b$i $ux [expr {$quad_y - $row_off}]
}
set quad_x1 [expr {[lindex $box(sw_t0) 0] - 3.0}]
set quad_x2 [expr {[lindex $box(sw_t3) 2] + 1.0}]
set sw_top [lindex $box(sw_t0) 3]
foreach k $phases {
    set bus_y(ga_$k) [expr {$sw_top + 1.8 + $k * 2.4}]; set bus_w(ga_$k) 1.4; set bus_layer(ga_$k) m4
}
set y_shield [expr {$bus_y(ga_3) + 1.8}]

# lo_driver_a: one column per phase, pmos over nmos over the diode to the next
# phase's input, with the input tracks between nmos and diode
set drvp_fw [expr {double($drvp_w) / $drvp_nf}]
set drvn_fw [expr {double($drvn_w) / $drvn_nf}]
set drvd_fw [expr {double($drvd_w) / $drvd_nf}]
foreach k $phases {
    put dp$k sky130_fd_pr__pfet_01v8 [park] 0 w $drvp_fw l $drv_l nf $drvp_nf m 1 viagb 100
    put dn$k sky130_fd_pr__nfet_01v8 [park] 0 w $drvn_fw l $drv_l nf $drvn_nf m 1 viagb 100
    put dd$k sky130_fd_pr__nfet_01v8 [park] 0 w $drvd_fw l $drv_l nf $drvd_nf m 1 viagb 100
}
# the column's lines sit up to 5 um either side of its centre, so narrow devices
# keep a wide pitch
set drv_pitch [expr {max([wide dp0], [wide dn0], [wide dd0], 11.0) + 1.8}]
set dd_y [expr {$y_shield + 1.6 + [high dd0] / 2}]
set y_in [list]
for {set j 0} {$j < 4} {incr j} {
    lappend y_in [expr {$dd_y + [high dd0] / 2 + 1.0 + $j * 0.8}]
}
set drv_y [expr {[lindex $y_in end] + 1.3 + 2.4 + [high dn0] / 2}]
foreach k $phases {
    set dx [expr {$mid + ($k - 1.5) * $drv_pitch}]
    set drv_x($k) $dx
    move_to dd$k $dx $dd_y
    move_to dn$k $dx $drv_y
    move_to dp$k $dx [expr {$drv_y + ([high dn$k] + [high dp$k]) / 2 + 1.85}]
}
set drv_x1 [expr {$drv_x(0) - [wide dp0] / 2 - 4.5}]
set drv_x2 [expr {$drv_x(3) + [wide dp0] / 2 + 1.0}]

# C_bb: two units of each phase on either side of the quad, one column per phase, in
# mirrored order so that the phases of a pair see the same wiring
set gap [expr {max($mid - min($quad_x1, $drv_x1), max($quad_x2, $drv_x2) - $mid) + 3.0}]
set left_order {0 1 2 3}
set right_order {2 3 0 1}
for {set j 0} {$j < 4} {incr j} {
    foreach side {left right} {
        if {$side eq "left"} {
            set k [lindex $left_order $j]
            set cx [expr {$mid - $gap - ($j + 0.5) * $cap_col}]
            set u0 0
        } else {
            set k [lindex $right_order $j]
            set cx [expr {$mid + $gap + ($j + 0.5) * $cap_col}]
            set u0 $cbb_rows
        }
        set cbb_cols($k,$side) $cx
        for {set r 0} {$r < $cbb_rows} {incr r} {
            set u [expr {$u0 + $r}]
            put cbb${k}_$u sky130_fd_pr__cap_mim_m3_1 $cx [expr {$band_y + $cap_h / 2 + $r * $cap_pitch}] w $cap_w l $cap_w
            set cbb_unit($k,$side,$r) cbb${k}_$u
        }
    }
}
set band_top [expr {$band_y + ($cbb_rows - 1) * $cap_pitch + $cap_h}]
set core_x1 [expr {$mid - $gap - 4 * $cap_col - 1.0}]
set core_x2 [expr {$mid + $gap + 4 * $cap_col + 1.0}]
if {[lindex $box(dp0) 3] + 5.0 > $band_top} {
    error "lo_driver_a no longer fits beside the C_bb array"
}

# amplifier slices: caps, bias resistor, devices
set m2_fingers [expr {$m2_nf * $m2_mult}]
set m2_fw [expr {double($m2_w) / $m2_nf}]
set mpz_fingers [expr {$mpz_nf * $mpz_mult}]
set mpz_fw [expr {double($mpz_w) / $mpz_nf}]
set rb_seg [expr {($rb_l - 0.147 * ($rb_nx - 1)) / $rb_nx}]
foreach k $phases {
    set sx [expr {[dict get $slot $k] * $slice}]
    set slice_x($k) $sx
    for {set u 0} {$u < $cc_units} {incr u} {
        put cc${k}_$u sky130_fd_pr__cap_mim_m3_1 [expr {$sx + 17 + ($u % 2) * 36}] \
            [expr {($u / 2) * $cap_pitch + $cap_h / 2}] w $cap_w l $cap_w
    }
    put rb$k sky130_fd_pr__res_high_po_0p35 [expr {$sx + 36}] $rb_y w 0.35 l [q $rb_seg] nx $rb_nx snake 1
    put mfs$k sky130_fd_pr__$mfs_kind [expr {$sx + 5}] $dev_y w $mfs_w l $mfs_l nf 1 topc 1 botc 0 viagb 100
    put m2_$k sky130_fd_pr__nfet_01v8_lvt [park] $dev_y w $m2_fw l $m2_l nf $m2_fingers topc 1 botc 0 viagb 100
    move_to m2_$k [expr {$sx + 16 + [wide m2_$k] / 2}] $dev_y
    put m3_$k sky130_fd_pr__nfet_03v3_nvt [park] $dev_y w $m3_w l $m3_l nf 4 topc 1 botc 0 viagb 100
    move_to m3_$k [expr {[lindex $box(m2_$k) 2] + 3.0 + [wide m3_$k] / 2}] $dev_y
    put mpz$k sky130_fd_pr__pfet_01v8_lvt [park] $dev_y w $mpz_fw l $mpz_l nf $mpz_fingers topc 1 botc 0 viagb 100
    move_to mpz$k [expr {$sx + 48.5 + [wide mpz$k] / 2}] $dev_y
    if {[lindex $box(m3_$k) 2] > $sx + 44.8 || [lindex $box(mpz$k) 2] > $sx + 67} {
        error "slice $k: M2, M3 and MPZ no longer fit in the slice"
    }
}

# A1 pairs (0, 180 and 90, 270): input devices in ABBA order between the two resistors
lassign [halves $m1n_w $m1n_nf $m1n_mult] m1n_fw m1n_half
lassign [halves $m1p_w $m1p_nf $m1p_mult] m1p_fw m1p_half
foreach {a b} {0 2 1 3} {
    set ax [expr {($slice_x($a) + $slice_x($b)) / 2 + $slice / 2}]
    set a1_x($a) $ax
    set a1_x($b) $ax
    set i 0
    foreach k [list $a $b $b $a] {
        set n [expr {$i < 2 ? "a" : "b"}]
        put m1n${k}$n sky130_fd_pr__nfet_01v8_lvt [park] $a1_y w $m1n_fw l $m1n_l nf $m1n_half topc 1 botc 1 viagb 100
        put m1p${k}$n sky130_fd_pr__pfet_01v8_lvt [park] $a1_y w $m1p_fw l $m1p_l nf $m1p_half topc 1 botc 1 viagb 100
        incr i
    }
    set a1_pitch [expr {max([wide m1n${a}a], [wide m1p${a}a]) + 1.7}]
    set i 0
    foreach k [list $a $b $b $a] {
        set n [expr {$i < 2 ? "a" : "b"}]
        move_to m1n${k}$n [expr {$ax - 3.2 - (3 - $i) * $a1_pitch}] $a1_y
        move_to m1p${k}$n [expr {$ax + 4.4 + $i * $a1_pitch}] $a1_y
        incr i
    }
    move_to rf$a [expr {$ax - 8.6 - 3 * $a1_pitch}] $a1_y
    move_to rf$b [expr {$ax + 9.8 + 3 * $a1_pitch}] $a1_y
    if {[lindex $box(rf$a) 0] < $ax - 25.5 || [lindex $box(rf$b) 2] > $ax + 35} {
        error "A1 pair $a, $b reaches past its slices"
    }
}

# x1 drops from the trunks to the A1 pairs and C_c: the first phase of a pair on the
# left of the pair's centre, the second on the right
foreach {a b} {0 2 1 3} {
    set drop_x($a) [list [expr {$a1_x($a) - 6.5}] [expr {$a1_x($a) - 0.5}] [expr {$a1_x($a) - 0.9}]]
    set drop_x($b) [list [expr {$a1_x($b) + 1.0}] [expr {$a1_x($b) + 7.0}] [expr {$a1_x($b) + 1.9}]]
}

# buses are drawn last, over the extent of their taps
proc tap {name x} { lappend ::taps($name) $x }
set bus_y(vb2) $y_vb2;  set bus_w(vb2) 0.4
set bus_y(out) $y_out;  set bus_w(out) 0.4
set bus_y(vbp) $y_vbp;  set bus_w(vbp) 0.4
set bus_y(vss) $y_vss;  set bus_w(vss) 1.0
set bus_y(vdd) $y_vdd;  set bus_w(vdd) 1.0
set bus_y(vdd_low) $y_vdd_low;  set bus_w(vdd_low) 1.0
set bus_y(fs) $y_fs;    set bus_w(fs) 0.4
set bus_y(vss_dev) $y_vss_dev;  set bus_w(vss_dev) 1.0
foreach k $phases {
    set bus_y(y1_$k) [lindex $y_y1 $k]; set bus_w(y1_$k) 0.4
    set bus_y(x1_$k) [expr {$x1_bus + $k * 1.2}]; set bus_w(x1_$k) 0.8
}
set bus_y(dvss) [expr {[lindex $box(dn0) 1] - 2.4}];   set bus_w(dvss) 1.0
set bus_y(vdd_lo) [expr {[lindex $box(dp0) 3] + 2.4}]; set bus_w(vdd_lo) 1.0

proc link {shape name x {w 0.4}} {
    hook $shape $x $::bus_y($name) $w [expr {[info exists ::bus_layer($name)] ? 3 : 2}]
    tap $name $x
}
proc link1 {shape name x} {
    hook1 $shape $x $::bus_y($name)
    tap $name $x
}

# a guard ring's contact row down or up to a metal2 line at y, through a via1 array
proc ring_drop {inst side y} {
    lassign [ring_row $inst $side] x1 y1 x2 y2
    set ym [expr {($y1 + $y2) / 2}]
    set xa [expr {max($x1, [lindex $::box($inst) 0] + 0.6)}]
    set xb [expr {min($x2, [lindex $::box($inst) 2] - 0.6)}]
    vias 1 $xa [expr {$ym - 0.13}] $xb [expr {$ym + 0.13}]
    rect m2 [expr {($xa + $xb) / 2 - 0.5}] $ym [expr {($xa + $xb) / 2 + 0.5}] $y
    return [expr {($xa + $xb) / 2}]
}

# quad A: rf between the rows, baseband down to the trunks on metal4, gates up
set rf_x1 1e9; set rf_x2 -1e9
set gate_lines {}
for {set i 0} {$i < 4} {incr i} {
    set ux $ux_col($i)
    set kt [lindex $order_top $i]
    set kb [lindex $order_bottom $i]
    set rf_top [band sw_t$i odd lower]
    set x_top [band sw_t$i even upper]
    set rf_bottom [band sw_b$i odd upper]
    set x_bottom [band sw_b$i even lower]
    rect m2 [expr {$ux - 2.2}] [lindex $rf_bottom 1] [expr {$ux - 1.4}] [lindex $rf_top 3]
    set rf_x1 [expr {min($rf_x1, [lindex $rf_top 0])}]
    set rf_x2 [expr {max($rf_x2, [lindex $rf_top 2])}]

    # upper band of the top switch: metal4 down the gap on the left of the column
    lassign $x_top bx1 by1 bx2 by2
    vias 2 [expr {$ux - 3.3}] [expr {$by1 + 0.05}] [expr {$ux + 0.1}] [expr {$by2 - 0.05}]
    vias 3 [expr {$ux - 3.3}] [expr {$by1 + 0.05}] [expr {$ux - 1.8}] [expr {$by2 - 0.05}]
    rect m4 [expr {$ux - 6.1}] $by1 [expr {$ux - 1.7}] $by2
    rect m4 [expr {$ux - 6.1}] [expr {$trunk_y($kt) - $trunk_w / 2}] [expr {$ux - 3.9}] $by2
    vias 3 [expr {$ux - 6.0}] [expr {$trunk_y($kt) - $trunk_w / 2 + 0.2}] [expr {$ux - 4.0}] [expr {$trunk_y($kt) + $trunk_w / 2 - 0.2}]
    lappend trunk_taps($kt) [expr {$ux - 6.1}] [expr {$ux - 3.9}]

    # lower band of the bottom switch: metal4 down the middle of the column, clear of the gate line
    lassign $x_bottom bx1 by1 bx2 by2
    vias 2 [expr {$ux - 3.3}] [expr {$by1 + 0.05}] [expr {$ux + 1.7}] [expr {$by2 - 0.05}]
    vias 3 [expr {$ux - 1.5}] [expr {$by1 + 0.05}] [expr {$ux + 1.4}] [expr {$by2 - 0.05}]
    rect m4 [expr {$ux - 1.6}] [expr {$trunk_y($kb) - $trunk_w / 2}] [expr {$ux + 1.5}] $by2
    vias 3 [expr {$ux - 1.5}] [expr {$trunk_y($kb) - $trunk_w / 2 + 0.2}] [expr {$ux + 1.4}] [expr {$trunk_y($kb) + $trunk_w / 2 - 0.2}]
    lappend trunk_taps($kb) [expr {$ux - 1.6}] [expr {$ux + 1.5}]

    # gates: contacted at both ends, reached from the rows' inner sides
    set gx_top [expr {$ux + 0.8}]
    set gx_bottom [expr {$ux + 2.4}]
    lappend gate_lines $kt $gx_top $kb $gx_bottom
    link [switch_gate sw_t$i bottom $gx_top 0.6] ga_$kt $gx_top 0.6
    link [switch_gate sw_b$i top $gx_bottom 0.6] ga_$kb $gx_bottom 0.6
}
hwire m2 $rf_x1 $rf_x2 $quad_y 1.0
pin rf_a m2 [expr {$rf_x1 + 0.3}] $quad_y

# quad rings: contacts on their sides only, away from the gate rows, joined by metal1 in
# the gaps and under the quad to a strip that reaches the C_bb bottom plates (vss)
set y_ring_lo [expr {[lindex $box(sw_b0) 1] - 0.5}]
hwire m1 [expr {$mid - $gap - 1.5}] [expr {$mid + $gap + 1.5}] $y_ring_lo 0.4
for {set i 0} {$i < 4} {incr i} {
    set cols [lsort -real -index 0 [shapes sw_t$i viali]]
    set top [expr {[lindex $box(sw_t$i) 3] - 0.4}]
    foreach c [list [lindex $cols 0] [lindex $cols end]] {
        lassign $c cx1 - cx2 -
        rect m1 [expr {$cx1 - 0.03}] [expr {$y_ring_lo - 0.2}] [expr {$cx2 + 0.03}] $top
    }
}
tapstrip [expr {$mid - $gap + 0.5}] [expr {$mid + $gap - 0.5}] $y_shield
hwire m1 [expr {$mid - $gap - 1.5}] [expr {$mid + $gap + 1.5}] $y_shield 0.4
set inner_left [lindex $box($cbb_unit([lindex $left_order 0],left,0)) 2]
set inner_right [lindex $box($cbb_unit([lindex $right_order 0],right,0)) 0]
foreach y [list $y_ring_lo $y_shield] {
    foreach {xe s} [list $inner_left 1 $inner_right -1] {
        set xv [expr {$xe + $s * 2.2}]
        vias 1 [expr {$xv - 0.4}] [expr {$y - 0.13}] [expr {$xv + 0.4}] [expr {$y + 0.13}]
        vias 2 [expr {$xv - 0.4}] [expr {$y - 0.15}] [expr {$xv + 0.4}] [expr {$y + 0.15}]
        rect m3 [expr {$xe - $s * 1.0}] [expr {$y - 0.5}] [expr {$xv + $s * 0.5}] [expr {$y + 0.5}]
    }
}

# C_bb: rows joined on both plates, columns joined on the bottom plate, the top
# plates down to their trunk on metal4 where no x1 drop passes
foreach side {left right} {
    set col_x {}
    foreach k $phases {
        set u $cbb_unit($k,$side,0)
        lassign $box($u) ux1 uy1 ux2 uy2
        lappend col_x [list $ux1 $ux2]
        for {set r 1} {$r < $cbb_rows} {incr r} {
            set cy [lindex $ctr($cbb_unit($k,$side,$r)) 1]
            rect m4 [expr {$ux1 + 19}] [expr {$cy - $cap_pitch / 2 - 1.75}] [expr {$ux1 + 25}] [expr {$cy - $cap_w / 2 + 1}]
            rect m3 $ux1 [expr {$cy - $cap_pitch / 2 - 0.55}] $ux2 [expr {$cy - $cap_h / 2 + 0.2}]
        }
        set strap {}
        foreach offset {6 20 1 13} {
            set sx1 [expr {$ux1 + $offset}]; set sx2 [expr {$sx1 + 10}]
            set clear 1
            foreach other $phases {
                if {$other == $k} continue
                lassign $drop_x($other) dx1 dx2
                if {$sx2 + 1.0 > $dx1 && $sx1 - 1.0 < $dx2} { set clear 0 }
            }
            if {$clear} { set strap [list $sx1 $sx2]; break }
        }
        if {$strap eq ""} { error "no room for the C_bb strap of phase $k ($side)" }
        lassign $strap sx1 sx2
        set cy [lindex $ctr($u) 1]
        rect m4 $sx1 [expr {$trunk_y($k) - $trunk_w / 2}] $sx2 [expr {$cy - $cap_w / 2 + 1}]
        vias 3 [expr {$sx1 + 0.1}] [expr {$trunk_y($k) - $trunk_w / 2 + 0.2}] [expr {$sx2 - 0.1}] [expr {$trunk_y($k) + $trunk_w / 2 - 0.2}]
        lappend trunk_taps($k) $sx1 $sx2
    }
    set col_x [lsort -real -index 0 $col_x]
    set row_lo [expr {$band_y + 0.2}]
    set row_hi [expr {$band_top - 0.2}]
    for {set j 1} {$j < [llength $col_x]} {incr j} {
        rect m3 [lindex $col_x [expr {$j - 1}] 1] $row_lo [lindex $col_x $j 0] $row_hi
    }
    if {$side eq "left"} {
        set xe [lindex $col_x 0 0]
        rect m3 [expr {$xe - 3.0}] [expr {$y_vss - 0.5}] [expr {$xe + 0.5}] $row_hi
        via 2 [expr {$xe - 1.5}] $y_vss 0.6 0.2
        tap vss [expr {$xe - 1.5}]
    } else {
        set xe [lindex $col_x end 1]
        rect m3 [expr {$xe - 0.5}] [expr {$y_vss - 0.5}] [expr {$xe + 3.0}] $row_hi
        via 2 [expr {$xe + 1.5}] $y_vss 0.6 0.2
        tap vss [expr {$xe + 1.5}]
    }
}

# lo_driver_a: gate line at x_ga, input line at x_in, diode source riser at x_next
set in_x1 1e9; set in_x2 -1e9
foreach k $phases {
    set dx $drv_x($k)
    set x_ga [expr {$dx + 2.3}]

    # the gate line comes down past the buses of the later phases, which the switch lines
    # of those phases come up to
    foreach {j x} $gate_lines {
        if {$j > $k && abs($x - $x_ga) < 1.2} {
            error "the gate line of driver $k meets the switch line of phase $j"
        }
    }
    set x_in [expr {$dx - 1.5}]
    set x_next [expr {$dx - 3.5}]
    set next [expr {($k + 1) % 4}]
    set n_out [band dn$k even upper]
    set n_vss [band dn$k odd lower]
    set p_vdd [band dp$k even upper]
    set p_out [band dp$k odd lower]
    rect m2 [lindex $n_vss 0] $bus_y(dvss) [lindex $n_vss 2] [lindex $n_vss 3]
    set ring [ring_bottom dn$k]
    foreach x [list [expr {[lindex $n_vss 0] + 0.13}] [expr {[lindex $n_vss 2] - 0.13}]] {
        via 1 $x [expr {([lindex $ring 1] + [lindex $ring 3]) / 2}]
    }
    tap dvss [lindex $n_vss 0]
    tap dvss [lindex $n_vss 2]
    link $p_out ga_$k $x_ga 1.2
    hook $n_out $x_ga [expr {([lindex $n_out 1] + [lindex $n_out 3]) / 2}] 1.2
    link $p_vdd vdd_lo [expr {$dx + 5.0}]
    link $p_vdd vdd_lo [expr {$dx + 0.5}]
    link1 [ring_bottom dp$k] vdd_lo [expr {$dx - 5.0}]

    # inputs: both gates, up to the pin and down to the input track
    set g_p [gate dp$k top $x_in]
    set g_n [gate dn$k top $x_in]
    hook $g_n $x_in [expr {([lindex $g_p 1] + [lindex $g_p 3]) / 2}]
    hook $g_n $x_in [lindex $y_in $k]
    set top [expr {$bus_y(vdd_lo) + 2.0}]
    hook $g_p $x_in $top
    pin lo_in$k m3 $x_in $top input

    # diode: gate and drain on the gate line, source up to the next phase's track,
    # its ring up to the drivers' own ground
    set d_ga [band dd$k odd upper]
    set d_in [band dd$k even lower]
    hook $d_ga $x_ga [expr {([lindex $d_ga 1] + [lindex $d_ga 3]) / 2}]
    set g_d [gate dd$k top $x_ga]
    via 2 $x_ga [expr {([lindex $g_d 1] + [lindex $g_d 3]) / 2}]
    hook $d_in $x_next [lindex $y_in $next]
    link1 [ring_bottom dd$k] dvss [expr {$dx - 2.6}]
    set in_x1 [expr {min($in_x1, $x_next)}]
    set in_x2 [expr {max($in_x2, $x_in)}]
}

# every input track spans all four columns, so the four inputs carry the same wire
foreach y $y_in {
    hwire m2 [expr {$in_x1 - 0.4}] [expr {$in_x2 + 0.4}] $y
}

# the drivers' ground returns to the vss pin on its own metal4, over the C_bb array
set x_dvss [expr {$drv_x1 + 1.0}]
set x_pin [expr {$core_x1 - 4.0}]
set y_over [expr {$band_top + 3.0}]
vias 2 [expr {$x_dvss - 0.8}] [expr {$bus_y(dvss) - 0.35}] [expr {$x_dvss + 0.8}] [expr {$bus_y(dvss) + 0.35}]
vias 3 [expr {$x_dvss - 0.8}] [expr {$bus_y(dvss) - 0.35}] [expr {$x_dvss + 0.8}] [expr {$bus_y(dvss) + 0.35}]
tap dvss $x_dvss
rect m4 [expr {$x_dvss - 1.0}] [expr {$bus_y(dvss) - 0.5}] [expr {$x_dvss + 1.0}] [expr {$y_over + 1.0}]
rect m4 [expr {$x_pin - 1.0}] [expr {$y_over - 1.0}] [expr {$x_dvss + 1.0}] [expr {$y_over + 1.0}]
rect m4 [expr {$x_pin - 1.0}] [expr {$y_vss - 0.5}] [expr {$x_pin + 1.0}] [expr {$y_over + 1.0}]
vias 3 [expr {$x_pin - 0.8}] [expr {$y_vss - 0.35}] [expr {$x_pin + 0.8}] [expr {$y_vss + 0.35}]
vias 2 [expr {$x_pin - 0.8}] [expr {$y_vss - 0.35}] [expr {$x_pin + 0.8}] [expr {$y_vss + 0.35}]
tap vss $x_pin

# amplifier slices
set y_tab [expr {$caps_top + 1.5}]
foreach k $phases {
    set sx $slice_x($k)
    set x_g [expr {$sx + 11.0}]
    set x_g2 [expr {$sx + 47.0}]

    # C_c: bottom plates (x1) joined on metal3, top plates (M2 gate) up to the tab line
    for {set u 0} {$u < $cc_units} {incr u} {
        lassign $box(cc${k}_$u) cx1 cy1 cx2 cy2
        if {$u % 2 == 1} {
            lassign $box(cc${k}_[expr {$u - 1}]) lx1 ly1 lx2 ly2
            rect m3 $lx2 [expr {$cy1 + 0.2}] $cx1 [expr {$cy2 - 0.2}]
        }
        if {$u >= 2} {
            set cy [lindex $ctr(cc${k}_$u) 1]
            rect m4 [expr {$cx1 + 1}] [expr {$cy - $cap_pitch / 2 - 1.75}] [expr {$cx1 + 7}] [expr {$cy - $cap_w / 2 + 1}]
            rect m3 $cx1 [expr {$cy - $cap_pitch / 2 - 0.55}] $cx2 [expr {$cy - $cap_h / 2 + 0.2}]
        }
    }
    set cc_top [expr {$caps_top - 1.6}]
    foreach xg [list $x_g $x_g2] {
        rect m4 [expr {$xg - 0.5}] $cc_top [expr {$xg + 0.5}] [expr {$y_tab + 0.4}]
        via 3 $xg $y_tab 0.1 0.1
    }
    hwire m3 $x_g $x_g2 $y_tab 0.6
    box [q [expr {$x_g + 5}]]um [q [expr {$y_tab - 0.2}]]um [q [expr {$x_g + 5.4}]]um [q [expr {$y_tab + 0.2}]]um
    label xa2_${k}_g FreeSans 0.3 0 0 0 c metal3

    # x1 drop: trunk to the x1 bus of the A1 pair and down to the C_c bottom plates
    lassign $drop_x($k) dx1 dx2 dxv
    rect m4 $dx1 [expr {$caps_top + 0.5}] $dx2 [expr {$trunk_y($k) + $trunk_w / 2}]
    vias 3 [expr {$dx1 + 0.1}] [expr {$trunk_y($k) - $trunk_w / 2 + 0.2}] [expr {$dx2 - 0.1}] [expr {$trunk_y($k) + $trunk_w / 2 - 0.2}]
    lappend trunk_taps($k) $dx1 $dx2
    via 3 $dxv $bus_y(x1_$k) 0.3 0.1
    via 2 $dxv $bus_y(x1_$k) 0.3 0.1
    rect m3 [expr {$dxv - 0.6}] [expr {$bus_y(x1_$k) - 0.35}] [expr {$dxv + 0.6}] [expr {$bus_y(x1_$k) + 0.35}]
    tap x1_$k $dxv
    rect m3 $dx1 [expr {$caps_top - 1.0}] $dx2 [expr {$caps_top + 3.5}]
    vias 3 [expr {$dx1 + 0.1}] [expr {$caps_top + 0.7}] [expr {$dx2 - 0.1}] [expr {$caps_top + 3.3}]

    # bias resistor: lower end to the M2 gate, upper end to vb2
    lassign [res_ends rb$k] rb_low rb_high
    hook1 $rb_low $x_g $y_tab
    link1 $rb_high vb2 [expr {([lindex $rb_high 0] + [lindex $rb_high 2]) / 2}]

    # M2: drain up to out, source to the x2 port
    lassign $box(m2_$k) bx1 by1 bx2 by2
    set m2_out [band m2_$k even upper]
    set m2_src [band m2_$k odd lower]
    hook [gate m2_$k top [expr {$bx1 + 1.4}]] $x_g $y_tab
    link $m2_out out [lindex $ctr(m2_$k) 0]
    rect m2 [lindex $m2_src 2] [lindex $m2_src 1] [expr {$bx2 + 1.5}] [lindex $m2_src 3]
    pin x2_$k m2 [expr {$bx2 + 1.2}] [expr {([lindex $m2_src 1] + [lindex $m2_src 3]) / 2}]

    # fast-settling switch across R_b
    lassign $box(mfs$k) fx1 fy1 fx2 fy2
    hook [band mfs$k last center] $x_g $y_tab
    link [band mfs$k first center] vb2 [expr {$fx1 - 0.3}]
    link [gate mfs$k top [lindex $ctr(mfs$k) 0]] fs [lindex $ctr(mfs$k) 0]

    # M3 stack and its pmos source
    lassign $box(m3_$k) mx1 my1 mx2 my2
    link [band m3_$k first upper] vdd_low [expr {$mx1 - 0.3}]
    link [band m3_$k last lower] out [expr {$mx2 + 0.3}]
    link [gate m3_$k top [lindex $ctr(m3_$k) 0]] y1_$k [lindex $ctr(m3_$k) 0]
    lassign $box(mpz$k) px1 py1 px2 py2
    link [band mpz$k even upper] vdd_low [expr {$px1 - 0.3}]
    link [band mpz$k odd lower] out [expr {$px2 + 0.3}]
    link [gate mpz$k top [lindex $ctr(mpz$k) 0]] vbp [lindex $ctr(mpz$k) 0]
    link1 [ring_bottom mpz$k] vdd_low [expr {$px1 + 1.3}]
    set out_bus($k) $taps(out)
    unset taps(out)

    # rings of M2, M3 and the fast-settling switch to the quiet ground below the row
    foreach inst [list mfs$k m2_$k m3_$k] {
        tap vss_dev [ring_drop $inst bottom $y_vss_dev]
    }
}

# the quiet ground under the slice devices rises to vss where no A1 line comes down
foreach xr [list -1.5 [expr {2 * $slice - 1.5}] [expr {$width - 1.5}]] {
    via 2 $xr $y_vss_dev 0.0 0.2
    vwire m3 $xr $y_vss_dev $y_vss 0.6
    via 2 $xr $y_vss 0.0 0.2
    tap vss_dev $xr
    tap vss $xr
}

# A1: gates up to x1, drains down to y1
foreach k $phases {
    foreach n {a b} {
        foreach {dev supply} {m1n vss m1p vdd} {
            set inst $dev$k$n
            lassign $box($inst) ix1 iy1 ix2 iy2
            set ix [lindex $ctr($inst) 0]
            link [band $inst even upper] $supply [expr {$ix1 - 0.3}]
            link [band $inst odd lower] y1_$k [expr {$ix2 + 0.3}]
            link [gate $inst top $ix] x1_$k $ix 0.8
            link1 [ring_bottom $inst] $supply $ix
        }
    }
    lassign [res_ends rf$k] rf_low rf_high
    set rx [lindex $ctr(rf$k) 0]
    link1 $rf_low y1_$k $rx
    link1 $rf_high x1_$k $rx
}

# trunks
foreach k $phases {
    set xs [lsort -real $trunk_taps($k)]
    hwire m3 [lindex $xs 0] [lindex $xs end] $trunk_y($k) $trunk_w
}

# the vdd buses join at the right edge
set edge [expr {$width + 2.0}]
vwire m3 $edge $y_vdd_low $y_vdd 1.0
foreach name {vdd vdd_low} {
    via 2 $edge $bus_y($name) 0.2 0.2
    tap $name $edge
}

# buses
foreach name [array names taps] {
    set xs [lsort -real $taps($name)]
    set layer [expr {[info exists bus_layer($name)] ? $bus_layer($name) : "m2"}]
    set end [expr {max(0.4, $bus_w($name) / 2)}]
    hwire $layer [expr {[lindex $xs 0] - $end}] [expr {[lindex $xs end] + $end}] $bus_y($name) $bus_w($name)
}
foreach k $phases {
    set xs [lsort -real $out_bus($k)]
    hwire m2 [expr {[lindex $xs 0] - 0.4}] [expr {[lindex $xs end] + 0.4}] $y_out
    pin out$k m2 [expr {[lindex $xs end] + 0.2}] $y_out output
}
foreach {name class} {vb2 input vbp input fs input vdd inout vss inout} {
    pin $name m2 [expr {[lindex [lsort -real $taps($name)] 0] - 0.2}] $bus_y($name) $class
}
pin vdd_lo m2 [expr {[lindex [lsort -real $taps(vdd_lo)] 0] - 0.2}] $bus_y(vdd_lo) inout

# names of the inner nets that benches probe and merged extractions keep
proc name_net {name layer x y} {
    box [q [expr {$x - 0.2}]]um [q [expr {$y - 0.2}]]um [q [expr {$x + 0.2}]]um [q [expr {$y + 0.2}]]um
    label $name FreeSans 0.3 0 0 0 c $layer
}
foreach k $phases {
    name_net ga$k metal4 [expr {[lindex [lsort -real $taps(ga_$k)] 0] + 0.2}] $bus_y(ga_$k)
    name_net x1_$k metal3 [expr {[lindex [lsort -real $trunk_taps($k)] 0] + 0.5}] $trunk_y($k)
    name_net y1_$k metal2 [expr {[lindex [lsort -real $taps(y1_$k)] 0] - 0.2}] $bus_y(y1_$k)
}

# write
select top cell
writeall force
gds write rx_core.gds
quit -noprompt
