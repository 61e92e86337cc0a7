# DEVICE SIZES (as in ip/vco_pair.sp and ip/vco_tank.sp)
set pair_w 80            ;# each half, um
set pair_l 0.2
set pair_nf 16
set dummy_nf 2
set fixed_w 19.8        ;# XCfp, XCfn
set var_w 68
set var_l 0.5
set var_nf 16
set couple_w 45          ;# XCcp, XCcn
set filter_w 40          ;# XCd
set res_w 0.5
set rd1_l 31
set rd2_l 66
set feed_l 676
set unit_w 9             ;# bank unit MIMs, across
set unit_l 9.9           ;# and along the stack
set switch_w 18
set switch_l 0.13
set switch_nf 4
set pull_w 0.3
set pull_l 4

# FLOORPLAN
set unit_pitch 11.7
set switch_y 5.4         ;# switch centre above the unit's lower edge
set bank_units {b2 b1 b2 b0 b2 b1 b2}
set bit_x {b2 -1.2 b1 0 b0 1.2}
set plate_gap 2.2        ;# bank plates start this far from the axis
set strap_in 2.5         ;# tank straps on TopMetal2
set strap_out 12.4
set feed_segments 16
set ring_w 1.2

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# HELPERS
proc snap {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc mirror_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Paints a bank shape given for xp in um from the switch centre, and its half-turn about that centre for xn
proc turn_pair {layer yc x1 y1 x2 y2} {
    rect $layer $x1 [expr {$yc + $y1}] $x2 [expr {$yc + $y2}]
    rect $layer [expr {-$x2}] [expr {$yc - $y2}] [expr {-$x1}] [expr {$yc - $y1}]
}

# Metal below and above each cut layer, and the extra enclosure the upper metal needs
array set via_lower {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5 via6 m6}
array set via_upper {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6 via6 m7}
array set via_grow  {via1 0.05 via2 0.05 via3 0.05 via4 0.05 via5 0.32 via6 0}
set via_order {via1 via2 via3 via4 via5 via6}

# Paints the cut area of every via from layer 'from' up to layer 'to', with metal pads around
proc stack {from to x1 y1 x2 y2} {
    global via_lower via_upper via_grow via_order
    set on 0
    foreach via $via_order {
        if {$via_lower($via) eq $from} { set on 1 }
        if {!$on} continue
        set g $via_grow($via)
        set lower_g [expr {$via eq "via5" || $via eq "via6" ? 0 : 0.05}]
        rect $via_lower($via) [expr {$x1 - $lower_g}] [expr {$y1 - $lower_g}] [expr {$x2 + $lower_g}] [expr {$y2 + $lower_g}]
        rect $via_upper($via) [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
        rect $via $x1 $y1 $x2 $y2
        if {$via_upper($via) eq $to} break
    }
}

proc place {cell name x y {orient 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

# At L of 0.42 um and above the kit draws full-length Metal2 strips that crowd the gate bars, so shorten them
proc via_cover {l} { return [expr {$l >= 0.42 ? 80 : 100}] }
proc strip_half {finger l} { return [expr {($finger / 2.0 - 0.135) * [via_cover $l] / 100.0}] }

# A single finger keeps its gate contacts to the gate's own length, clear of the drain and source pads
proc mos {type w l nf} {
    set cover [via_cover $l]
    return [magic::gencell_makecell sg13g2::$type w [expr {double($w) / $nf}] l $l nf $nf \
        guard 0 topc 1 botc 1 conn_gates [expr {$nf > 1}] viasrc $cover viadrn $cover]
}

# Stripe geometry of a generated MOS: pitch, half width of the active, and x of stripe i
proc stripe_pitch {l} { return [expr {$l + 0.38}] }
proc half_active {l nf} { return [expr {($nf * [stripe_pitch $l] + 0.3) / 2.0}] }
proc stripe_x {xc l nf i} { return [expr {$xc - [half_active $l $nf] + 0.15 + $i * [stripe_pitch $l]}] }

# Via2 on the Metal2 strips of a MOS, over the band y1..y2; parity even, odd or all
proc strip_vias {xc l nf parity y1 y2} {
    for {set i 0} {$i <= $nf} {incr i} {
        if {$parity eq "even" && $i % 2} continue
        if {$parity eq "odd" && !($i % 2)} continue
        set x [stripe_x $xc $l $nf $i]
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# Via2 and Via3 on a gate bar (Metal2, 0.2 um tall, centred at yg), with a Metal3 pad
proc gate_tap {xc l nf yg {to m4}} {
    set half [expr {[half_active $l $nf] - 0.4}]
    set x1 [expr {$xc - $half}]
    set x2 [expr {$xc + $half}]
    rect m3 [expr {$x1 - 0.05}] [expr {$yg - 0.15}] [expr {$x2 + 0.05}] [expr {$yg + 0.15}]
    rect via2 $x1 [expr {$yg - 0.1}] $x2 [expr {$yg + 0.1}]
    if {$to eq "m4"} {
        rect m4 [expr {$x1 - 0.05}] [expr {$yg - 0.15}] [expr {$x2 + 0.05}] [expr {$yg + 0.15}]
        rect via3 [expr {$x1 + 0.05}] [expr {$yg - 0.1}] [expr {$x2 - 0.05}] [expr {$yg + 0.1}]
    }
}

proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

proc pin {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

cellname create vco_core
load vco_core
box values 0 0 0 0

# DEVICE CELLS
set pair_cell [mos sg13_lv_nmos $pair_w $pair_l $pair_nf]
set dummy_cell [mos sg13_lv_nmos [expr {$pair_w * $dummy_nf / $pair_nf}] $pair_l $dummy_nf]
set var_cell [mos sg13_lv_nmos $var_w $var_l $var_nf]
set switch_cell [mos sg13_lv_nmos $switch_w $switch_l $switch_nf]
set down_cell [mos sg13_lv_nmos $pull_w $pull_l 1]
set up_cell [mos sg13_lv_pmos $pull_w $pull_l 1]
set fixed_cell [magic::gencell_makecell sg13g2::cap_cmim w $fixed_w l $fixed_w]
set couple_cell [magic::gencell_makecell sg13g2::cap_cmim w $couple_w l $couple_w]
set filter_cell [magic::gencell_makecell sg13g2::cap_cmim w $filter_w l $filter_w]
set unit_cell [magic::gencell_makecell sg13g2::cap_cmim w $unit_w l $unit_l]
set feed_seg [expr {double($feed_l) / $feed_segments}]
set feed_cell [magic::gencell_makecell sg13g2::rhigh w $res_w l $feed_seg nx $feed_segments guard 0 bar 0 vias 0]
set rd1_cell [magic::gencell_makecell sg13g2::rppd w $res_w l $rd1_l nx 1 guard 0 bar 0 vias 0]
set rd2_cell [magic::gencell_makecell sg13g2::rppd w $res_w l [expr {$rd2_l / 2.0}] nx 2 guard 0 bar 0 vias 0]
load vco_core

# VERTICAL PLAN
set finger [expr {double($pair_w) / $pair_nf}]
set var_finger [expr {double($var_w) / $var_nf}]
set pair_y [expr {$ring_w + 3.4 + $finger / 2.0 + 0.4}]
set tie_y1 [expr {$pair_y + $finger / 2.0 + 0.9}]
set tie_y2 [expr {$tie_y1 + 0.8}]
set var_y [expr {$tie_y2 + 0.5 + $var_finger / 2.0 + 0.37}]
set bank_y [expr {$var_y + $var_finger / 2.0 + 3.5}]
set bank_top [expr {$bank_y + [llength $bank_units] * $unit_pitch}]
set couple_y1 [expr {$var_y + 1.8}]
set couple_y2 [expr {$couple_y1 + $couple_w + 1.2}]
set filter_y1 [expr {$couple_y2 + 1.0}]
set filter_y2 [expr {$filter_y1 + $filter_w + 1.2}]
set fixed_bar_y1 [expr {$bank_top - 0.9 + 1.64 + 0.1}]
set fixed_bar_h 4.0
set fixed_y1 [expr {$fixed_bar_y1 + $fixed_bar_h + 1.64}]
set fixed_y2 [expr {$fixed_y1 + $fixed_w}]
set vbias_y1 [expr {max($filter_y2 + 2.5, $fixed_y1 + 4.0)}]
set vbias_y2 [expr {$vbias_y1 + 2.0}]
set top_y [expr {$fixed_y2 + 0.6 + 2.0 + $fixed_bar_h + 1.0 + 3.4}]

# HORIZONTAL PLAN
set pair_half [half_active $pair_l $pair_nf]
set dummy_half [half_active $pair_l $dummy_nf]
set var_half [half_active $var_l $var_nf]
set b_x [expr {$pair_half + 0.6}]
set a_x [expr {3 * $pair_half + 1.8}]
set d_x [expr {4 * $pair_half + 2.4 + $dummy_half}]
set va_x [expr {$var_half + 1.6}]
set vb_x [expr {3 * $var_half + 2.8}]
set couple_x2 [expr {$strap_out + 1.4}]
set couple_x1 [expr {$couple_x2 + $couple_w + 1.2}]
set feed_half [expr {($feed_segments * 0.98 + 0.5) / 2.0}]
set feed_x [expr {$couple_x1 + 1.0 + $feed_half}]
set edge_x [expr {$feed_x + $feed_half + 5.0}]

# RINGS
# vss on a substrate tie with Metal1, vdd on Metal3 inside it
tie [expr {-$edge_x}] 0 $edge_x $ring_w
tie [expr {-$edge_x}] [expr {$top_y - $ring_w}] $edge_x $top_y
tie [expr {-$edge_x}] 0 [expr {-$edge_x + $ring_w}] $top_y
tie [expr {$edge_x - $ring_w}] 0 $edge_x $top_y
set vdd_in [expr {$edge_x - $ring_w - 0.6}]
set vdd_out [expr {$vdd_in - 2.0}]
rect m3 [expr {-$vdd_in}] [expr {$ring_w + 0.6}] $vdd_in [expr {$ring_w + 2.6}]
rect m3 [expr {-$vdd_in}] [expr {$top_y - $ring_w - 2.6}] $vdd_in [expr {$top_y - $ring_w - 0.6}]
mirror_rect m3 $vdd_out [expr {$ring_w + 0.6}] $vdd_in [expr {$top_y - $ring_w - 0.6}]

# PAIR
# Row D A B B A D. A has its drain on tankp and B on tankn; bands U, M and L run across every device.
set band [expr {[strip_half $finger $pair_l] - 0.15}]
set band_m [expr {$band / 4.0}]
set gate_y [expr {$finger / 2.0 + 0.22}]
set u1 [expr {$pair_y + $band_m + 0.3}]
set u2 [expr {$pair_y + $band}]
set m1y [expr {$pair_y - $band_m}]
set m2y [expr {$pair_y + $band_m}]
set l1 [expr {$pair_y - $band}]
set l2 [expr {$pair_y - $band_m - 0.3}]
set top_gate [expr {$pair_y + $gate_y}]
set bottom_gate [expr {$pair_y - $gate_y}]

foreach {name x kind} [list XMpa [expr {-$a_x}] A XMnb [expr {-$b_x}] B XMpb $b_x B XMna $a_x A] {
    place $pair_cell $name $x $pair_y
    set x1 [expr {$x - $pair_half + 0.05}]
    set x2 [expr {$x + $pair_half - 0.05}]
    rect m3 $x1 $m1y $x2 $m2y
    strip_vias $x $pair_l $pair_nf odd $m1y $m2y
    rect via3 [expr {$x1 + 0.05}] $m1y [expr {$x2 - 0.05}] $m2y
    if {$kind eq "A"} {
        rect m3 $x1 $u1 $x2 $u2
        strip_vias $x $pair_l $pair_nf even $u1 $u2
        rect via3 [expr {$x1 + 0.05}] $u1 [expr {$x2 - 0.05}] $u2
        gate_tap $x $pair_l $pair_nf $bottom_gate
    } else {
        rect m3 $x1 $l1 $x2 $l2
        strip_vias $x $pair_l $pair_nf even $l1 $l2
        rect via3 [expr {$x1 + 0.05}] $l1 [expr {$x2 - 0.05}] $l2
        gate_tap $x $pair_l $pair_nf $top_gate
    }
}

# Dummies: gate, drain and source on common
foreach {name x} [list XMdl [expr {-$d_x}] XMdr $d_x] {
    place $dummy_cell $name $x $pair_y
    set x1 [expr {$x - $dummy_half + 0.05}]
    set x2 [expr {$x + $dummy_half - 0.05}]
    rect m3 $x1 [expr {$bottom_gate - 0.15}] $x2 [expr {$top_gate + 0.15}]
    strip_vias $x $pair_l $dummy_nf all $l1 $u2
    gate_tap $x $pair_l $dummy_nf $top_gate m3
    gate_tap $x $pair_l $dummy_nf $bottom_gate m3
    rect via3 [expr {$x1 + 0.05}] $m1y [expr {$x2 - 0.05}] $m2y
}

# Buses on Metal4: tankp over band U and the top gates, common over band M, tankn over band L and the bottom gates
set bus_x [expr {$a_x + $pair_half}]
rect m4 [expr {-$bus_x}] $u1 $bus_x [expr {$top_gate + 0.6}]
rect m4 [expr {-$bus_x}] [expr {$bottom_gate - 0.6}] $bus_x $l2
rect m4 [expr {-$d_x - $dummy_half}] $m1y [expr {$d_x + $dummy_half}] $m2y

# Up to the tank straps
stack m4 m7 [expr {-$strap_out + 0.4}] [expr {$u1 + 0.05}] [expr {-$strap_in - 4.0}] [expr {$top_gate + 0.4}]
stack m4 m7 [expr {$strap_in + 4.0}] [expr {$bottom_gate - 0.4}] [expr {$strap_out - 0.4}] [expr {$l2 - 0.05}]

# Common strap on TopMetal1 down to the port
stack m4 m6 2.3 $m1y 3.7 $m2y
stack m4 m6 -3.7 $m1y -2.3 $m2y
rect m6 -4.2 0 4.2 [expr {$pair_y + 1.1}]

# TIE ROW
tie [expr {-$edge_x}] $tie_y1 $edge_x $tie_y2

# VARACTORS
# Section A inside, section B outside, each mirrored about the axis
set vband [expr {[strip_half $var_finger $var_l] - 0.15}]
set var_gate [expr {$var_y + $var_finger / 2.0 + 0.22}]
foreach {name x} [list XMvbp [expr {-$vb_x}] XMvap [expr {-$va_x}] XMvan $va_x XMvbn $vb_x] {
    place $var_cell $name $x $var_y
    set x1 [expr {$x - $var_half + 0.05}]
    set x2 [expr {$x + $var_half - 0.05}]
    rect m3 $x1 [expr {$var_y - $vband}] $x2 [expr {$var_y + $vband}]
    strip_vias $x $var_l $var_nf all [expr {$var_y - $vband}] [expr {$var_y + $vband}]
    rect via3 [expr {$x1 + 0.05}] [expr {$var_y - 0.9}] [expr {$x2 - 0.05}] [expr {$var_y + 0.9}]
    gate_tap $x $var_l $var_nf $var_gate
}
rect m4 [expr {-$vb_x - $var_half}] [expr {$var_y - 1.0}] [expr {$vb_x + $var_half}] [expr {$var_y + 1.0}]

# Section A gates up to the tank straps
set stub_x1 [expr {$strap_in + 4.4}]
set stub_x2 [expr {$strap_out - 0.4}]
foreach side {-1 1} {
    set x1 [expr {$side > 0 ? $stub_x1 : -$stub_x2}]
    set x2 [expr {$side > 0 ? $stub_x2 : -$stub_x1}]
    rect m4 $x1 [expr {$var_gate - 0.2}] $x2 [expr {$var_gate + 0.3}]
    rect m5 [expr {$x1 - 0.1}] [expr {$var_gate - 0.25}] [expr {$x2 + 0.1}] [expr {$var_gate + 2.3}]
    rect via4 $x1 [expr {$var_gate - 0.15}] $x2 [expr {$var_gate + 0.25}]
    stack m5 m7 $x1 [expr {$var_gate - 0.05}] $x2 [expr {$var_gate + 2.1}]
}

# Section B gates into the coupling MIM bottom plates
foreach side {-1 1} {
    set x [expr {$side * $vb_x}]
    set half [expr {$var_half - 0.4}]
    rect via4 [expr {$x - $half}] [expr {$var_gate - 0.1}] [expr {$x + $half}] [expr {$var_gate + 0.1}]
}

# vctrl down to the port on Metal5
set vctrl_x [expr {-$vb_x}]
stack m4 m5 [expr {$vctrl_x - 0.5}] [expr {$var_y - 0.8}] [expr {$vctrl_x + 0.5}] [expr {$var_y + 0.8}]
rect m5 [expr {$vctrl_x - 0.5}] 0 [expr {$vctrl_x + 0.5}] [expr {$var_y + 0.8}]

# COUPLING MIMS AND GATE FEEDS
set couple_cx [expr {($couple_x1 + $couple_x2) / 2.0}]
set couple_cy [expr {($couple_y1 + $couple_y2) / 2.0}]
place $couple_cell XCcp [expr {-$couple_cx}] $couple_cy
place $couple_cell XCcn $couple_cx $couple_cy

set feed_y [expr {$couple_y1 + 1.5 + $feed_seg / 2.0}]
place $feed_cell XRgp [expr {-$feed_x}] $feed_y
place $feed_cell XRgn $feed_x $feed_y
set head_hi [expr {$feed_y + $feed_seg / 2.0 + 0.28}]
set head_lo [expr {$feed_y - $feed_seg / 2.0 - 0.28}]
set inner_x [expr {$feed_x - ($feed_segments - 1) * 0.49}]
for {set i 0} {$i < $feed_segments - 1} {incr i} {
    set y [expr {$i % 2 ? $head_hi : $head_lo}]
    set x1 [expr {$inner_x + $i * 0.98}]
    mirror_rect m1 [expr {$x1 - 0.23}] [expr {$y - 0.145}] [expr {$x1 + 0.98 + 0.23}] [expr {$y + 0.145}]
}

# Feed ends: the outer segment to vbias, the inner one to the MIM bottom plate
set outer_x [expr {$feed_x + ($feed_segments - 1) * 0.49}]
foreach side {-1 1} {
    set xo [expr {$side * $outer_x}]
    set xi [expr {$side * $inner_x}]
    foreach x [list $xo $xi] {
        rect m1 [expr {$x - 0.23}] [expr {$head_hi - 0.145}] [expr {$x + 0.23}] [expr {$head_hi + 0.65}]
    }
    stack m1 m3 [expr {$xo - 0.15}] [expr {$head_hi + 0.05}] [expr {$xo + 0.15}] [expr {$head_hi + 0.5}]
    rect m3 [expr {$xo - 0.3}] [expr {$head_hi}] [expr {$xo + 0.3}] $vbias_y2
    stack m1 m5 [expr {$xi - 0.15}] [expr {$head_hi + 0.05}] [expr {$xi + 0.15}] [expr {$head_hi + 0.5}]
    set plate_edge [expr {$side * ($couple_x1 - 0.3)}]
    rect m5 [expr {min($xi, $plate_edge) - 0.3}] [expr {$head_hi}] [expr {max($xi, $plate_edge) + 0.3}] [expr {$head_hi + 0.6}]
}

# Coupling MIM top plates to the tank straps
set bridge_y1 [expr {$couple_y1 + 1.0}]
set bridge_y2 [expr {$couple_y2 - 1.0}]
mirror_rect m7 $strap_in $bridge_y1 [expr {$couple_x2 + 8.0}] $bridge_y2
mirror_rect via6 [expr {$couple_x2 + 1.0}] $bridge_y1 [expr {$couple_x2 + 7.5}] $bridge_y2

# BANK
set plate_cx [expr {$plate_gap + ($unit_w + 1.2) / 2.0}]
set down_x -5.85
set up_x 5.0
set pull_tap 5.85        ;# pull-down and pull-up gate taps, mirrored so the xp and xn columns match
set tie_x1 -3.0
set tie_x2 -2.2
set well_x1 1.9
set well_x2 9.6
set ntap_x1 8.4
set ntap_x2 9.2
set vbias_col_x1 7.3     ;# clear of the pull-up gate bars, which end at 6.89
set vbias_col_x2 7.74

# Switch wiring, in um from the switch centre
set strip_end [strip_half [expr {double($switch_w) / $switch_nf}] $switch_l]
set strip_out [expr {[stripe_x 0 $switch_l $switch_nf $switch_nf] + 0.15}]
set plate_in [expr {$strip_end + 0.245}]
set stack_reach 4.46     ;# clear of this unit's comb
set stack_top 5.0        ;# Metal4 columns, clear of the next unit's comb
set column_in 2.3
set column_out 5.0
set column_end -2.76     ;# xp column, above the xn link to its pull-down
set over_switch 1.31     ;# Metal4 over one half of the switch reaches this far past the axis

rect nwell $well_x1 [expr {$bank_y - 0.4}] $well_x2 [expr {$bank_top + 0.4}]
rect nsd $ntap_x1 $bank_y $ntap_x2 $bank_top
rect m1 $ntap_x1 $bank_y $ntap_x2 $bank_top
rect nsc [expr {$ntap_x1 + 0.12}] [expr {$bank_y + 0.12}] [expr {$ntap_x2 - 0.12}] [expr {$bank_top - 0.12}]
tie $tie_x1 $bank_y $tie_x2 $top_y

set k 0
foreach bit $bank_units {
    set y0 [expr {$bank_y + $k * $unit_pitch}]
    set yc [expr {$y0 + $switch_y}]
    set ym [expr {$y0 + $unit_pitch / 2.0}]
    set unit Xb$k
    place $unit_cell ${unit}_XCup [expr {-$plate_cx}] $ym
    place $unit_cell ${unit}_XCun $plate_cx $ym
    place $switch_cell ${unit}_XMs 0 $yc
    place $down_cell ${unit}_XMdp $down_x [expr {$y0 + 8.9}]
    place $down_cell ${unit}_XMdn $down_x [expr {$y0 + 1.9}]
    place $up_cell ${unit}_XMup $up_x [expr {$y0 + 8.9}]
    place $up_cell ${unit}_XMun $up_x [expr {$y0 + 1.9}]

    # Switch strips
    # Via2 runs the full length of every strip. The xp fingers rise to a Metal3 plate above the switch and the xn fingers fall to one below it.
    # Finger Via3 stops 0.5 um short of the plate, so that it stays clear of the plate's wider-spaced array.
    strip_vias 0 $switch_l $switch_nf all [expr {$yc - $strip_end + 0.05}] [expr {$yc + $strip_end - 0.05}]
    for {set i 0} {$i <= $switch_nf} {incr i} {
        set x [stripe_x 0 $switch_l $switch_nf $i]
        if {$i % 2} {
            rect m3 [expr {$x - 0.15}] [expr {$yc - $plate_in}] [expr {$x + 0.15}] [expr {$yc + $strip_end + 0.005}]
            rect via3 [expr {$x - 0.1}] [expr {$yc - $plate_in + 0.5}] [expr {$x + 0.1}] [expr {$yc - 0.17}]
        } else {
            rect m3 [expr {$x - 0.15}] [expr {$yc - $strip_end - 0.005}] [expr {$x + 0.15}] [expr {$yc + $plate_in}]
            rect via3 [expr {$x - 0.1}] [expr {$yc + 0.17}] [expr {$x + 0.1}] [expr {$yc + $plate_in - 0.5}]
        }
    }

    # Plates and columns
    # xp has the plate above the switch, Metal4 over the upper half of the switch and the column under XCup. xn has the half-turn of each.
    turn_pair m3 $yc [expr {-$column_out}] $plate_in $strip_out $stack_reach
    turn_pair m3 $yc [expr {-$column_out}] $column_end [expr {-$column_in}] $stack_reach
    turn_pair m4 $yc [expr {-$column_in}] 0.12 $over_switch $stack_reach
    turn_pair via3 $yc [expr {-$column_out + 0.05}] [expr {$plate_in + 0.05}] [expr {$strip_out - 0.05}] [expr {$stack_reach - 0.05}]
    turn_pair via3 $yc [expr {-$column_out + 0.05}] [expr {$column_end + 0.05}] [expr {-$column_in - 0.05}] [expr {$stack_reach - 0.05}]
    mirror_rect m4 $column_in [expr {$yc - $stack_reach}] $column_out [expr {$yc + $stack_top}]
    mirror_rect via4 [expr {$column_in + 0.05}] [expr {$yc - $stack_reach + 0.05}] [expr {$column_out - 0.05}] [expr {$yc + $stack_top - 0.05}]

    # Links to the pull-device drains
    rect m3 -8.34 [expr {$yc + 3.0}] [expr {-$column_out}] [expr {$yc + 3.3}]
    rect m3 -8.34 [expr {$yc - 3.3}] [expr {-$strip_out}] [expr {$yc - 3.0}]
    rect m3 $strip_out [expr {$yc + 3.0}] 3.11 [expr {$yc + 3.75}]
    foreach {x yd} [list -8.04 [expr {$y0 + 8.9}] -8.04 [expr {$y0 + 1.9}] 2.81 [expr {$y0 + 8.9}] 2.81 [expr {$y0 + 1.9}]] {
        rect m3 [expr {$x - 0.3}] [expr {$yd - 0.35}] [expr {$x + 0.3}] [expr {$yd + 0.35}]
        rect via2 [expr {$x - 0.1}] [expr {$yd - 0.145}] [expr {$x + 0.1}] [expr {$yd + 0.145}]
    }

    # Drain and source pads of the pull devices, widened outward to the minimum areas
    foreach {x y dir} [list -8.04 [expr {$y0 + 8.9}] -1 -8.04 [expr {$y0 + 1.9}] -1 \
                            -3.66 [expr {$y0 + 8.9}] 1 -3.66 [expr {$y0 + 1.9}] 1 \
                            2.81 [expr {$y0 + 8.9}] -1 2.81 [expr {$y0 + 1.9}] -1 \
                            7.19 [expr {$y0 + 8.9}] 1 7.19 [expr {$y0 + 1.9}] 1] {
        set xo [expr {$x + $dir * 0.45}]
        rect m1 [expr {min($x, $xo) - 0.15}] [expr {$y - 0.105}] [expr {max($x, $xo) + 0.15}] [expr {$y + 0.105}]
        rect m2 [expr {min($x, $xo) - 0.1}] [expr {$y - 0.145}] [expr {max($x, $xo) + 0.1}] [expr {$y + 0.145}]
    }

    # Pull-down sources to vss; the pull-up sources meet the vbias column on their Metal2 pads
    rect m1 -3.81 [expr {$y0 + 8.795}] $tie_x2 [expr {$y0 + 9.005}]
    rect m1 -3.81 [expr {$y0 + 1.795}] $tie_x2 [expr {$y0 + 2.005}]

    # Gates on a Metal4 comb to the bit line
    # The switch's bottom gate bar is taken out on Metal2 past the xp finger, because the xn plate covers the axis below the switch.
    set comb1 [expr {$y0 + 0.1}]
    set comb2 [expr {$y0 + 0.7}]
    set gate_y [expr {$yc - $strip_end - 0.355}]
    rect m4 [expr {-$pull_tap - 0.55}] $comb1 [expr {$pull_tap + 0.55}] $comb2
    mirror_rect m4 [expr {$pull_tap - 0.35}] $comb1 [expr {$pull_tap + 0.35}] [expr {$y0 + 9.5}]
    rect m4 -2.05 $comb1 -1.55 [expr {$gate_y + 0.15}]
    rect m2 -2.1 [expr {$gate_y - 0.145}] [expr {[stripe_x 0 $switch_l $switch_nf 0] + [stripe_pitch $switch_l] / 2.0 - 0.1}] [expr {$gate_y + 0.145}]
    foreach {x yg} [list -$pull_tap [expr {$y0 + 9.27}] -$pull_tap [expr {$y0 + 1.53}] \
                         $pull_tap [expr {$y0 + 9.27}] $pull_tap [expr {$y0 + 1.53}] \
                         -1.8 $gate_y] {
        rect m3 [expr {$x - 0.2}] [expr {$yg - 0.2}] [expr {$x + 0.2}] [expr {$yg + 0.2}]
        rect via2 [expr {$x - 0.15}] [expr {$yg - 0.1}] [expr {$x + 0.15}] [expr {$yg + 0.1}]
        rect via3 [expr {$x - 0.15}] [expr {$yg - 0.1}] [expr {$x + 0.15}] [expr {$yg + 0.1}]
    }
    set bx [dict get $bit_x $bit]
    rect via4 [expr {$bx - 0.2}] [expr {$comb1 + 0.1}] [expr {$bx + 0.2}] [expr {$comb2 - 0.1}]

    # Top plates up to the straps
    set half_top [expr {$unit_w / 2.0 - 0.2}]
    mirror_rect via6 [expr {$plate_cx - $half_top}] [expr {$ym - $half_top}] [expr {$plate_cx + $half_top}] [expr {$ym + $half_top}]
    incr k
}

# Bit lines on Metal5 from the bottom edge
foreach {bit x} $bit_x {
    rect m5 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$bank_top - $unit_pitch + 0.7}]
}

# vbias column on Metal2 over the pull-up sources, up to the vbias bar
rect m2 $vbias_col_x1 [expr {$bank_y + 1.7}] $vbias_col_x2 [expr {$vbias_y2 - 0.2}]
rect via2 [expr {$vbias_col_x1 + 0.07}] [expr {$vbias_y1 + 0.3}] [expr {$vbias_col_x2 - 0.07}] [expr {$vbias_y2 - 0.3}]

# vdd from the n-tap column to the ring
stack m1 m2 $ntap_x1 [expr {$bank_top - 0.8}] $ntap_x2 [expr {$bank_top - 0.2}]
rect m2 $ntap_x1 [expr {$bank_top - 0.8}] $ntap_x2 [expr {$top_y - $ring_w - 0.6}]
rect via2 $ntap_x1 [expr {$top_y - $ring_w - 2.5}] $ntap_x2 [expr {$top_y - $ring_w - 0.7}]

# FIXED MIM
# XCfp left and XCfn right; XCfp's bottom plate leaves at the top, XCfn's at the bottom
set fixed_cx [expr {0.3 + ($fixed_w + 1.2) / 2.0}]
set fixed_cy [expr {($fixed_y1 + $fixed_y2) / 2.0}]
place $fixed_cell XCfp [expr {-$fixed_cx}] $fixed_cy
place $fixed_cell XCfn $fixed_cx $fixed_cy
set plate_half [expr {($fixed_w + 1.2) / 2.0}]
set fixed_top_half [expr {$fixed_w / 2.0 - 0.2}]
mirror_rect via6 $strap_in [expr {$fixed_cy - $fixed_top_half}] $strap_out [expr {$fixed_cy + $fixed_top_half}]

set bar_lo1 $fixed_bar_y1
set bar_lo2 [expr {$fixed_bar_y1 + $fixed_bar_h}]
rect m5 [expr {$fixed_cx - $plate_half}] [expr {$bar_lo1 - 0.2}] [expr {$fixed_cx + $plate_half}] [expr {$fixed_y1 - 0.6}]
rect m6 [expr {-$strap_out}] $bar_lo1 [expr {$fixed_cx + $plate_half}] $bar_lo2
rect via5 [expr {$fixed_cx - $plate_half + 0.4}] [expr {$bar_lo1 + 0.32}] [expr {$fixed_cx + $plate_half - 0.4}] [expr {$bar_lo2 - 0.32}]
rect via6 [expr {-$strap_out + 0.4}] $bar_lo1 [expr {-$strap_in - 0.4}] $bar_lo2

set bar_hi1 [expr {$fixed_y2 + 1.84}]
set bar_hi2 [expr {$bar_hi1 + $fixed_bar_h}]
rect m5 [expr {-$fixed_cx - $plate_half}] [expr {$fixed_y2 + 0.6}] [expr {-$fixed_cx + $plate_half}] [expr {$bar_hi2 + 0.2}]
rect m6 [expr {-$fixed_cx - $plate_half}] $bar_hi1 $strap_out $bar_hi2
rect via5 [expr {-$fixed_cx - $plate_half + 0.4}] [expr {$bar_hi1 + 0.32}] [expr {-$fixed_cx + $plate_half - 0.4}] [expr {$bar_hi2 - 0.32}]
rect via6 [expr {$strap_in + 0.4}] $bar_hi1 [expr {$strap_out - 0.4}] $bar_hi2

# TANK STRAPS
mirror_rect m7 $strap_in [expr {$bottom_gate - 0.9}] $strap_out $top_y

# SECTION B BIAS
# XCd on the left, the divider on the right, vbias across the top on Metal3
set filter_cx [expr {$fixed_cx + $plate_half + 1.0 + ($filter_w + 1.2) / 2.0}]
set filter_cy [expr {($filter_y1 + $filter_y2) / 2.0}]
place $filter_cell XCd [expr {-$filter_cx}] $filter_cy
rect m3 [expr {-$outer_x - 0.3}] $vbias_y1 [expr {$outer_x + 0.3}] $vbias_y2

set filter_top [expr {$filter_cy + $filter_w / 2.0 - 0.2}]
rect m6 [expr {-$filter_cx - 2.0}] [expr {$filter_top - 1.0}] [expr {-$filter_cx + 2.0}] [expr {$vbias_y2 + 0.5}]
rect m5 [expr {-$filter_cx - 1.7}] [expr {$filter_y2 + 0.8}] [expr {-$filter_cx + 1.7}] [expr {$vbias_y2 + 0.3}]
rect via5 [expr {-$filter_cx - 1.6}] [expr {$filter_y2 + 0.9}] [expr {-$filter_cx + 1.6}] [expr {$vbias_y2 + 0.2}]
stack m3 m5 [expr {-$filter_cx - 1.5}] [expr {$vbias_y1 + 0.2}] [expr {-$filter_cx + 1.5}] [expr {$vbias_y2 - 0.2}]

# XCd bottom plate to the vss ring
set filter_x1 [expr {$filter_cx + ($filter_w + 1.2) / 2.0}]
rect m5 [expr {-$edge_x + 0.1}] [expr {$filter_cy - 3.0}] [expr {-$filter_x1 + 0.5}] [expr {$filter_cy + 3.0}]
stack m1 m5 [expr {-$edge_x + 0.2}] [expr {$filter_cy - 2.5}] [expr {-$edge_x + $ring_w - 0.2}] [expr {$filter_cy + 2.5}]

# Divider: XRd1 from vdd at its foot to vbias at its head, XRd2 in two segments from vbias to vss
set rd_x [expr {$outer_x - 6.0}]
set rd1_y [expr {$filter_y2 - 2.0 - $rd1_l / 2.0}]
set rd2_seg [expr {$rd2_l / 2.0}]
set rd2_y [expr {$filter_y2 - 2.0 - $rd2_seg / 2.0}]
place $rd1_cell XRd1 [expr {$rd_x - 2.5}] $rd1_y
place $rd2_cell XRd2 $rd_x $rd2_y
set rd1_head [expr {$rd1_y + $rd1_l / 2.0 + 0.24}]
set rd1_foot [expr {$rd1_y - $rd1_l / 2.0 - 0.24}]
set rd2_head [expr {$rd2_y + $rd2_seg / 2.0 + 0.24}]
set rd2_foot [expr {$rd2_y - $rd2_seg / 2.0 - 0.24}]
set rd2_left [expr {$rd_x - 0.49}]
set rd2_right [expr {$rd_x + 0.49}]
rect m1 [expr {$rd_x - 2.5 - 0.23}] [expr {$rd1_head - 0.145}] [expr {$rd2_left + 0.23}] [expr {$rd2_head + 0.145}]
rect m1 [expr {$rd2_left - 0.23}] [expr {$rd2_foot - 0.145}] [expr {$rd2_right + 0.23}] [expr {$rd2_foot + 0.145}]
rect m1 [expr {$rd2_left - 0.23}] [expr {$rd2_head - 0.145}] [expr {$rd2_left + 0.23}] [expr {$rd2_head + 0.65}]
stack m1 m3 [expr {$rd2_left - 0.15}] [expr {$rd2_head + 0.05}] [expr {$rd2_left + 0.15}] [expr {$rd2_head + 0.5}]
rect m3 [expr {$rd2_left - 0.3}] $rd2_head [expr {$rd2_left + 0.3}] $vbias_y2
rect m1 [expr {$rd2_right - 0.23}] [expr {$rd2_head - 0.145}] $edge_x [expr {$rd2_head + 0.145}]
rect m1 [expr {$rd_x - 2.73}] [expr {$rd1_foot - 0.65}] [expr {$rd_x - 2.27}] [expr {$rd1_foot + 0.145}]
stack m1 m2 [expr {$rd_x - 2.65}] [expr {$rd1_foot - 0.5}] [expr {$rd_x - 2.35}] [expr {$rd1_foot - 0.05}]
rect m2 [expr {$rd_x - 2.7}] [expr {$rd1_foot - 0.55}] [expr {$vdd_in - 0.1}] [expr {$rd1_foot - 0.05}]
stack m2 m3 [expr {$vdd_out + 0.3}] [expr {$rd1_foot - 0.5}] [expr {$vdd_in - 0.3}] [expr {$rd1_foot - 0.1}]

# PORTS
pin tankp m7 [expr {-$strap_out}] [expr {$top_y - 1.0}] [expr {-$strap_in}] $top_y
pin tankn m7 $strap_in [expr {$top_y - 1.0}] $strap_out $top_y
pin common m6 -4.2 0 4.2 1.0
pin vctrl m5 [expr {$vctrl_x - 0.5}] 0 [expr {$vctrl_x + 0.5}] 1.0
foreach {bit x} $bit_x {
    pin $bit m5 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.0
}
pin vss m1 [expr {-$edge_x}] 0 [expr {-$edge_x + $ring_w}] $ring_w
pin vdd m3 [expr {-$vdd_in}] [expr {$ring_w + 0.6}] [expr {-$vdd_out}] [expr {$ring_w + 2.6}]

# WRITE
select top cell
puts "vco_core: [box width] x [box height] (internal units)"
file mkdir $out_dir
cd $out_dir
catch {cellname delete (UNNAMED)}
writeall force
gds write vco_core.gds
quit -noprompt
