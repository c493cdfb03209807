# Equalizer core layout

# Device sizes in um, as in circuits/ctle_hf.sp and circuits/ctle_mf.sp
foreach stage {hf mf} {
    set size($stage,load_w)    4
    set size($stage,tail_w)    60
    set size($stage,tail_l)    0.5
    set size($stage,tail_ng)   12
    set size($stage,pair_l)    0.13
    set size($stage,inv_pw)    1
    set size($stage,inv_nw)    0.5
}
set size(hf,load_l)    6.3
set size(hf,pair_w)    240
set size(hf,pair_ng)   24
set size(hf,rs_w)      2
set size(hf,rs_l)      18.4
set size(hf,cs)        19
set size(hf,branch_w)  {1 1 2}
set size(hf,branch_l)  {17.09 8.41 8.41}
set size(hf,gate_w)    {20 40 80}
set size(hf,gate_ng)   {4 8 16}
set size(mf,load_l)    7.6
set size(mf,pair_w)    80
set size(mf,pair_ng)   8
set size(mf,shelf_w)   8
set size(mf,shelf_l)   3.63
set size(mf,cc)        25.8
set size(mf,string_w)  8
set size(mf,string_l)  {3.29 0.84 1.96 4.19}
set size(mf,switch_w)  100
set size(mf,switch_ng) 20

# Switches, transmission gates and code inverters keep the minimum length,
# which the strip offsets and gate stubs below assume.
set short_l 0.13

# Check what the drawing assumes
foreach stage {hf mf} {
    if {($size($stage,pair_ng) / 2) % 2 != 0} {
        error "eq_core: pair_ng of $stage must split into four even units"
    }
}
if {$size(hf,cs) > 30.0 || $size(mf,cc) > 30.0} {
    error "eq_core: a capacitor side is over the 30 um of one cap_cmim"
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

# Paint a via of level n over its cut region, with both metals 0.05 around it.
# Magic fills the region with cuts, at the wider array spacing where it is large.
proc via {n x1 y1 x2 y2} {
    set upper [expr {$n + 1}]
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    rect metal$n [expr {$left - 0.05}] [expr {$low - 0.05}] [expr {$right + 0.05}] [expr {$high + 0.05}]
    rect metal$upper [expr {$left - 0.05}] [expr {$low - 0.05}] [expr {$right + 0.05}] [expr {$high + 0.05}]
    rect via$n $left $low $right $high
}

# Vias of every level from metal `from` up to metal `to` over one region
proc vias {from to x1 y1 x2 y2} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x1 $y1 $x2 $y2
    }
}

# TopVia1 from metal5 to TopMetal1, which must overlap its cuts by 0.42
proc topvia {x1 y1 x2 y2} {
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 [expr {min($x1, $x2) - 0.4}] [expr {min($y1, $y2) - 0.4}] \
        [expr {max($x1, $x2) + 0.4}] [expr {max($y1, $y2) + 0.4}]
    rect via5 $x1 $y1 $x2 $y2
}

# Stack vias from metal `from` to metal `to` at a point, with pads of minimum area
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

# Place a generated device with its cell origin at (x, y)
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

# Gate stub from a gate bar at y (top edge when direction is 1, bottom edge
# when -1) to a metal2 pad with a via2 on it, at x
proc gate_stub {x y direction {upper 1}} {
    set near [expr {$y - $direction * 0.06}]
    set far [expr {$y + $direction * 0.5}]
    set cut [expr {$y + $direction * 0.28}]
    rect metal1 [expr {$x - 0.15}] $near [expr {$x + 0.15}] $far
    via 1 [expr {$x - 0.1}] [expr {$cut - 0.1}] [expr {$x + 0.1}] [expr {$cut + 0.1}]
    rect metal2 [expr {$x - 0.2}] [expr {$cut - 0.2}] [expr {$x + 0.2}] [expr {$cut + 0.2}]
    if {$upper} {
        via 2 [expr {$x - 0.1}] [expr {$cut - 0.1}] [expr {$x + 0.1}] [expr {$cut + 0.1}]
    }
    return $cut
}

# Head of a rotated rppd of length l about x: the inner and outer x of its
# metal2 head on side (-1 left, 1 right)
proc head {x l side} {
    set inner [expr {$x + $side * ($l / 2.0 + 0.055)}]
    set outer [expr {$x + $side * ($l / 2.0 + 0.425)}]
    return [list [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]]
}

# Rows shared by both stages, from the bottom: code buffers, the degeneration
# arrays, the vss strap under the tails, tails, bias line, pair, gate and
# output lines, loads and the vdd rail

set row(inv_n)     2.0
set row(inv_mid)   3.2
set row(inv_p)     4.4
set row(vdd_low)   [expr {$row(inv_p) + 1.2}]
set row(tap_low)   7.1
set row(array)     8.1

# hf array: three transmission-gate rows, Rs, then the two Cs halves
set gate_row 13.6
set hf_rs_y [expr {$row(array) + 3 * $gate_row + 1.7}]
set hf_cap_pitch [expr {$size(hf,cs) + 1.2 + 0.8}]
set hf_cap_low [expr {$hf_rs_y + $size(hf,rs_w) / 2.0 + 0.5}]
set hf_top [expr {$hf_cap_low + 2 * $hf_cap_pitch - 0.8}]

# mf array: the shelf capacitor rows, gate lines, the Rs string, its bus
set cc_plate [expr {$size(mf,cc) + 1.2}]
set cc_lane 4.5
set mf_cap_low [expr {$row(array) + $cc_plate / 2.0 + 0.4}]
set mf_cap_high [expr {$mf_cap_low + $cc_plate + 2 * $cc_lane + 0.6}]
set mf_tap [expr {$mf_cap_high + $cc_plate / 2.0 + 0.6}]
set mf_switch [expr {$mf_tap + 0.5 + 5.9}]
set mf_string [expr {$mf_switch + 7.5}]
set mf_bus [expr {$mf_string + $size(mf,string_w) / 2.0 + 0.6}]
set mf_top [expr {$mf_bus + 4.0}]

set array_top [expr {max($hf_top, $mf_top)}]
set tail_finger [expr {$size(hf,tail_w) / $size(hf,tail_ng)}]
set pair_finger [expr {$size(hf,pair_w) / $size(hf,pair_ng)}]
set load_l [expr {max($size(hf,load_l), $size(mf,load_l))}]

set row(vss)       [expr {$array_top + 0.6}]
set row(tail)      [expr {$row(vss) + 5.0}]
set row(nbias)     [expr {$row(tail) + $tail_finger / 2.0 + 0.58}]
set row(tap_high)  [expr {$row(tail) + $tail_finger / 2.0 + 1.4}]
set row(pair)      [expr {$row(tap_high) + 0.5 + 1.2 + $pair_finger / 2.0}]
set row(line1)     [expr {$row(pair) + $pair_finger / 2.0 + 1.0}]
set row(line2)     [expr {$row(line1) + 1.0}]
set row(line3)     [expr {$row(line2) + 1.0}]
set row(line4)     [expr {$row(line3) + 1.0}]
set row(load)      [expr {$row(line4) + 1.0 + $load_l / 2.0 + 0.425}]
set row(vdd)       [expr {$row(load) + $load_l / 2.0 - 0.1}]
set row(top)       [expr {$row(vdd) + 3.1}]
set height         [expr {$row(top) + 0.5}]

# Stage outlines: half widths, trunk centres and trunk half width
set trunk_half 1.5
set geometry(hf,trunk) 29.0
set geometry(hf,half)  34.0
set geometry(mf,trunk) 14.0
set geometry(mf,half)  64.5

# Gate lines and output straps, from the bottom: the right half is the
# left one mirrored with every net swapped for its partner, and the lines
# cross over on the axis.
array set line_of {
    left,gate_b 1 left,gate_a 2 left,out_p 3 left,out_n 4
    right,gate_a 1 right,gate_b 2 right,out_n 3 right,out_p 4
}

proc line_y {part role} {
    global row line_of
    return $row(line$line_of($part,$role))
}

# Two lines of 0.5 um that swap rows on the axis: the lower left one rises
# to the upper right on metal3, and the upper left one passes under it on
# metal2 to the lower right.
proc crossover {low reach} {
    set high [expr {$low + 1.0}]
    rect metal3 [expr {-$reach}] $low 0.2 [expr {$low + 0.5}]
    rect metal3 -0.2 $low 0.2 [expr {$high + 0.5}]
    rect metal3 -0.2 $high $reach [expr {$high + 0.5}]
    rect metal3 [expr {-$reach}] $high -0.45 [expr {$high + 0.5}]
    rect metal3 0.45 $low $reach [expr {$low + 0.5}]
    rect metal2 -1.1 $high 0.2 [expr {$high + 0.5}]
    rect metal2 -0.2 $low 0.2 [expr {$high + 0.5}]
    rect metal2 -0.2 $low 1.1 [expr {$low + 0.5}]
    via 2 -1.0 [expr {$high + 0.15}] -0.6 [expr {$high + 0.35}]
    via 2 0.6 [expr {$low + 0.15}] 1.0 [expr {$low + 0.35}]
}

# Loads, pair, tails and source trunks of one stage about the axis ax
proc stage_core {stage} {
    global size row geometry height trunk_half tail_finger
    set half $geometry($stage,half)
    set trunk $geometry($stage,trunk)

    # substrate taps around and across the stage
    ptap [expr {-$half}] 0 [expr {-$half + 0.8}] $height
    ptap [expr {$half - 0.8}] 0 $half $height
    foreach y [list $row(tap_low) $row(tap_high)] {
        ptap [expr {-$half}] $y $half [expr {$y + 0.5}]
    }

    # Loads, each split into two parallel fingers, placed Rp Rn Rn Rp
    set load_w [expr {$size($stage,load_w) / 2.0}]
    set load_l $size($stage,load_l)
    set pad_half [expr {$load_w / 2.0 - 0.07}]
    set load_y [expr {$row(vdd) + 0.1 - $load_l / 2.0}]
    set pad_low [expr {$load_y - $load_l / 2.0 - 0.425}]
    set pad_high [expr {$load_y + $load_l / 2.0 + 0.055}]
    set index 0
    foreach role {p n n p} {
        set x [expr {($index - 1.5) * ($load_w + 1.5)}]
        device R${role}${index}_$stage rppd $x $load_y 0 w $load_w l $load_l bar 0 guard 0
        set strap [line_y [expr {$index < 2 ? "left" : "right"}] out_$role]
        rect metal2 [expr {$x - 0.3}] $strap [expr {$x + 0.3}] [expr {$pad_low + 0.1}]
        via 2 [expr {$x - 0.2}] [expr {$strap + 0.05}] [expr {$x + 0.2}] [expr {$strap + 0.45}]
        via 2 [expr {$x - $pad_half + 0.05}] [expr {$pad_high + 0.05}] [expr {$x + $pad_half - 0.05}] [expr {$pad_high + 0.32}]
        incr index
    }
    set load_edge [expr {2 * ($load_w + 1.5) + 0.5}]

    # vdd rail on metal3 and metal4
    rect metal3 [expr {-$half}] $row(vdd) $half [expr {$row(vdd) + 2.5}]
    via 3 [expr {-$half + 0.3}] [expr {$row(vdd) + 0.3}] [expr {$half - 0.3}] [expr {$row(vdd) + 2.2}]

    # Input pair in ABBA, the right half mirrored, under four bands: two
    # source rows, then two drain rows. The right half holds the mirror image
    # of the left with every net swapped for its partner (sn sp outp outn
    # from the bottom on the left, sp sn outn outp on the right), so that each
    # source lies beside the far side's drain for the same length and both
    # sides meet the same neighbours. Drain strips carry metal2 only under
    # their own band, because full metal2 strips couple each drain to its
    # source. The source bands are taller, for more vias on each strip.
    set pair_l $size($stage,pair_l)
    set pitch [expr {$pair_l + 0.38}]
    set finger [expr {$size($stage,pair_w) / $size($stage,pair_ng)}]
    set unit_nf [expr {$size($stage,pair_ng) / 2}]
    set unit [expr {$unit_nf * $pitch + 0.3}]
    set step [expr {$unit + 1.0}]
    set pair_y $row(pair)
    set pair_top [expr {$pair_y + $finger / 2.0}]
    set drain_band 1.2
    set source_band [expr {($finger - 2.4) / 2.0 - $drain_band}]
    set low [expr {$pair_y - $finger / 2.0 + 0.3}]
    foreach band {1 2 3 4} {
        set band_low($band) $low
        set band_high($band) [expr {$low + ($band <= 2 ? $source_band : $drain_band)}]
        set low [expr {$band_high($band) + 0.6}]
    }
    array set band_of {
        left,sn 1 left,sp 2 left,outp 3 left,outn 4
        right,sp 1 right,sn 2 right,outn 3 right,outp 4
    }
    set index 0
    foreach role {A B B A} {
        set x [expr {($index - 1.5) * $step}]
        set flip [expr {$index < 2 ? 1 : -1}]
        set part [expr {$index < 2 ? "left" : "right"}]
        device M${role}${index}_$stage sg13_lv_nmos $x $pair_y [expr {$index < 2 ? "0" : "h"}] \
            w $finger l $pair_l nf $unit_nf conn_gates 1 viagate 0 viasrc 0 viadrn 0
        for {set strip 0} {$strip <= $unit_nf} {incr strip} {
            set strip_x [expr {$x + $flip * ($strip - $unit_nf / 2.0) * $pitch}]
            if {$strip % 2 == 0} {
                set net [expr {$role eq "A" ? "outn" : "outp"}]
            } else {
                set net [expr {$role eq "A" ? "sp" : "sn"}]
            }
            set band $band_of($part,$net)
            via 1 [expr {$strip_x - 0.1}] [expr {$band_low($band) + 0.05}] [expr {$strip_x + 0.1}] [expr {$band_high($band) - 0.05}]
            if {[string match out* $net]} {
                via 2 [expr {$strip_x - 0.1}] [expr {$band_low($band) + 0.05}] [expr {$strip_x + 0.1}] [expr {$band_high($band) - 0.05}]
            }
        }

        # gate stub up to the line of its input
        set line [line_y $part [expr {$role eq "A" ? "gate_a" : "gate_b"}]]
        rect metal1 [expr {$x - 0.15}] [expr {$pair_top + 0.14}] [expr {$x + 0.15}] [expr {$pair_top + 0.6}]
        via 1 [expr {$x - 0.1}] [expr {$pair_top + 0.32}] [expr {$x + 0.1}] [expr {$pair_top + 0.52}]
        rect metal2 [expr {$x - 0.15}] [expr {$pair_top + 0.27}] [expr {$x + 0.15}] [expr {$line + 0.5}]
        via 2 [expr {$x - 0.1}] [expr {$line + 0.15}] [expr {$x + 0.1}] [expr {$line + 0.35}]
        incr index
    }
    set pair_edge [expr {1.5 * $step + $unit / 2.0}]

    # Gate lines and straps reach equally far, so that a gate line lies
    # beside the far side's strap for the same length on either side.
    set reach [expr {max($pair_edge, $load_edge)}]
    set geometry($stage,reach) $reach
    crossover $row(line1) $reach
    crossover $row(line3) $reach

    # Drain bands, crossing over in the gap on the axis: outn on metal3, outp
    # through a metal4 bridge over it. The outp band ends stand 0.25 off the
    # 0.4 um jog, where they face it over their full 1.2 um: metal3 lines
    # wider than 0.39 um that run side by side for over 1.0 um keep 0.24 apart.
    rect metal3 [expr {-$pair_edge}] $band_low(3) -0.45 $band_high(3)
    rect metal3 [expr {-$pair_edge}] $band_low(4) 0.2 $band_high(4)
    rect metal3 -0.2 $band_low(3) $pair_edge $band_high(3)
    rect metal3 0.45 $band_low(4) $pair_edge $band_high(4)
    rect metal3 -0.2 $band_low(3) 0.2 $band_high(4)
    rect metal4 -2.0 $band_low(3) 0.2 $band_high(3)
    rect metal4 -0.2 $band_low(3) 0.2 $band_high(4)
    rect metal4 -0.2 $band_low(4) 2.0 $band_high(4)
    via 3 -1.9 [expr {$band_low(3) + 0.1}] -0.5 [expr {$band_high(3) - 0.1}]
    via 3 0.5 [expr {$band_low(4) + 0.1}] 1.9 [expr {$band_high(4) - 0.1}]

    # Source bands: metal2 over each half, so that every strip's via1 column
    # feeds one via2 array, and metal3 and metal4 out to the trunks, which
    # both leave from the second row. sp crosses over on metal3 and sn on
    # metal4, each over a jog as wide as the lower band's vias allow.
    set outer [expr {$trunk + $trunk_half}]
    set jog 2.4
    foreach side {-1 1} {
        foreach band {1 2} {
            set x1 [expr {$side * ($pair_edge - 0.2)}]
            rect metal2 $x1 $band_low($band) [expr {$side * 0.3}] $band_high($band)
            set inner [expr {$side < 0 && $band == 1 ? -$jog - 0.3 : $side * 0.5}]
            via 2 [expr {$x1 - $side * 0.15}] [expr {$band_low($band) + 0.15}] $inner [expr {$band_high($band) - 0.15}]
        }
    }
    rect metal3 [expr {-$outer}] $band_low(2) 0.2 $band_high(2)
    rect metal3 [expr {-$jog}] $band_low(1) 0.2 $band_high(2)
    rect metal3 [expr {-$jog}] $band_low(1) $pair_edge $band_high(1)
    rect metal3 [expr {-$pair_edge}] $band_low(1) [expr {-$jog - 0.25}] $band_high(1)
    rect metal3 0.45 $band_low(2) $outer $band_high(2)
    rect metal4 [expr {-$pair_edge}] $band_low(1) $jog $band_high(1)
    rect metal4 -0.2 $band_low(1) $jog $band_high(2)
    rect metal4 -0.2 $band_low(2) $outer $band_high(2)
    rect metal4 [expr {-$outer}] $band_low(2) -0.45 $band_high(2)
    rect metal4 [expr {$jog + 0.25}] $band_low(1) $pair_edge $band_high(1)
    foreach side {-1 1} {
        via 3 [expr {$side * ($outer - 0.2)}] [expr {$band_low(2) + 0.2}] [expr {$side * 0.65}] [expr {$band_high(2) - 0.2}]
        via 3 [expr {$side * ($pair_edge - 0.2)}] [expr {$band_low(1) + 0.2}] [expr {$side * ($jog + 0.45)}] [expr {$band_high(1) - 0.2}]
    }

    # metal5 over the metal4 of both sources, for the resistance that the
    # crossing adds
    rect metal5 [expr {-$pair_edge}] $band_low(1) $jog $band_high(1)
    rect metal5 -0.2 $band_low(1) $jog $band_high(2)
    rect metal5 -0.2 $band_low(2) $outer $band_high(2)
    rect metal5 [expr {-$outer}] $band_low(2) -0.45 $band_high(2)
    rect metal5 [expr {$jog + 0.25}] $band_low(1) $pair_edge $band_high(1)
    via 4 [expr {-$pair_edge + 0.2}] [expr {$band_low(1) + 0.2}] [expr {$jog - 0.2}] [expr {$band_high(1) - 0.2}]
    via 4 0.0 [expr {$band_low(2) + 0.2}] [expr {$outer - 0.2}] [expr {$band_high(2) - 0.2}]
    via 4 [expr {-$outer + 0.2}] [expr {$band_low(2) + 0.2}] -0.65 [expr {$band_high(2) - 0.2}]
    via 4 [expr {$jog + 0.45}] [expr {$band_low(1) + 0.2}] [expr {$pair_edge - 0.2}] [expr {$band_high(1) - 0.2}]

    # dummies, with gate, drain and source tied down to the tap strip
    foreach side {-1 1} name {l r} {
        set x [expr {$side * ($pair_edge + 1.66)}]
        device MD${name}_$stage sg13_lv_nmos $x $pair_y 0 w $finger l $pair_l nf 2 conn_gates 1 viagate 0
        rect metal1 [expr {$x - 0.66}] [expr {$row(tap_high) + 0.3}] [expr {$x + 0.66}] [expr {$pair_y - $finger / 2.0 + 0.3}]
    }

    # drain columns up to the load straps, each from its upper band
    foreach side {-1 1} {
        set strap $row(line4)
        set x1 [expr {$side * 0.45}]
        set x2 [expr {$side * 1.25}]
        rect metal4 $x1 [expr {$band_low(4) + 0.05}] $x2 [expr {$strap + 0.5}]
        via 3 [expr {$x1 + $side * 0.05}] [expr {$band_low(4) + 0.1}] [expr {$x2 - $side * 0.05}] [expr {$band_high(4) - 0.1}]
        via 3 [expr {$x1 + $side * 0.05}] [expr {$strap + 0.05}] [expr {$x2 - $side * 0.05}] [expr {$strap + 0.45}]
    }

    # Tails mirrored about the axis. Drains join a metal3 band over their
    # upper half that runs out to the trunk. Sources join metal3 over their
    # lower half and run down on metal2 to the vss strap below, which is a
    # tap strip under metal1, metal2 and metal3 across the stage.
    set tail_l $size($stage,tail_l)
    set tail_ng $size($stage,tail_ng)
    set tail_pitch [expr {$tail_l + 0.38}]
    set tail_width [expr {$tail_ng * $tail_pitch + 0.3}]
    set tail_y $row(tail)
    set strap_low $row(vss)
    foreach side {-1 1} name {p n} {
        set x [expr {$side * (0.5 + $tail_width / 2.0)}]
        device Mt${name}_$stage sg13_lv_nmos $x $tail_y [expr {$side < 0 ? "0" : "h"}] \
            w $tail_finger l $tail_l nf $tail_ng conn_gates 1 viagate 0
        for {set strip 0} {$strip <= $tail_ng} {incr strip} {
            set strip_x [expr {$x + ($strip - $tail_ng / 2.0) * $tail_pitch}]
            if {$strip % 2 == 0} {
                via 2 [expr {$strip_x - 0.1}] [expr {$tail_y - 2.2}] [expr {$strip_x + 0.1}] [expr {$tail_y - 0.3}]
                rect metal2 [expr {$strip_x - 0.1}] $strap_low [expr {$strip_x + 0.1}] [expr {$tail_y - 2.4}]
            } else {
                via 2 [expr {$strip_x - 0.1}] [expr {$tail_y + 0.3}] [expr {$strip_x + 0.1}] [expr {$tail_y + 2.2}]
            }
        }
        set reach [expr {$trunk + $trunk_half}]
        rect metal3 [expr {$side * 0.5}] [expr {$tail_y + 0.25}] [expr {$side * $reach}] [expr {$tail_y + 2.25}]
        via 3 [expr {$side * $trunk - 1.2}] [expr {$tail_y + 0.45}] [expr {$side * $trunk + 1.2}] [expr {$tail_y + 2.05}]

        # gate stubs up to the bias line
        foreach gate [list 1 [expr {$tail_ng / 2}] [expr {$tail_ng - 2}]] {
            set gate_x [expr {$x + ($gate + 0.5 - $tail_ng / 2.0) * $tail_pitch}]
            gate_stub $gate_x [expr {$tail_y + $tail_finger / 2.0 + 0.3}] 1
        }
    }

    # vss strap, and the sources' metal3 down to it
    set strap_high [expr {$strap_low + 2.0}]
    ptap [expr {-$half}] $strap_low $half [expr {$strap_low + 1.4}]
    rect metal2 [expr {-$half}] $strap_low $half $strap_high
    rect metal3 [expr {-$half}] $strap_low $half [expr {$tail_y - 0.25}]
    via 1 [expr {-$half + 0.2}] [expr {$strap_low + 0.2}] [expr {$half - 0.2}] [expr {$strap_low + 1.2}]
    via 2 [expr {-$half + 0.2}] [expr {$strap_low + 0.2}] [expr {$half - 0.2}] [expr {$strap_high - 0.2}]

    # source trunks, sp on the left and sn on the right, metal4 under metal5
    foreach side {-1 1} net {sp sn} {
        set x [expr {$side * $trunk}]
        set top $band_high(2)
        set bottom $geometry($stage,trunk_bottom)
        rect metal4 [expr {$x - $trunk_half}] $bottom [expr {$x + $trunk_half}] $top
        via 4 [expr {$x - $trunk_half + 0.2}] [expr {$bottom + 0.2}] [expr {$x + $trunk_half - 0.2}] [expr {$top - 0.2}]
    }
}

# Code buffers share one row at the bottom. Each A inverter takes a code pin;
# an hf bit adds a B inverter to its left for the PMOS gates.
set buffer_x(hf) {-2.5 1.5 5.5}
set buffer_x(mf) {-4.0 0.0 4.0}

proc gate_line {stage kind k} {
    global buffer_x
    set x [lindex $buffer_x($stage) $k]
    return [expr {$kind eq "g" ? $x - 0.7 : $x - 2.255}]
}

# Transmission-gate branches of ctle_hf. Each row holds Ra, the NMOS over
# the PMOS, and Rb. Each device is drawn as two mirrored halves either side of
# the axis, and every strip pattern and band is mirrored with a and b
# exchanged, so both nodes carry the same diffusion and wiring. A strip joins
# a through a metal2 band over the upper half of the devices and b through one
# over the lower half. Both bands run from bar to bar, so that the code lines
# between the bars cross a and b alike. Each PMOS half sits in a well of its
# own, tied to its own side (a on the left, b on the right).
proc hf_branches {} {
    global size row geometry trunk_half gate_row short_l
    set trunk $geometry(hf,trunk)
    set bar_inner 7.0
    set bar_outer 8.0
    set band_end [expr {$bar_inner - 0.3}]
    set head_edge 8.8
    foreach k {0 1 2} {
        set base [expr {$row(array) + $k * $gate_row}]
        set yp [expr {$base + 3.6}]
        set yn [expr {$yp + 6.0}]
        set yc [expr {$yp + 3.0}]
        set nf [expr {[lindex $size(hf,gate_ng) $k] / 2}]
        set unit [expr {[lindex $size(hf,gate_w) $k] / [lindex $size(hf,gate_ng) $k]}]
        set last [expr {$nf * 0.255}]
        set active [expr {$last + 0.15}]

        # Half centres: the wells of the PMOS halves keep 1.8 um apart.
        set centre [expr {$active + 1.25}]
        set reach [expr {$centre + $active}]

        foreach side {-1 1} half {a b} {
            set x [expr {$side * $centre}]
            set orient [expr {$side < 0 ? "0" : "h"}]
            device TGn${k}${half}_hf sg13_lv_nmos $x $yn $orient w $unit l $short_l nf $nf conn_gates 1 viagate 0 viasrc 0 viadrn 0
            device TGp${k}${half}_hf sg13_lv_pmos $x $yp $orient w $unit l $short_l nf $nf conn_gates 1 viagate 0 viasrc 0 viadrn 0

            # outer strips of a half on its own side's node
            foreach y [list $yn $yp] {
                for {set strip 0} {$strip <= $nf} {incr strip} {
                    set strip_x [expr {$x + ($strip - $nf / 2.0) * 0.51}]
                    set own [expr {$strip % 2 == 0}]
                    if {($side < 0) == $own} {
                        via 1 [expr {$strip_x - 0.1}] [expr {$y + 0.25}] [expr {$strip_x + 0.1}] [expr {$y + 2.3}]
                    } else {
                        via 1 [expr {$strip_x - 0.1}] [expr {$y - 2.3}] [expr {$strip_x + 0.1}] [expr {$y - 0.25}]
                    }
                }
            }

            # well and its tie on the outer side, into the band of its node
            set edge [expr {$side * $reach}]
            set y_tie [expr {$side < 0 ? $yp + 0.85 : $yp - 0.85}]
            rect nwell $edge [expr {$yp - 2.81}] [expr {$edge + $side * 1.4}] [expr {$yp + 2.81}]
            ntap [expr {min($edge + $side * 0.5, $edge + $side * 1.1)}] [expr {$yp - 1.5}] \
                [expr {max($edge + $side * 0.5, $edge + $side * 1.1)}] [expr {$yp + 1.5}]
            via 1 [expr {$edge + $side * 0.65}] [expr {$y_tie - 0.55}] [expr {$edge + $side * 0.95}] [expr {$y_tie + 0.55}]
        }

        # bands and bars, a on the left and b on the right
        foreach y [list $yn $yp] {
            rect metal2 [expr {-$bar_outer}] [expr {$y + 0.2}] $band_end [expr {$y + 2.35}]
            rect metal2 [expr {-$band_end}] [expr {$y - 2.35}] $bar_outer [expr {$y - 0.2}]
        }
        foreach side {-1 1} {
            set x1 [expr {$side * $bar_inner}]
            set x2 [expr {$side * $bar_outer}]
            rect metal2 $x1 [expr {$yp - 2.35}] $x2 [expr {$yn + 2.35}]
            via 2 [expr {min($x1, $x2) + 0.15}] [expr {$yp - 2.2}] [expr {max($x1, $x2) - 0.15}] [expr {$yn + 2.2}]
        }

        # gate bars of both halves joined at both ends
        foreach y [list $yn $yp] {
            foreach edge {-2.8 2.64} {
                rect metal1 [expr {-$reach + 0.15}] [expr {$y + $edge}] [expr {$reach - 0.15}] [expr {$y + $edge + 0.16}]
            }
        }

        # gates: g on the NMOS top bar, h on the PMOS bottom bar, each bar
        # drawn out to its line from the buffers
        foreach kind {g h} y [list [expr {$yn + 2.64}] [expr {$yp - 2.8}]] direction {1 -1} {
            set line [gate_line hf $kind $k]
            set low [expr {min($line - 0.15, -$reach + 0.15)}]
            set high [expr {max($line + 0.15, $reach - 0.15)}]
            rect metal1 $low $y $high [expr {$y + 0.16}]
            set edge [expr {$direction > 0 ? $y + 0.16 : $y}]
            set cut [gate_stub $line $edge $direction]
            rect metal3 [expr {$line - 0.15}] $row(inv_mid) [expr {$line + 0.15}] [expr {$cut + 0.15}]
        }

        # substrate tie over the NMOS
        ptap -6.6 [expr {$yn + 3.45}] 6.6 [expr {$yn + 3.95}]

        # Ra and Rb, inner heads to the bars, outer heads to the trunks
        set width [lindex $size(hf,branch_w) $k]
        set length [lindex $size(hf,branch_l) $k]
        set head_half [expr {$width / 2.0 - 0.07}]
        set res_x [expr {$head_edge + 0.425 + $length / 2.0}]
        foreach side {-1 1} name {a b} {
            device R${name}${k}_hf rppd [expr {$side * $res_x}] $yc 90 w $width l $length bar 0 guard 0
            lassign [head [expr {$side * $res_x}] $length [expr {-$side}]] inner_low inner_high
            lassign [head [expr {$side * $res_x}] $length $side] outer_low outer_high
            rect metal2 [expr {$side > 0 ? $bar_inner + 0.5 : $inner_low}] [expr {$yc - $head_half}] \
                [expr {$side > 0 ? $inner_high : -$bar_inner - 0.5}] [expr {$yc + $head_half}]
            rect metal2 [expr {$side > 0 ? $outer_low : -$trunk - 1.3}] [expr {$yc - $head_half}] \
                [expr {$side > 0 ? $trunk + 1.3 : $outer_high}] [expr {$yc + $head_half}]
            rect metal2 [expr {$side * $trunk - 1.3}] [expr {$yc - 1.3}] [expr {$side * $trunk + 1.3}] [expr {$yc + 1.3}]
            vias 2 4 [expr {$side * $trunk - 1.2}] [expr {$yc - 1.2}] [expr {$side * $trunk + 1.2}] [expr {$yc + 1.2}]
        }
    }
}

# Rs across the axis and the two Cs halves above it. XCsb (top plate sn) is
# the lower half and XCsa (top plate sp) the upper one. Each bottom plate
# runs out on metal5 into one trunk, and each top plate on TopMetal1 over
# the other trunk, where it lands through TopVia1.
proc hf_degeneration {} {
    global size geometry hf_rs_y hf_cap_low hf_cap_pitch
    set trunk $geometry(hf,trunk)
    set rs_l $size(hf,rs_l)
    set head_half [expr {$size(hf,rs_w) / 2.0 - 0.07}]
    device Rs_hf rppd 0 $hf_rs_y 90 w $size(hf,rs_w) l $rs_l bar 0 guard 0
    foreach side {-1 1} {
        lassign [head 0 $rs_l $side] low high
        rect metal2 [expr {$side > 0 ? $low : -$trunk - 1.3}] [expr {$hf_rs_y - $head_half}] \
            [expr {$side > 0 ? $trunk + 1.3 : $high}] [expr {$hf_rs_y + $head_half}]
        rect metal2 [expr {$side * $trunk - 1.3}] [expr {$hf_rs_y - 1.3}] [expr {$side * $trunk + 1.3}] [expr {$hf_rs_y + 1.3}]
        vias 2 4 [expr {$side * $trunk - 1.2}] [expr {$hf_rs_y - 1.2}] [expr {$side * $trunk + 1.2}] [expr {$hf_rs_y + 1.2}]
    }

    set cs $size(hf,cs)
    set plate [expr {$cs / 2.0 + 0.6}]
    foreach name {Csb Csa} index {0 1} bottom_side {-1 1} {
        set y [expr {$hf_cap_low + $plate + $index * $hf_cap_pitch}]
        device X${name}_hf cap_cmim 0 $y 0 w $cs l $cs
        rect metal5 [expr {$bottom_side * $trunk}] [expr {$y - $plate}] [expr {$bottom_side * ($plate - 0.1)}] [expr {$y + $plate}]
        set top_x [expr {-$bottom_side * $trunk}]
        rect metal6 0 [expr {$y - 4.0}] [expr {$top_x - $bottom_side * 1.0}] [expr {$y + 4.0}]
        topvia [expr {$top_x - 1.0}] [expr {$y - 3.4}] [expr {$top_x + 1.0}] [expr {$y + 3.4}]
    }
}

# Rs string of ctle_mf, mirrored about the axis: from the axis out, the mid
# bar, then a cell per bit (its switch under its segment) between node bars,
# then R0 and the bus to the trunk. A switch's strips alternate between the
# node bars either side of its cell: the outer node joins a metal2 band over
# the upper half of the strips, the inner node one over the lower half.
set cell_half 5.85
set node_bar 0.6
set cell_pitch [expr {2 * $cell_half + 2 * $node_bar}]

proc mf_cell_x {k} {
    global cell_half node_bar cell_pitch
    return [expr {$node_bar + $cell_half + (3 - $k) * $cell_pitch}]
}

proc mf_string {} {
    global size short_l mf_switch mf_string mf_bus mf_top cell_half node_bar cell_pitch
    set nf $size(mf,switch_ng)
    set unit [expr {$size(mf,switch_w) / $nf}]
    set last [expr {$nf * 0.255}]
    set width $size(mf,string_w)
    set head_half [expr {$width / 2.0 - 0.07}]
    set ys $mf_switch
    set yr $mf_string
    set bar_low [expr {$ys - 2.35}]
    set bar_high [expr {$yr + $head_half}]

    # node bars, metal2 under metal3
    for {set index -3} {$index <= 3} {incr index} {
        set x [expr {$index * $cell_pitch}]
        rect metal2 [expr {$x - $node_bar}] $bar_low [expr {$x + $node_bar}] $bar_high
        via 2 [expr {$x - $node_bar + 0.15}] [expr {$bar_low + 0.15}] [expr {$x + $node_bar - 0.15}] [expr {$bar_high - 0.15}]
    }

    foreach side {-1 1} half {p n} {
        foreach k {1 2 3} {
            set xc [expr {$side * [mf_cell_x $k]}]
            set outer_bar [expr {$xc + $side * ($cell_half + $node_bar)}]
            set inner_bar [expr {$xc - $side * ($cell_half + $node_bar)}]

            # switch and its bands
            device S${k}${half}_mf sg13_lv_nmos $xc $ys 0 w $unit l $short_l nf $nf conn_gates 1 viagate 0 viasrc 0 viadrn 0
            for {set strip 0} {$strip <= $nf} {incr strip} {
                set x [expr {$xc + ($strip - $nf / 2.0) * 0.51}]
                if {$strip % 2 == 0} {
                    via 1 [expr {$x - 0.1}] [expr {$ys + 0.25}] [expr {$x + 0.1}] [expr {$ys + 2.3}]
                } else {
                    via 1 [expr {$x - 0.1}] [expr {$ys - 2.3}] [expr {$x + 0.1}] [expr {$ys - 0.25}]
                }
            }
            rect metal2 $outer_bar [expr {$ys + 0.2}] [expr {$xc - $side * ($last + 0.15)}] [expr {$ys + 2.35}]
            rect metal2 $inner_bar [expr {$ys - 2.35}] [expr {$xc + $side * ($last + 0.15)}] [expr {$ys - 0.2}]

            # segment over the switch, heads out to both bars
            set length [lindex $size(mf,string_l) $k]
            device R${k}${half}_mf rppd $xc $yr 90 w $width l $length bar 0 guard 0
            foreach end [list $side [expr {-$side}]] bar [list $outer_bar $inner_bar] {
                lassign [head $xc $length $end] low high
                rect metal2 [expr {min($low, $bar)}] [expr {$yr - $head_half}] [expr {max($high, $bar)}] [expr {$yr + $head_half}]
            }

            # gate stub down to the line of its bit
            set cut [gate_stub $xc [expr {$ys - 2.8}] -1 0]
            set line [mf_line [expr {$k - 1}]]
            rect metal2 [expr {$xc - 0.15}] [expr {$line - 0.15}] [expr {$xc + 0.15}] $cut
            via 2 [expr {$xc - 0.1}] [expr {$line - 0.1}] [expr {$xc + 0.1}] [expr {$line + 0.1}]
        }

        # R0 from the outermost bar to the bus
        set length [lindex $size(mf,string_l) 0]
        set bar [expr {$side * 3 * $cell_pitch}]
        set x [expr {$bar + $side * ($node_bar + 0.8 + 0.425 + $length / 2.0)}]
        device R0${half}_mf rppd $x $yr 90 w $width l $length bar 0 guard 0
        lassign [head $x $length [expr {-$side}]] low high
        rect metal2 [expr {min($low, $bar)}] [expr {$yr - $head_half}] [expr {max($high, $bar)}] [expr {$yr + $head_half}]
        lassign [head $x $length $side] low high
        set column [expr {$side > 0 ? $low + 1.9 : $high - 1.9}]
        rect metal2 [expr {min($low, $column)}] [expr {$yr - $head_half}] [expr {max($high, $column)}] [expr {$mf_top}]
        via 2 [expr {min($low, $column) + 0.15}] [expr {$yr - $head_half + 0.15}] [expr {max($high, $column) - 0.15}] [expr {$mf_top - 0.15}]
        via 3 [expr {min($low, $column) + 0.15}] [expr {$mf_bus + 0.15}] [expr {max($high, $column) - 0.15}] [expr {$mf_top - 0.15}]
    }
}

proc mf_line {k} {
    global mf_switch
    return [expr {$mf_switch - 4.0 - 0.8 * (2 - $k)}]
}

# Gate lines of the string under its switches, fed from the buffers below the
# shelf capacitor. A riser stays on metal3 up to the lowest line and crosses
# the others on metal2.
proc mf_lines {} {
    global buffer_x row mf_tap
    ptap -34.0 $mf_tap 34.0 [expr {$mf_tap + 0.5}]
    foreach k {0 1 2} {
        set line [mf_line $k]
        set reach [expr {[mf_cell_x [expr {$k + 1}]] + 0.3}]
        rect metal3 [expr {-$reach}] [expr {$line - 0.15}] $reach [expr {$line + 0.15}]
        set x [expr {[lindex $buffer_x(mf) $k] - 0.255}]
        set lowest [mf_line 0]
        if {$k == 0} {
            rect metal3 [expr {$x - 0.15}] $row(inv_mid) [expr {$x + 0.15}] $line
        } else {
            set turn [expr {$lowest - 0.6}]
            rect metal3 [expr {$x - 0.15}] $row(inv_mid) [expr {$x + 0.15}] [expr {$turn + 0.15}]
            via 2 [expr {$x - 0.1}] [expr {$turn - 0.1}] [expr {$x + 0.1}] [expr {$turn + 0.1}]
            rect metal2 [expr {$x - 0.15}] [expr {$turn - 0.15}] [expr {$x + 0.15}] [expr {$line + 0.15}]
            via 2 [expr {$x - 0.1}] [expr {$line - 0.1}] [expr {$x + 0.1}] [expr {$line + 0.1}]
        }
    }
}

# Shelf capacitor of ctle_mf in two rows of four units. The upper row has
# its top plates on ca and its bottom plates on cb, the lower row the
# reverse. Between the rows run two metal5 lanes on metal4 (cb for the upper
# bottom plates, ca for the lower) and two TopMetal1 lanes (ca for the upper
# top plates, cb for the lower). The ca lanes meet at the left end and the cb
# lanes at the right, where each rises on TopMetal1 to its shelf resistor.
proc mf_shelf {} {
    global size mf_cap_low mf_cap_high cc_lane mf_bus mf_top geometry trunk_half
    set cc $size(mf,cc)
    set plate [expr {$cc / 2.0 + 0.6}]
    set mim [expr {$cc / 2.0}]
    set pitch [expr {2 * $plate + 0.6}]
    set edge [expr {2 * $pitch}]
    set tab [expr {0.3 * $cc}]

    # The end blocks and shelf resistors keep their places whatever the
    # unit size, so that they stay clear of the string.
    set x_res [expr {$geometry(mf,half) - 6.5}]
    set end_inner [expr {$x_res - 2.2}]
    set end_outer [expr {$x_res + 2.3}]
    if {$edge + 0.6 > $end_inner + 0.001} {
        error "eq_core: the shelf capacitor rows reach the end blocks"
    }
    set lane_a [expr {$mf_cap_high - $mim + 0.2 - 1.64}]
    set lane_b [expr {$mf_cap_low + $mim - 0.2 + 1.64}]
    set tm_lane 3.1

    # units; the odd ones of the schematic have ca on top
    set unit 1
    foreach column {-1.5 -0.5 0.5 1.5} {
        set x [expr {$column * $pitch}]
        device XCc${unit}_mf cap_cmim $x $mf_cap_high 0 w $cc l $cc
        rect metal6 [expr {$x - $tab}] [expr {$lane_a - 0.1}] [expr {$x + $tab}] [expr {$mf_cap_high - $mim + 0.9}]
        incr unit
        device XCc${unit}_mf cap_cmim $x $mf_cap_low 0 w $cc l $cc
        rect metal6 [expr {$x - $tab}] [expr {$mf_cap_low + $mim - 0.9}] [expr {$x + $tab}] [expr {$lane_b + 0.1}]
        incr unit
    }

    # bottom plate lanes, cb under the upper row and ca over the lower
    set cb_low [expr {$mf_cap_high - $plate - $cc_lane}]
    set cb_high [expr {$mf_cap_high - $plate}]
    set ca_low [expr {$mf_cap_low + $plate}]
    set ca_high [expr {$mf_cap_low + $plate + $cc_lane}]
    foreach x1 [list [expr {-$edge}] [expr {-$end_outer}]] x2 [list $end_outer $edge] \
        y1 [list $cb_low $ca_low] y2 [list $cb_high $ca_high] {
        rect metal4 $x1 $y1 $x2 $y2
        rect metal5 $x1 $y1 $x2 $y2
        via 4 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }
    foreach side {-1 1} {
        set x1 [expr {$side * $end_inner}]
        set x2 [expr {$side * $end_outer}]
        rect metal5 $x1 $ca_low $x2 $cb_high
    }

    # top plate lanes, ca under the upper row and cb over the lower
    rect metal6 [expr {-$end_outer}] [expr {$lane_a - $tm_lane}] [expr {$edge - 1.2}] $lane_a
    rect metal6 [expr {-$edge + 1.2}] $lane_b $end_outer [expr {$lane_b + $tm_lane}]
    topvia [expr {-$end_outer + 0.4}] [expr {$lane_a - $tm_lane + 0.4}] [expr {-$end_inner - 0.5}] [expr {$lane_a - 0.4}]
    topvia [expr {$end_inner + 0.5}] [expr {$lane_b + 0.4}] [expr {$end_outer - 0.4}] [expr {$lane_b + $tm_lane - 0.4}]

    # Rca and Rcb, top heads into the bus, bottom heads down to the risers
    set width $size(mf,shelf_w)
    set length $size(mf,shelf_l)
    set head_half [expr {$width / 2.0 - 0.07}]
    set y_res [expr {$mf_bus + 0.8 - 0.425 - $length / 2.0}]
    set head_low [expr {$y_res - $length / 2.0 - 0.055}]
    set head_high [expr {$y_res + $length / 2.0 + 0.055}]
    set pad_low [expr {$head_low - 3.6}]
    foreach side {-1 1} name {a b} start [list [expr {$lane_a - $tm_lane}] $lane_b] {
        set x [expr {$side * $x_res}]
        device Rc${name}_mf rppd $x $y_res 0 w $width l $length bar 0 guard 0
        rect metal2 [expr {$x - $head_half}] $head_high [expr {$x + $head_half}] $mf_top
        vias 2 4 [expr {$x - $head_half + 0.15}] [expr {$mf_bus + 0.15}] [expr {$x + $head_half - 0.15}] [expr {$mf_top - 0.15}]
        rect metal2 [expr {$x - $head_half}] $pad_low [expr {$x + $head_half}] $head_low
        vias 2 5 [expr {$x - $head_half + 0.15}] [expr {$pad_low + 0.15}] [expr {$x + $head_half - 0.15}] [expr {$head_low - 0.6}]
        topvia [expr {$side * $end_inner + $side * 0.5}] [expr {$pad_low + 0.5}] [expr {$side * $end_outer - $side * 0.4}] [expr {$head_low - 1.0}]
        rect metal6 [expr {$side * $end_inner}] $start [expr {$side * $end_outer}] [expr {$head_low - 0.6}]
    }

    # bus from the trunks out to the shelf resistors
    foreach side {-1 1} {
        set x1 [expr {$side * ($geometry(mf,trunk) - $trunk_half)}]
        set x2 [expr {$side * ($x_res + $width / 2.0)}]
        rect metal3 $x1 $mf_bus $x2 $mf_top
        rect metal4 $x1 $mf_bus $x2 $mf_top
        via 3 [expr {min($x1, $x2) + 0.2}] [expr {$mf_bus + 0.2}] [expr {max($x1, $x2) - 0.2}] [expr {$mf_top - 0.2}]
    }
}

# One code inverter: PMOS over NMOS, gates joined on metal1, output on the
# left strip, input stub to a metal3 pad on the right
proc inverter {name x stage} {
    global row size short_l
    set pw $size($stage,inv_pw)
    set nw $size($stage,inv_nw)
    device IP${name}_$stage sg13_lv_pmos $x $row(inv_p) 0 w $pw l $short_l nf 1 viagate 0
    device IN${name}_$stage sg13_lv_nmos $x $row(inv_n) 0 w $nw l $short_l nf 1 viagate 0
    gate_pad $x [expr {$row(inv_p) + $pw / 2.0 + 0.14}] 1
    gate_pad $x [expr {$row(inv_n) - $nw / 2.0 - 0.14}] -1
    rect metal1 [expr {$x - 0.13}] [expr {$row(inv_n) + $nw / 2.0 + 0.14}] [expr {$x + 0.13}] [expr {$row(inv_p) - $pw / 2.0 - 0.14}]

    # drains joined and taken up to metal3
    set out [expr {$x - 0.255}]
    rect metal2 [expr {$out - 0.1}] $row(inv_n) [expr {$out + 0.1}] $row(inv_p)
    rect metal2 [expr {$out - 0.2}] [expr {$row(inv_mid) - 0.25}] [expr {$out + 0.2}] [expr {$row(inv_mid) + 0.25}]
    via 2 [expr {$out - 0.1}] [expr {$row(inv_mid) - 0.15}] [expr {$out + 0.1}] [expr {$row(inv_mid) + 0.15}]

    # sources to the vss ring and the buffer vdd rail
    set source [expr {$x + 0.255}]
    rect metal2 [expr {$source - 0.1}] 0.05 [expr {$source + 0.1}] $row(inv_n)
    via 1 [expr {$source - 0.1}] 0.15 [expr {$source + 0.1}] 0.35
    rect metal2 [expr {$source - 0.1}] $row(inv_p) [expr {$source + 0.1}] [expr {$row(vdd_low) + 0.3}]

    # input
    rect metal1 [expr {$x - 0.13}] [expr {$row(inv_mid) - 0.2}] [expr {$x + 1.1}] [expr {$row(inv_mid) + 0.2}]
    stack [expr {$x + 0.9}] $row(inv_mid) 1 3
}

proc buffers {stage} {
    global buffer_x row size
    set xs {}
    foreach k {0 1 2} {
        set x [lindex $buffer_x($stage) $k]
        inverter A$k $x $stage
        lappend xs $x
        rect metal3 [expr {$x + 0.65}] 0 [expr {$x + 1.15}] [expr {$row(inv_mid) + 0.2}]
        pin $stage$k metal3 [expr {$x + 0.65}] 0 [expr {$x + 1.15}] 0.5
        if {$stage eq "hf"} {
            set left [expr {$x - 2.0}]
            inverter B$k $left $stage
            lappend xs $left
            rect metal3 [expr {$x - 1.3}] [expr {$row(inv_mid) - 0.2}] [expr {$x - 0.105}] [expr {$row(inv_mid) + 0.2}]
        }
    }
    set pw $size($stage,inv_pw)
    set well_left [expr {[tcl::mathfunc::min {*}$xs] - 1.2}]
    set well_right [expr {[tcl::mathfunc::max {*}$xs] + 1.6}]
    rect nwell $well_left [expr {$row(inv_p) - $pw / 2.0 - 0.41}] $well_right [expr {$row(inv_p) + 2.1}]
    ntap [expr {$well_left + 0.3}] [expr {$row(inv_p) + 1.2}] [expr {$well_right - 0.3}] [expr {$row(inv_p) + 1.8}]
    for {set x [expr {$well_left + 0.6}]} {$x < $well_right - 0.6} {set x [expr {$x + 1.0}]} {
        via 1 [expr {$x - 0.1}] [expr {$row(vdd_low) + 0.2}] [expr {$x + 0.1}] [expr {$row(vdd_low) + 0.4}]
    }
}

# Block: ctle_hf on the left, ctle_mf on the right, sharing a tap column

set geometry(hf,trunk_bottom) [expr {$row(array) + 3.6 + 3.0 - 1.0}]
set geometry(mf,trunk_bottom) $mf_bus

load eq_core
set x_hf $geometry(hf,half)
set x_mf [expr {2 * $geometry(hf,half) + $geometry(mf,half) - 0.8}]
set width [expr {$x_mf + $geometry(mf,half)}]
set x_mid [expr {2 * $geometry(hf,half) - 0.4}]

puts "eq_core: drawing ctle_hf"
set ax $x_hf
stage_core hf
hf_branches
hf_degeneration
buffers hf

puts "eq_core: drawing ctle_mf"
set ax $x_mf
stage_core mf
mf_string
mf_lines
mf_shelf
buffers mf
set ax 0

# ring ends
ptap 0 0 $width 0.5
ptap 0 $row(top) $width $height

# vdd: hf columns from the top rail down to the buffer rail, which runs
# under both stages
rect metal2 0.8 $row(vdd_low) [expr {$x_mf + 6.0}] [expr {$row(vdd_low) + 0.6}]
foreach x [list 1.7 [expr {2 * $x_hf - 1.7}]] {
    rect metal4 [expr {$x - 0.5}] [expr {$row(vdd_low) - 0.1}] [expr {$x + 0.5}] [expr {$row(top) - 0.5}]
    vias 2 4 [expr {$x - 0.3}] [expr {$row(vdd_low) + 0.1}] [expr {$x + 0.3}] [expr {$row(vdd_low) + 0.5}]
}

# Lines between a stage and the block edge cross over halfway, so that
# either line of a pair runs half its length on each row.
proc edge_crossover {x low} {
    global ax
    set saved $ax
    set ax $x
    crossover $low 1.5
    set ax $saved
}

# vss shields on metal5 and TopMetal1 in the tap column between the stages,
# because ctle_hf's sn trunk faces the ca end of ctle_mf's shelf there and
# would couple to it alone, and in the left edge column, where the shield
# loads the sp trunk as the other loads sn
set shield_top [expr {$row(vss) + 1.6}]
foreach x1 [list [expr {$x_mid - 0.8}] 0] x2 [list [expr {$x_mid + 0.8}] 1.2] \
    top_x1 [list [expr {$x_mid - 1.25}] 0] top_x2 [list [expr {$x_mid + 0.4}] 1.65] via_x [list $x_mid 0.5] {
    rect metal5 $x1 $row(array) $x2 $shield_top
    rect metal6 $top_x1 $row(array) $top_x2 $shield_top
    rect via5 [expr {$via_x - 0.3}] [expr {$row(array) + 0.4}] [expr {$via_x + 0.3}] [expr {$shield_top - 0.4}]
    vias 3 5 [expr {$via_x - 0.3}] [expr {$row(vss) + 0.3}] [expr {$via_x + 0.3}] [expr {$row(vss) + 1.5}]
}

# hf inputs from the left edge
set x_in [expr {($x_hf - $geometry(hf,reach)) / 2.0}]
edge_crossover $x_in $row(line1)
foreach name {inp inn} line [list [line_y left gate_a] [line_y left gate_b]] \
    edge [list [line_y left gate_b] [line_y left gate_a]] {
    rect metal3 [expr {$x_in + 1.3}] $line [expr {$x_hf - 1.0}] [expr {$line + 0.5}]
    rect metal3 0 $edge [expr {$x_in - 1.3}] [expr {$edge + 0.5}]
    pin $name metal3 0 $edge 0.5 [expr {$edge + 0.5}]
}

# hf outputs down to the mf gate lines
set mid_p [expr {$x_mf - 20.0}]
set mid_n [expr {$x_mf - 18.5}]
set mid_stub [expr {([line_y left gate_a] + [line_y right out_n]) / 2.0 + 0.25}]
foreach net {midp midn} x [list $mid_p $mid_n] from [list [line_y right out_p] [line_y right out_n]] \
    to [list [line_y left gate_a] [line_y left gate_b]] {
    rect metal3 [expr {$x_hf + 1.0}] $from [expr {$x + 0.3}] [expr {$from + 0.5}]
    rect metal3 [expr {$x - 0.3}] $to [expr {$x_mf - 1.0}] [expr {$to + 0.5}]
    rect metal4 [expr {$x - 0.3}] $to [expr {$x + 0.3}] [expr {$from + 0.5}]
    via 3 [expr {$x - 0.2}] [expr {$from + 0.05}] [expr {$x + 0.2}] [expr {$from + 0.45}]
    via 3 [expr {$x - 0.2}] [expr {$to + 0.05}] [expr {$x + 0.2}] [expr {$to + 0.45}]

    # Take both risers up to the north edge on metal5 from the same height,
    # so that the two stubs match in length.
    via 4 [expr {$x - 0.1}] [expr {$mid_stub - 0.1}] [expr {$x + 0.1}] [expr {$mid_stub + 0.1}]
    rect metal5 [expr {$x - 0.3}] [expr {$mid_stub - 0.15}] [expr {$x + 0.3}] $height
    pin $net metal5 [expr {$x - 0.3}] [expr {$height - 0.5}] [expr {$x + 0.3}] $height
}

# mf outputs to the right edge
set x_out [expr {($x_mf + $geometry(mf,reach) + $width) / 2.0}]
edge_crossover $x_out $row(line3)
foreach name {outp outn} line [list [line_y right out_p] [line_y right out_n]] \
    edge [list [line_y right out_n] [line_y right out_p]] {
    rect metal3 [expr {$x_mf + 1.0}] $line [expr {$x_out - 1.3}] [expr {$line + 0.5}]
    rect metal3 [expr {$x_out + 1.3}] $edge $width [expr {$edge + 0.5}]
    pin $name metal3 [expr {$width - 0.5}] $edge $width [expr {$edge + 0.5}]
}

# Split the tail bias line in the tap column between the stages, so that
# each stage is biased from its outer edge
set bias_low [expr {$row(nbias) - 0.3}]
set bias_high [expr {$row(nbias) + 0.3}]
rect metal3 0 $bias_low [expr {$x_mid - 0.4}] $bias_high
rect metal3 [expr {$x_mid + 0.4}] $bias_low $width $bias_high
pin nbias_hf metal3 0 $bias_low 0.5 $bias_high
pin nbias_mf metal3 [expr {$width - 0.5}] $bias_low $width $bias_high

# supplies, labelled between the stages
pin vdd metal3 [expr {$x_mid - 1.0}] [expr {$row(vdd) + 0.3}] [expr {$x_mid + 1.0}] [expr {$row(vdd) + 2.2}]
pin vss metal3 [expr {$x_mid - 1.0}] [expr {$row(vss) + 0.3}] [expr {$x_mid + 1.0}] [expr {$row(vss) + 1.7}]

puts "eq_core: [format %.2f $width] x [format %.2f $height] um, written to $gds_out"
gds write $gds_out
quit -noprompt
