# Equalizer core layout

# Device sizes in um, as in circuits/ctle_hf.sp and circuits/ctle_mf.sp.
# Each XCs is drawn as two square halves of side cs (XCsa and XCsb).
foreach stage {hf mf} {
    set size($stage,load_w)    4
    set size($stage,load_l)    6.3
    set size($stage,tail_w)    60
    set size($stage,tail_l)    0.5
    set size($stage,tail_ng)   12
    set size($stage,pair_l)    0.13
    set size($stage,rs_w)      2
    set size($stage,inv_pw)    1
    set size($stage,inv_nw)    0.5
}
set size(hf,rs_l)      7.45
set size(hf,branch_w)  8
set size(hf,branch_l)  {5.29 2.51 1.12}
set size(hf,switch_w)  {10 20 40}
set size(hf,switch_ng) {1 2 4}
set size(mf,rs_l)      12.85
set size(mf,branch_w)  1
set size(mf,branch_l)  {15.5 7.28 3.5}
set size(mf,switch_w)  {4 4 8}
set size(mf,switch_ng) {1 1 1}
set size(hf,pair_w)  60
set size(hf,pair_ng) 6
set size(hf,cs)      21.2
set size(mf,pair_w)  80
set size(mf,pair_ng) 8
set size(mf,cs)      28.27

# Switches and code inverters keep the minimum length, which the gate
# contact pads and strip offsets below assume.
set short_l 0.13

# A branch half longer than fold_l is drawn as two series segments of half
# its length, folded at the outer end, so that it does not widen the array.
# LVS adds the two lengths back up.
set fold_l 10.0

# Check what the drawing assumes
foreach stage {hf mf} {
    if {$size($stage,pair_ng) % 2 != 0} {
        error "eq_core: pair_ng of $stage must be even, two A and two B units"
    }
    if {$size($stage,cs) > 30.0} {
        error "eq_core: cs of $stage is over the 30 um side of one cap_cmim"
    }
}

# Make widths and lengths reals, so that no division truncates
foreach key [array names size] {
    if {![string match *_ng $key]} {
        set size($key) [lmap value $size($key) {expr {double($value)}}]
    }
}

if {[info exists env(EQ_CORE_GDS)]} {
    set gds_out $env(EQ_CORE_GDS)
} else {
    set gds_out build/layout/eq_core.gds
}

# Drawing helpers; x is taken from the stage axis ax

set ax 0

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc setbox {x1 y1 x2 y2} {
    global ax
    box values [grid [expr {$ax + min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {$ax + max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a via of level n over its cut region, with both metals 0.05 around it
proc via {n x1 y1 x2 y2} {
    set upper [expr {$n + 1}]
    rect metal$n [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect metal$upper [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via$n $x1 $y1 $x2 $y2
}

# Stack vias from metal `from` to metal `to`, with pads of minimum area
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        if {$n > $from} {
            rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        via $n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect metal$to [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.07}] [expr {$x2 - 0.02}] [expr {$y2 - 0.07}]
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 + 0.02}] [expr {$y1 + 0.07}] [expr {$x2 - 0.02}] [expr {$y2 - 0.07}]
    rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc pin {name layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a generated device with its centre at (x, y)
set made [dict create]
proc device {name kind x y orient args} {
    global ax made
    set key [list $kind {*}$args]
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sg13g2::$kind {*}$args]
    }
    set options {}
    if {$orient ne "0"} {
        lappend options $orient
    }
    getcell [dict get $made $key] {*}$options child 0 0 parent [grid [expr {$ax + $x}]] [grid $y]
    identify $name
}

# Grow the lone gate contact of a one-finger device to the minimum metal1 area
proc gate_pad {x y direction} {
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + $direction * 0.41}]
}

# Degeneration array rows

proc folded {stage k} {
    global size fold_l
    return [expr {[lindex $size($stage,branch_l) $k] > $fold_l}]
}

proc drawn_length {stage k} {
    global size
    set length [lindex $size($stage,branch_l) $k]
    return [expr {[folded $stage $k] ? $length / 2.0 : $length}]
}

proc fold_pitch {stage} {
    global size
    return [expr {$size($stage,branch_w) + 1.2}]
}

# Room below and above the centre of switch k, for its finger column, gate
# pads and branch rows
proc band {stage k} {
    global size
    set fingers [lindex $size($stage,switch_ng) $k]
    set unit [expr {[lindex $size($stage,switch_w) $k] / $fingers}]
    set column [expr {$fingers * $unit + ($fingers - 1) * 1.24}]
    set row_half [expr {$size($stage,branch_w) / 2.0 + 0.58}]
    set rows_below [expr {[folded $stage $k] ? [fold_pitch $stage] + $row_half : $row_half}]
    set below [expr {max($column / 2.0 + 0.55, $rows_below)}]
    set above [expr {max($column / 2.0 + 1.25, $row_half)}]
    return [list $below $above]
}

proc array_height {stage} {
    global size
    set height 0.0
    foreach k {0 1 2} {
        lassign [band $stage $k] below above
        set height [expr {$height + $below + $above}]
    }
    return [expr {$height + $size($stage,rs_w)}]
}

# Rows shared by both stages

set pair_finger 0.0
set tail_finger 0.0
set load_l 0.0
set array_top 0.0
foreach stage {hf mf} {
    set pair_finger [expr {max($pair_finger, $size($stage,pair_w) / $size($stage,pair_ng))}]
    set tail_finger [expr {max($tail_finger, $size($stage,tail_w) / $size($stage,tail_ng))}]
    set load_l [expr {max($load_l, $size($stage,load_l))}]
    set array_top [expr {max($array_top, 8.1 + [array_height $stage])}]
}

set row(inv_n)     2.0
set row(inv_mid)   3.2
set row(inv_p)     4.4
set row(vdd_low)   [expr {$row(inv_p) + 1.2}]
set row(tap_low)   7.1
set row(array)     8.1
set row(tap_mid)   [expr {$array_top + 0.8}]
set row(nbias)     $row(tap_mid)
set row(tail)      [expr {$row(nbias) + 1.6 + $tail_finger / 2.0}]
set row(tap_high)  [expr {$row(tail) + $tail_finger / 2.0 + 0.55}]
set row(pair)      [expr {$row(tap_high) + 1.2 + $pair_finger / 2.0}]
set row(gate_b)    [expr {$row(pair) + $pair_finger / 2.0 + 1.0}]
set row(gate_a)    [expr {$row(gate_b) + 1.0}]
set row(out_p)     [expr {$row(gate_a) + 1.0}]
set row(out_n)     [expr {$row(out_p) + 1.0}]
set row(load)      [expr {$row(out_n) + 1.0 + $load_l / 2.0 + 0.425}]
set row(vdd)       [expr {$row(load) + $load_l / 2.0 - 0.1}]
set row(top)       [expr {$row(vdd) + 3.1}]
set height         [expr {$row(top) + 0.5}]

# Stage columns, from the axis out: tie columns beside the switches, branch
# ends, source trunks, capacitor halves, vdd column and the tap column at the
# stage edge. Where the other stage's taller array leaves room, the capacitor
# halves sit above this stage's array instead, over its trunks.
set tie_inner 0.9
set tie_outer 1.4
set branch_inner 2.4

proc stage_geometry {stage} {
    global size branch_inner row
    set reach 0.0
    foreach k {0 1 2} {
        set reach [expr {max($reach, [drawn_length $stage $k] + 0.86)}]
    }
    set branch_end [expr {max($reach + $branch_inner, ($size($stage,rs_l) + 0.86) / 2.0 + 0.5)}]
    set trunk [expr {$branch_end + 1.5}]
    set cs $size($stage,cs)
    set room [expr {$row(tap_mid) - $row(array) - [array_height $stage]}]
    set caps_above [expr {$room >= $cs + 10.4}]
    if {$caps_above} {
        set cap_x [expr {$cs / 2.0 + 1.1}]
        set cap_edge [expr {max($cap_x + $cs / 2.0 + 0.6, $trunk + 1.5)}]
    } else {
        set cap_x [expr {$trunk + 1.5 + $cs / 2.0 + 0.6}]
        set cap_edge [expr {$cap_x + $cs / 2.0 + 0.6}]
    }
    return [dict create branch_end $branch_end trunk $trunk cap_x $cap_x \
        caps_above $caps_above cap_edge $cap_edge half [expr {$cap_edge + 3.1}]]
}

# One CTLE stage about the axis ax
proc stage {stage} {
    global size row ax height short_l tie_inner tie_outer
    set geometry [stage_geometry $stage]
    dict with geometry {}
    set trunk_bottom $row(array)

    puts "eq_core: drawing ctle_$stage"

    # substrate taps around and across the stage
    ptap [expr {-$half}] 0 [expr {-$half + 0.8}] $height
    ptap [expr {$half - 0.8}] 0 $half $height
    foreach y [list $row(tap_low) $row(tap_mid) $row(tap_high)] {
        ptap [expr {-$half}] $y $half [expr {$y + 0.5}]
    }

    # vdd columns from the top rail to the inverter rail
    foreach side {-1 1} {
        set x [expr {$side * ($cap_edge + 1.3)}]
        rect metal4 [expr {$x - 0.5}] [expr {$row(vdd_low) - 0.1}] [expr {$x + 0.5}] [expr {$row(top) - 0.5}]
        via 3 [expr {$x - 0.3}] [expr {$row(vdd) + 0.3}] [expr {$x + 0.3}] [expr {$row(vdd) + 2.2}]
        via 2 [expr {$x - 0.3}] [expr {$row(vdd_low) + 0.1}] [expr {$x + 0.3}] [expr {$row(vdd_low) + 0.5}]
        via 3 [expr {$x - 0.3}] [expr {$row(vdd_low) + 0.1}] [expr {$x + 0.3}] [expr {$row(vdd_low) + 0.5}]
    }

    # loads, each split into two parallel fingers, interleaved Rp Rn Rp Rn
    set load_w [expr {$size($stage,load_w) / 2.0}]
    set load_l $size($stage,load_l)
    set pad_half [expr {$load_w / 2.0 - 0.07}]
    set pad_low [expr {$row(load) - $load_l / 2.0 - 0.425}]
    set pad_high [expr {$row(load) + $load_l / 2.0 + 0.055}]
    set index 0
    foreach role {p n p n} {
        set x [expr {($index - 1.5) * ($load_w + 1.5)}]
        device R${role}${index}_$stage rppd $x $row(load) 0 w $load_w l $load_l bar 0 guard 0
        set strap $row(out_$role)
        rect metal2 [expr {$x - 0.3}] $strap [expr {$x + 0.3}] [expr {$pad_low + 0.1}]
        via 2 [expr {$x - 0.2}] [expr {$strap + 0.05}] [expr {$x + 0.2}] [expr {$strap + 0.45}]
        via 2 [expr {$x - $pad_half + 0.05}] [expr {$pad_high + 0.05}] [expr {$x + $pad_half - 0.05}] [expr {$pad_high + 0.32}]
        incr index
    }
    set load_edge [expr {2 * ($load_w + 1.5) + 0.5}]
    rect metal3 [expr {-$load_edge}] $row(out_p) $load_edge [expr {$row(out_p) + 0.5}]
    rect metal3 [expr {-$load_edge}] $row(out_n) $load_edge [expr {$row(out_n) + 0.5}]
    rect metal3 [expr {-$half}] $row(vdd) $half [expr {$row(vdd) + 2.5}]

    # Input pair in ABBA, the right half mirrored, with one band a net across
    # it. Its strips carry metal2 only under their own band, because full
    # metal2 strips couple each drain to its source.
    set pair_l $size($stage,pair_l)
    set pitch [expr {$pair_l + 0.38}]
    set finger [expr {$size($stage,pair_w) / $size($stage,pair_ng)}]
    set unit_nf [expr {$size($stage,pair_ng) / 2}]
    set unit [expr {$unit_nf * $pitch + 0.3}]
    set step [expr {$unit + 1.0}]
    set pair_y $row(pair)
    set pair_top [expr {$pair_y + $finger / 2.0}]
    set band [expr {($finger - 2.4) / 4.0}]
    foreach index {0 1 2 3} net {sn sp outp outn} {
        set band_low($net) [expr {$pair_y - $finger / 2.0 + 0.3 + $index * ($band + 0.6)}]
    }
    set index 0
    foreach role {A B B A} {
        set x [expr {($index - 1.5) * $step}]
        set flip [expr {$index < 2 ? 1 : -1}]
        device M${role}${index}_$stage sg13_lv_nmos $x $pair_y [expr {$index < 2 ? "0" : "h"}] \
            w $finger l $pair_l nf $unit_nf conn_gates 1 viagate 0 viasrc 0 viadrn 0
        for {set strip 0} {$strip <= $unit_nf} {incr strip} {
            set strip_x [expr {$x + $flip * ($strip - $unit_nf / 2.0) * $pitch}]
            if {$strip % 2 == 0} {
                set net [expr {$role eq "A" ? "outn" : "outp"}]
            } else {
                set net [expr {$role eq "A" ? "sp" : "sn"}]
            }
            via 1 [expr {$strip_x - 0.1}] [expr {$band_low($net) + 0.05}] [expr {$strip_x + 0.1}] [expr {$band_low($net) + $band - 0.05}]
            via 2 [expr {$strip_x - 0.1}] [expr {$band_low($net) + 0.05}] [expr {$strip_x + 0.1}] [expr {$band_low($net) + $band - 0.05}]
        }

        # gate stub up to the line of its input
        set line [expr {$role eq "A" ? $row(gate_a) : $row(gate_b)}]
        rect metal1 [expr {$x - 0.15}] [expr {$pair_top + 0.14}] [expr {$x + 0.15}] [expr {$pair_top + 0.6}]
        via 1 [expr {$x - 0.1}] [expr {$pair_top + 0.32}] [expr {$x + 0.1}] [expr {$pair_top + 0.52}]
        rect metal2 [expr {$x - 0.15}] [expr {$pair_top + 0.27}] [expr {$x + 0.15}] [expr {$line + 0.5}]
        via 2 [expr {$x - 0.1}] [expr {$line + 0.15}] [expr {$x + 0.1}] [expr {$line + 0.35}]
        incr index
    }
    set pair_edge [expr {1.5 * $step + $unit / 2.0}]
    rect metal3 [expr {-$pair_edge}] $row(gate_a) $pair_edge [expr {$row(gate_a) + 0.5}]
    rect metal3 [expr {-$pair_edge}] $row(gate_b) $pair_edge [expr {$row(gate_b) + 0.5}]
    rect metal3 [expr {-$pair_edge}] $band_low(outn) $pair_edge [expr {$band_low(outn) + $band}]
    rect metal3 [expr {-$pair_edge}] $band_low(outp) $pair_edge [expr {$band_low(outp) + $band}]
    rect metal3 [expr {-$trunk - 0.5}] $band_low(sp) $pair_edge [expr {$band_low(sp) + $band}]
    rect metal3 [expr {-$pair_edge + $step}] $band_low(sn) [expr {$trunk + 0.5}] [expr {$band_low(sn) + $band}]

    # dummies, with gate, drain and source tied down to the tap strip
    foreach side {-1 1} name {l r} {
        set x [expr {$side * ($pair_edge + 1.66)}]
        device MD${name}_$stage sg13_lv_nmos $x $pair_y 0 w $finger l $pair_l nf 2 conn_gates 1 viagate 0
        rect metal1 [expr {$x - 0.66}] [expr {$row(tap_high) + 0.3}] [expr {$x + 0.66}] [expr {$pair_y - $finger / 2.0 + 0.3}]
    }

    # drains up to the load straps
    foreach net {outn outp} x {-0.8 0.8} {
        set strap $row(out_[string index $net end])
        rect metal4 [expr {$x - 0.3}] [expr {$band_low($net) + 0.1}] [expr {$x + 0.3}] [expr {$strap + 0.5}]
        via 3 [expr {$x - 0.2}] [expr {$band_low($net) + 0.2}] [expr {$x + 0.2}] [expr {$band_low($net) + $band - 0.2}]
        via 3 [expr {$x - 0.2}] [expr {$strap + 0.05}] [expr {$x + 0.2}] [expr {$strap + 0.45}]
    }

    # tails side by side, both in one orientation
    set tail_l $size($stage,tail_l)
    set tail_ng $size($stage,tail_ng)
    set tail_pitch [expr {$tail_l + 0.38}]
    set tail_finger [expr {$size($stage,tail_w) / $tail_ng}]
    set tail_width [expr {$tail_ng * $tail_pitch + 0.3}]
    set tail_y $row(tail)
    set drain_low [expr {$tail_y + 0.3}]
    set drain_high [expr {$tail_y + $tail_finger / 2.0 - 0.3}]
    set source_low [expr {$tail_y - $tail_finger / 2.0 + 0.3}]
    set source_high [expr {$tail_y - 0.3}]
    set bar [expr {$tail_y - $tail_finger / 2.0}]
    foreach side {-1 1} name {p n} {
        set x [expr {$side * (0.5 + $tail_width / 2.0)}]
        device Mt${name}_$stage sg13_lv_nmos $x $tail_y 0 \
            w $tail_finger l $tail_l nf $tail_ng conn_gates 1 viagate 0
        for {set strip 0} {$strip <= $tail_ng} {incr strip} {
            set strip_x [expr {$x + ($strip - $tail_ng / 2.0) * $tail_pitch}]
            if {$strip % 2 == 0} {
                via 2 [expr {$strip_x - 0.1}] [expr {$drain_low + 0.05}] [expr {$strip_x + 0.1}] [expr {$drain_high - 0.05}]
            } else {
                via 2 [expr {$strip_x - 0.1}] [expr {$source_low + 0.05}] [expr {$strip_x + 0.1}] [expr {$source_high - 0.05}]
            }
        }
        set reach [expr {max($trunk + 0.5, 0.5 + $tail_width)}]
        rect metal3 [expr {$side * 0.5}] $drain_low [expr {$side * $reach}] $drain_high

        # gate stubs down to the bias line
        foreach gate [list 1 [expr {$tail_ng / 2}] [expr {$tail_ng - 2}]] {
            set gate_x [expr {$x + ($gate + 0.5 - $tail_ng / 2.0) * $tail_pitch}]
            rect metal1 [expr {$gate_x - 0.15}] [expr {$bar - 0.6}] [expr {$gate_x + 0.15}] [expr {$bar - 0.14}]
            via 1 [expr {$gate_x - 0.1}] [expr {$bar - 0.55}] [expr {$gate_x + 0.1}] [expr {$bar - 0.35}]
            rect metal2 [expr {$gate_x - 0.15}] $row(nbias) [expr {$gate_x + 0.15}] [expr {$bar - 0.3}]
            via 2 [expr {$gate_x - 0.1}] [expr {$row(nbias) + 0.15}] [expr {$gate_x + 0.1}] [expr {$row(nbias) + 0.35}]
        }
    }
    rect metal3 [expr {-$half + 0.1}] $source_low [expr {$half - 0.1}] $source_high
    foreach side {-1 1} {
        set x [expr {$side * ($half - 0.4)}]
        via 1 [expr {$x - 0.1}] [expr {$source_low + 0.2}] [expr {$x + 0.1}] [expr {$source_high - 0.2}]
        via 2 [expr {$x - 0.1}] [expr {$source_low + 0.2}] [expr {$x + 0.1}] [expr {$source_high - 0.2}]
    }

    # source trunks, sp on the left and sn on the right
    foreach side {-1 1} net {sp sn} {
        set x [expr {$side * $trunk}]
        rect metal4 [expr {$x - 0.5}] $trunk_bottom [expr {$x + 0.5}] [expr {$band_low($net) + $band}]
        via 3 [expr {$x - 0.3}] [expr {$band_low($net) + 0.2}] [expr {$x + 0.3}] [expr {$band_low($net) + $band - 0.2}]
        via 3 [expr {$x - 0.3}] [expr {$drain_low + 0.2}] [expr {$x + 0.3}] [expr {$drain_high - 0.2}]
    }

    # Degeneration array, mirrored about the axis. Each switch sits on the
    # axis, drain (a) to the left and source (b) to the right; a switch of
    # several fingers is a column of one-finger devices. The gate lines run
    # down over the tie columns and step out to the inverters below.
    set strip_offset [expr {$short_l / 2.0 + 0.19}]
    set gate_lines {0 1.15 -1.15}
    set inverter_lines {0 3.5 -3.5}
    set step_y [expr {$row(tap_low) - 0.8}]
    set y $row(array)
    foreach k {2 1 0} {
        set fingers [lindex $size($stage,switch_ng) $k]
        set unit_w [expr {[lindex $size($stage,switch_w) $k] / $fingers}]
        set column [expr {$fingers * $unit_w + ($fingers - 1) * 1.24}]
        lassign [band $stage $k] below above
        set branch_y [expr {$y + $below}]
        set centres {}
        set centre [expr {$branch_y - $column / 2.0 + $unit_w / 2.0}]
        for {set f 0} {$f < $fingers} {incr f} {
            lappend centres $centre
            device S${k}${f}_$stage sg13_lv_nmos 0 $centre 0 w $unit_w l $short_l nf 1 viagate 0
            set centre [expr {$centre + $unit_w + 1.24}]
        }
        set low [lindex $centres 0]
        set high [lindex $centres end]
        gate_pad 0 [expr {$low - $unit_w / 2.0 - 0.14}] -1
        foreach lower [lrange $centres 0 end-1] upper [lrange $centres 1 end] {
            rect metal1 -0.13 [expr {$lower + $unit_w / 2.0 + 0.14}] 0.13 [expr {$upper - $unit_w / 2.0 - 0.14}]
            foreach side {-1 1} {
                set strip_x [expr {$side * $strip_offset}]
                rect metal2 [expr {$strip_x - 0.1}] [expr {$lower + $unit_w / 2.0 - 0.1}] [expr {$strip_x + 0.1}] [expr {$upper - $unit_w / 2.0 + 0.1}]
            }
        }

        # gate up, across to its line and down to the inverter
        set line [lindex $gate_lines $k]
        set inverter_line [lindex $inverter_lines $k]
        set gate_top [expr {$high + $unit_w / 2.0}]
        rect metal1 -0.15 [expr {$gate_top + 0.14}] 0.15 [expr {$gate_top + 0.6}]
        via 1 -0.1 [expr {$gate_top + 0.32}] 0.1 [expr {$gate_top + 0.52}]
        rect metal2 [expr {min(0, $line) - 0.25}] [expr {$gate_top + 0.25}] [expr {max(0, $line) + 0.25}] [expr {$gate_top + 0.65}]
        via 2 [expr {$line - 0.1}] [expr {$gate_top + 0.35}] [expr {$line + 0.1}] [expr {$gate_top + 0.55}]
        rect metal3 [expr {$line - 0.25}] $step_y [expr {$line + 0.25}] [expr {$gate_top + 0.65}]
        rect metal3 [expr {min($line, $inverter_line) - 0.25}] $step_y [expr {max($line, $inverter_line) + 0.25}] [expr {$step_y + 0.5}]
        rect metal3 [expr {$inverter_line - 0.25}] [expr {$row(inv_mid) - 0.3}] [expr {$inverter_line + 0.25}] [expr {$step_y + 0.5}]

        # branch halves, inner ends to the switch, outer ends to the trunks
        set length [drawn_length $stage $k]
        set span [expr {$length + 0.86}]
        set width $size($stage,branch_w)
        foreach side {-1 1} name {a b} {
            set res_x [expr {$side * ($branch_end - $span / 2.0)}]
            set inner [expr {$res_x - $side * ($length / 2.0 + 0.055)}]
            set inner_far [expr {$res_x - $side * ($length / 2.0 + 0.425)}]
            set outer [expr {$res_x + $side * ($length / 2.0 + 0.055)}]
            set outer_far [expr {$res_x + $side * ($length / 2.0 + 0.425)}]
            device R${name}${k}_$stage rppd $res_x $branch_y 90 w $width l $length bar 0 guard 0
            rect metal2 $inner [expr {$branch_y - 0.2}] [expr {$side * ($strip_offset - 0.1)}] [expr {$branch_y + 0.2}]
            if {[folded $stage $k]} {
                # second segment one row down, joined at the outer heads and
                # taken from its inner head to the trunk on metal4
                set return_y [expr {$branch_y - [fold_pitch $stage]}]
                device R${name}${k}_${stage}_return rppd $res_x $return_y 90 w $width l $length bar 0 guard 0
                rect metal2 $outer [expr {$return_y - 0.3}] $outer_far [expr {$branch_y + 0.3}]
                via 2 [expr {min($inner, $inner_far) + 0.085}] [expr {$return_y - 0.5}] [expr {max($inner, $inner_far) - 0.085}] [expr {$return_y + 0.5}]
                via 3 [expr {min($inner, $inner_far) + 0.085}] [expr {$return_y - 0.4}] [expr {max($inner, $inner_far) - 0.085}] [expr {$return_y + 0.4}]
                rect metal4 [expr {($inner + $inner_far) / 2.0}] [expr {$return_y - 0.6}] [expr {$side * ($trunk + 0.5)}] [expr {$return_y + 0.6}]
                continue
            }
            via 2 [expr {min($outer, $outer_far) + 0.085}] [expr {$branch_y - 0.5}] [expr {max($outer, $outer_far) - 0.085}] [expr {$branch_y + 0.5}]
            rect metal3 $outer [expr {$branch_y - 0.6}] [expr {$side * ($trunk + 0.5)}] [expr {$branch_y + 0.6}]
            via 3 [expr {$side * $trunk - 0.3}] [expr {$branch_y - 0.4}] [expr {$side * $trunk + 0.3}] [expr {$branch_y + 0.4}]
        }
        set y [expr {$branch_y + $above}]
    }

    # tie columns beside the switches, from the lower tap strip up to Rs
    ptap [expr {-$tie_outer}] $row(tap_low) [expr {-$tie_inner}] [expr {$y - 0.8}]
    ptap $tie_inner $row(tap_low) $tie_outer [expr {$y - 0.8}]

    # Rs across the axis
    set rs_l $size($stage,rs_l)
    set rs_y [expr {$y + $size($stage,rs_w) / 2.0}]
    device Rs_$stage rppd 0 $rs_y 90 w $size($stage,rs_w) l $rs_l bar 0 guard 0
    foreach side {-1 1} {
        set outer [expr {$side * ($rs_l / 2.0 + 0.055)}]
        set outer_far [expr {$side * ($rs_l / 2.0 + 0.425)}]
        via 2 [expr {min($outer, $outer_far) + 0.085}] [expr {$rs_y - 0.5}] [expr {max($outer, $outer_far) - 0.085}] [expr {$rs_y + 0.5}]
        rect metal3 $outer [expr {$rs_y - 0.6}] [expr {$side * ($trunk + 0.5)}] [expr {$rs_y + 0.6}]
        via 3 [expr {$side * $trunk - 0.3}] [expr {$rs_y - 0.4}] [expr {$side * $trunk + 0.3}] [expr {$rs_y + 0.4}]
    }

    # Cs halves: XCsa (top plate sp) on the left, XCsb (top plate sn) on the
    # right. Each bottom plate crosses on metal5 to the far trunk, where the
    # other half's top plate lands on it through TopVia1.
    set cs $size($stage,cs)
    set rs_top [expr {$rs_y + $size($stage,rs_w) / 2.0}]
    if {$caps_above} {
        set cap_y [expr {($rs_top + $row(tap_mid)) / 2.0}]
    } else {
        set cap_y [expr {($row(array) + $rs_top) / 2.0}]
    }
    device XCsa_$stage cap_cmim [expr {-$cap_x}] $cap_y 0 w $cs l $cs
    device XCsb_$stage cap_cmim $cap_x $cap_y 0 w $cs l $cs
    set plate_inner [expr {$cap_x - $cs / 2.0 - 0.6}]
    set plate_half [expr {$cs / 2.0 + 0.6}]

    # Above the array, the bridges pass below and above the halves, one from
    # each bottom plate, and each top plate comes down to its bridge over its
    # own trunk.
    if {$caps_above} {
        foreach side {-1 1} direction {-1 1} {
            set bridge_y [expr {$cap_y + $direction * ($plate_half + 2.1)}]
            set x [expr {$side * $trunk}]
            set plate_x [expr {-$side * $cap_x}]
            rect metal5 [expr {$plate_x - $side * 1.5}] $bridge_y [expr {$plate_x + $side * 1.5}] $cap_y
            rect metal5 [expr {$plate_x - $side * 1.5}] [expr {$bridge_y - 1.5}] [expr {$side * ($trunk + 0.8)}] [expr {$bridge_y + 1.5}]
            via 4 [expr {$x - 0.3}] [expr {$bridge_y - 1.3}] [expr {$x + 0.3}] [expr {$bridge_y - 0.7}]
            rect metal6 $x [expr {$cap_y - 1.0}] [expr {$side * $cap_x}] [expr {$cap_y + 1.0}]
            rect metal6 [expr {$x - 1.0}] $cap_y [expr {$x + 1.0}] [expr {$bridge_y - $direction * 0.4}]
            rect metal6 [expr {$x - 1.0}] [expr {$bridge_y - 0.4}] [expr {$x + 1.0}] [expr {$bridge_y + 1.6}]
            rect via5 [expr {$x - 0.5}] [expr {$bridge_y + 0.1}] [expr {$x + 0.5}] [expr {$bridge_y + 1.1}]
        }
    } else {
        foreach side {-1 1} offset {4.0 -4.0} {
            set bridge_y [expr {$cap_y + $offset}]
            set x [expr {$side * $trunk}]
            rect metal5 [expr {-$side * ($plate_inner + 0.1)}] [expr {$bridge_y - 1.5}] [expr {$side * ($trunk + 0.8)}] [expr {$bridge_y + 1.5}]
            via 4 [expr {$x - 0.3}] [expr {$bridge_y - 1.3}] [expr {$x + 0.3}] [expr {$bridge_y - 0.7}]
            rect metal6 [expr {$side * ($cap_x - $cs / 4.0)}] [expr {$bridge_y - 0.4}] [expr {$side * ($trunk - 0.9)}] [expr {$bridge_y + 1.6}]
            rect via5 [expr {$x - 0.5}] [expr {$bridge_y + 0.1}] [expr {$x + 0.5}] [expr {$bridge_y + 1.1}]
        }
    }

    # code inverters below the array, each drain under the foot of its gate line
    set inv_n $row(inv_n)
    set inv_p $row(inv_p)
    set inv_mid $row(inv_mid)
    set pw $size($stage,inv_pw)
    set nw $size($stage,inv_nw)
    set inverters {}
    foreach k {0 1 2} {
        set line [lindex $inverter_lines $k]
        set x [expr {$line + $strip_offset}]
        lappend inverters $x
        device IP${k}_$stage sg13_lv_pmos $x $inv_p 0 w $pw l $short_l nf 1 viagate 0
        device IN${k}_$stage sg13_lv_nmos $x $inv_n 0 w $nw l $short_l nf 1 viagate 0
        gate_pad $x [expr {$inv_p + $pw / 2.0 + 0.14}] 1
        gate_pad $x [expr {$inv_n - $nw / 2.0 - 0.14}] -1
        rect metal1 [expr {$x - 0.13}] [expr {$inv_n + $nw / 2.0 + 0.14}] [expr {$x + 0.13}] [expr {$inv_p - $pw / 2.0 - 0.14}]

        # drains up to the gate line
        rect metal2 [expr {$line - 0.1}] $inv_n [expr {$line + 0.1}] $inv_p
        rect metal2 [expr {$line - 0.2}] [expr {$inv_mid - 0.25}] [expr {$line + 0.2}] [expr {$inv_mid + 0.25}]
        via 2 [expr {$line - 0.1}] [expr {$inv_mid - 0.15}] [expr {$line + 0.1}] [expr {$inv_mid + 0.15}]

        # sources to the vss ring and the inverter vdd rail
        set source_x [expr {$x + $strip_offset}]
        rect metal2 [expr {$source_x - 0.1}] 0.05 [expr {$source_x + 0.1}] $inv_n
        via 1 [expr {$source_x - 0.1}] 0.15 [expr {$source_x + 0.1}] 0.35
        rect metal2 [expr {$source_x - 0.1}] $inv_p [expr {$source_x + 0.1}] [expr {$row(vdd_low) + 0.3}]

        # code input down to its pin on the bottom edge
        rect metal1 [expr {$x - 0.13}] [expr {$inv_mid - 0.2}] [expr {$x + 1.1}] [expr {$inv_mid + 0.2}]
        stack [expr {$x + 0.9}] $inv_mid 1 3
        rect metal3 [expr {$x + 0.65}] 0 [expr {$x + 1.15}] [expr {$inv_mid + 0.2}]
        pin $stage$k metal3 [expr {$x + 0.65}] 0 [expr {$x + 1.15}] 0.5
    }
    set well_left [expr {[tcl::mathfunc::min {*}$inverters] - 1.2}]
    set well_right [expr {[tcl::mathfunc::max {*}$inverters] + 1.6}]
    rect nwell $well_left [expr {$inv_p - $pw / 2.0 - 0.41}] $well_right [expr {$inv_p + 2.1}]
    ntap [expr {$well_left + 0.3}] [expr {$inv_p + 1.2}] [expr {$well_right - 0.3}] [expr {$inv_p + 1.8}]
    rect metal2 [expr {-$cap_edge - 1.8}] $row(vdd_low) [expr {$cap_edge + 1.8}] [expr {$row(vdd_low) + 0.6}]
    for {set x [expr {$well_left + 0.6}]} {$x < $well_right - 0.6} {set x [expr {$x + 1.0}]} {
        via 1 [expr {$x - 0.1}] [expr {$row(vdd_low) + 0.2}] [expr {$x + 0.1}] [expr {$row(vdd_low) + 0.4}]
    }
}

# Block: ctle_hf on the left, ctle_mf on the right, sharing a tap column

load eq_core
set hf [stage_geometry hf]
set mf [stage_geometry mf]
set x_hf [dict get $hf half]
set x_mf [expr {2 * [dict get $hf half] + [dict get $mf half] - 0.8}]
set width [expr {$x_mf + [dict get $mf half]}]

set ax $x_hf
stage hf
set ax $x_mf
stage mf
set ax 0

# ring ends
ptap 0 0 $width 0.5
ptap 0 $row(top) $width $height

# hf inputs from the left edge
foreach name {inp inn} line [list $row(gate_a) $row(gate_b)] {
    rect metal3 0 $line $x_hf [expr {$line + 0.5}]
    pin $name metal3 0 $line 0.5 [expr {$line + 0.5}]
}

# hf outputs down to the mf gate lines
set mid_p [expr {$x_mf - 13.5}]
set mid_n [expr {$x_mf - 12.0}]
foreach net {midp midn} x [list $mid_p $mid_n] from [list $row(out_p) $row(out_n)] to [list $row(gate_a) $row(gate_b)] {
    rect metal3 $x_hf $from [expr {$x + 0.3}] [expr {$from + 0.5}]
    rect metal3 $x $to $x_mf [expr {$to + 0.5}]
    rect metal4 [expr {$x - 0.3}] $to [expr {$x + 0.3}] [expr {$from + 0.5}]
    via 3 [expr {$x - 0.2}] [expr {$from + 0.05}] [expr {$x + 0.2}] [expr {$from + 0.45}]
    via 3 [expr {$x - 0.2}] [expr {$to + 0.05}] [expr {$x + 0.2}] [expr {$to + 0.45}]

    # Name the net for the benches' probes. The label is no port, and it
    # keeps the name in a layout that no longer matches the schematic.
    setbox [expr {$x - 0.3}] $from [expr {$x + 0.3}] [expr {$from + 0.5}]
    label $net c metal3
}

# mf outputs to the right edge
foreach name {outp outn} line [list $row(out_p) $row(out_n)] {
    rect metal3 $x_mf $line $width [expr {$line + 0.5}]
    pin $name metal3 [expr {$width - 0.5}] $line $width [expr {$line + 0.5}]
}

# bias line and supplies
rect metal3 0 $row(nbias) $width [expr {$row(nbias) + 0.5}]
pin nbias metal3 0 $row(nbias) 0.5 [expr {$row(nbias) + 0.5}]
pin vdd metal3 0.5 $row(vdd) 2.5 [expr {$row(vdd) + 2.5}]
pin vss metal1 0.5 0.07 2.5 0.43

puts "eq_core: [format %.2f $width] x [format %.2f $height] um, written to $gds_out"
gds write $gds_out
quit -noprompt
