# =============================================================================
# vcii_core.tcl    drawn conveyor core from the kit generators
# =============================================================================

# =============================================================================
# Drawing helpers
# =============================================================================

# Setting the box takes lambda unless a unit is given, but reading it returns
# internal units (5 nm).
proc layout_grid {value} {
    return [format %.3fum [expr {round($value / 0.005) * 0.005}]]
}

proc layout_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [layout_grid $x1] [layout_grid $y1] [layout_grid $x2] [layout_grid $y2]
    paint $layer
}

# Via1 pads are 0.32 um, wider than a 0.23 um stripe
proc layout_via1 {x y} {
    layout_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    layout_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    layout_rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Generate a device and centre its bounding box on (x, y)
proc layout_device {model name x y args} {
    box values [layout_grid $x] [layout_grid $y] [layout_grid $x] [layout_grid $y]
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [layout_grid [expr {$x - ($x2 - $x1) * 0.0025}]] \
        [layout_grid [expr {$y - ($y2 - $y1) * 0.0025}]]
    select clear
}

# Via2 and via3 with the metal3 pad given as a half width
proc layout_via2 {x y {pad 0.19}} {
    layout_rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    layout_rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    layout_rect metal3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
}

proc layout_via3 {x y {pad 0.21}} {
    layout_rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    layout_rect metal3 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    layout_rect metal4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
}

proc layout_port {name index x1 y1 x2 y2 {layer metal2}} {
    layout_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# =============================================================================
# Common-gate device and boost current
# =============================================================================

proc draw_rgc_buffer {} {

    # ------------------------------------------------------------------------
    # Sizes
    # ------------------------------------------------------------------------
    set cg_width        20.0
    set cg_length       0.15
    set cg_fingers      4
    set cc_width        96.0
    set cc_length       0.3
    set cc_fingers      8
    set sink_width      216.0
    set sink_length     3.0
    set sink_fingers    8
    set source_width    288.0
    set source_length   4.0
    set source_fingers  16

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    set rail_height     1.4
    set port_size       1.0
    set gate_x          48.5
    set bus_offset      1.2
    set ring_gap        0.6
    set source_left     1.9
    set source_bottom   1.0
    set sink_left       50.0
    set sink_gap        1.0
    set y_x             50.6

    load rgc_buffer
    box values 0 0 0 0

    set cg_finger     [expr {$cg_width / $cg_fingers}]
    set cc_finger     [expr {$cc_width / $cc_fingers}]
    set sink_finger   [expr {$sink_width / $sink_fingers}]
    set half_fingers  [expr {$source_fingers / 2}]
    set source_finger [expr {$source_width / $source_fingers}]

    # The nfet generator stretches its finger pitch to 0.48 um at short L
    set cg_pitch     [expr {max($cg_length + 0.29, 0.48)}]
    set cc_pitch     [expr {max($cc_length + 0.29, 0.48)}]
    set sink_pitch   [expr {$sink_length + 0.29}]
    set source_pitch [expr {$source_length + 0.29}]

    set cg_half     [expr {$cg_finger / 2.0}]
    set cc_half     [expr {$cc_finger / 2.0}]
    set sink_half   [expr {$sink_finger / 2.0}]
    set source_half [expr {$source_finger / 2.0}]

    set cg_outer     [expr {$cg_fingers / 2.0 * $cg_pitch}]
    set cc_outer     [expr {$cc_fingers / 2.0 * $cc_pitch}]
    set sink_outer   [expr {$sink_fingers / 2.0 * $sink_pitch}]
    set source_outer [expr {$half_fingers / 2.0 * $source_pitch}]

    # A guarded box reaches 0.835 um past the outer stripe, and a pfet box is
    # 1.84 um taller than its finger. One-sided gate contacts move the
    # diffusion 0.18 um off the box centre, away from the contacts.
    set source_x      [expr {$source_left + $source_outer + 0.835}]
    set source_right  [expr {$source_x + $source_outer + 0.835}]
    set source_box    [expr {$source_finger + 1.84}]
    set low_box_y     [expr {$source_bottom + $source_box / 2.0}]
    set low_y         [expr {$low_box_y + 0.18}]
    set high_box_y    [expr {$low_box_y + $source_box}]
    set high_y        [expr {$high_box_y - 0.18}]
    set vdd_y         [expr {$source_bottom + $source_box}]

    # D bus through the drains of the top half
    set d_bus        [expr {$high_y + $source_half - 0.5}]
    set cg_y         [expr {$d_bus - $bus_offset}]
    set y_bus        [expr {$cg_y - $bus_offset}]
    set cs_bus       $cg_y
    set cell_height  [expr {$cg_y + 4.8}]

    # The cascode's diffusion tops out with the common gate's, and without top
    # gate contacts it sits 0.155 um above its box centre.
    set cc_y         [expr {$cg_y + $cg_half - $cc_half}]
    set cc_box_y     [expr {$cc_y - 0.155}]
    set ncg_y        [expr {$cc_y - $cc_half - 0.32}]

    # XMYE sits 0.155 um below its box centre without bottom gate contacts.
    set sink_box_y   [expr {$rail_height - 0.2 + $sink_half + 0.745}]
    set sink_y       [expr {$sink_box_y - 0.155}]
    set sink_x       [expr {$sink_left + $sink_outer + 0.835}]
    set cell_width   [expr {$sink_x + $sink_outer + 0.835 + $sink_gap}]

    set cg_x     [expr {$gate_x - $cg_outer - 0.48}]

    # A guard ring's outer edge is 0.655 um beyond the outer stripe.
    set cc_x     [expr {$cg_x - $cg_outer - 0.655 - $ring_gap - 0.655 - $cc_outer}]
    set rail_left [expr {$cc_x - $cc_outer - 0.655}]

    # ------------------------------------------------------------------------
    # Boost source XMDE, two halves with the supply rail between them
    # ------------------------------------------------------------------------
    layout_device pfet_01v8 XMDE_1 $source_x $low_box_y \
        w $source_finger l $source_length nf $half_fingers guard 1 topc 0 viagt 100
    layout_device pfet_01v8 XMDE_2 $source_x $high_box_y \
        w $source_finger l $source_length nf $half_fingers guard 1 botc 0 viagb 100

    # sources to the middle rail, drains on a bus in each half
    set d_low [expr {$low_y + $source_half - 0.9}]
    for {set k 0} {$k <= $half_fingers} {incr k} {
        set x [expr {$source_x + ($k - $half_fingers / 2.0) * $source_pitch}]
        if {$k % 2 == 0} {
            layout_rect metal1 [expr {$x - 0.115}] [expr {$low_y + $source_half - 0.1}] \
                [expr {$x + 0.115}] [expr {$high_y - $source_half + 0.1}]
        } else {
            layout_via1 $x $d_low
            layout_via1 $x $d_bus
            if {![info exists d_first]} {set d_first $x}
        }
    }

    # supply rail between the halves
    layout_rect metal1 0 [expr {$vdd_y - 0.5}] $source_right [expr {$vdd_y + 0.5}]
    layout_via1 [expr {$port_size / 2.0}] $vdd_y

    # lower drains up the right side to the D bus
    set d_x [expr {$source_right + 0.4}]
    layout_rect metal2 [expr {$d_first - 0.16}] [expr {$d_low - 0.25}] [expr {$d_x + 0.2}] [expr {$d_low + 0.25}]
    layout_rect metal2 [expr {$d_x - 0.2}] [expr {$d_low - 0.25}] [expr {$d_x + 0.2}] [expr {$d_bus + 0.25}]

    # PT bars on the outer pads, joined up the left side
    set pt_x    [expr {$source_left - 0.3}]
    set pad_end [expr {$source_x + $source_outer - 0.165}]
    set pt_low  [expr {$low_y - $source_half - 0.32}]
    set pt_high [expr {$high_y + $source_half + 0.32}]
    foreach y [list $pt_low $pt_high] {
        layout_rect metal1 [expr {$pt_x - 0.16}] [expr {$y - 0.115}] $pad_end [expr {$y + 0.115}]
        layout_via1 $pt_x $y
    }
    layout_rect metal2 [expr {$pt_x - 0.2}] $pt_low [expr {$pt_x + 0.2}] $pt_high
    layout_rect metal2 0 [expr {$pt_high - 0.2}] $pt_x [expr {$pt_high + 0.2}]

    # ------------------------------------------------------------------------
    # Common gate XMCG
    # ------------------------------------------------------------------------
    layout_device nfet_01v8 XMCG $cg_x $cg_y \
        w $cg_finger l $cg_length nf $cg_fingers guard 1 viagb 100

    for {set k 0} {$k <= $cg_fingers} {incr k} {
        set x [expr {$cg_x + ($k - $cg_fingers / 2.0) * $cg_pitch}]
        if {$k % 2 == 0} {
            layout_via1 $x $y_bus
            if {![info exists y_first]} {set y_first $x}
        } else {
            layout_via1 $x $cs_bus
            set cs_last $x
        }
    }

    # gate bars and link
    # At L = 0.15 um the generator alternates the gate contacts between top and
    # bottom and leaves them apart, so both rows are strapped to a side link.
    set inner     [expr {$cg_x - (($cg_fingers - 1) / 2.0 * $cg_pitch + 0.145)}]
    set link_near [expr {$cg_x + $cg_outer + 0.32}]
    set link_far  [expr {$cg_x + $cg_outer + 0.64}]
    foreach sign {1 -1} {
        layout_rect metal1 $inner [expr {$cg_y + $sign * ($cg_half + 0.16)}] \
            $link_far [expr {$cg_y + $sign * ($cg_half + 0.39)}]
    }
    set g_via_y [expr {$cg_y + $cg_half + 0.8}]
    layout_rect metal1 $link_near [expr {$cg_y - $cg_half - 0.39}] $link_far [expr {$g_via_y + 0.16}]
    layout_via1 $gate_x $g_via_y
    layout_rect metal2 [expr {$gate_x - 0.16}] $g_via_y [expr {$gate_x + 0.16}] $cell_height

    # ring strip down to the rail
    layout_rect metal1 [expr {$cg_x - 0.5}] [expr {$rail_height - 0.1}] \
        [expr {$cg_x + 0.5}] [expr {$cg_y - $cg_half - 0.7}]

    # ------------------------------------------------------------------------
    # Cascode XMCC
    # ------------------------------------------------------------------------
    layout_device nfet_01v8 XMCC $cc_x $cc_box_y \
        w $cc_finger l $cc_length nf $cc_fingers guard 1 topc 0 viagb 100

    for {set k 0} {$k <= $cc_fingers} {incr k} {
        set x [expr {$cc_x + ($k - $cc_fingers / 2.0) * $cc_pitch}]
        if {$k % 2 == 0} {
            layout_via1 $x $cs_bus
        } else {
            layout_via1 $x $d_bus
        }
    }

    # CS, one short strap to the common-gate drains
    layout_rect metal2 [expr {$cc_x - $cc_outer - 0.16}] [expr {$cs_bus - 0.25}] \
        [expr {$cs_last + 0.16}] [expr {$cs_bus + 0.25}]

    # NCG bar on the bottom pads, down to the lower edge in metal2
    set pad_reach [expr {($cc_fingers - 1) / 2.0 * $cc_pitch + 0.145}]
    set ncg_x     [expr {$cc_x + ($cc_fingers - 1) / 2.0 * $cc_pitch}]
    layout_rect metal1 [expr {$cc_x - $pad_reach}] [expr {$cc_y - $cc_half - 0.39}] \
        [expr {$cc_x + $pad_reach}] [expr {$cc_y - $cc_half - 0.16}]
    layout_via1 $ncg_x $ncg_y
    layout_rect metal2 [expr {$ncg_x - 0.2}] 0 [expr {$ncg_x + 0.2}] [expr {$ncg_y + 0.16}]

    # ring strip down to the rail
    layout_rect metal1 [expr {$cc_x - 0.5}] [expr {$rail_height - 0.1}] \
        [expr {$cc_x + 0.5}] [expr {$cc_y - $cc_half - 0.7}]

    # ------------------------------------------------------------------------
    # Boost sink XMYE
    # ------------------------------------------------------------------------
    layout_device nfet_01v8 XMYE $sink_x $sink_box_y \
        w $sink_finger l $sink_length nf $sink_fingers guard 1 botc 0 viagb 100

    set ye_y [expr {$sink_y + $sink_half - 1.0}]
    for {set k 0} {$k <= $sink_fingers} {incr k} {
        set x [expr {$sink_x + ($k - $sink_fingers / 2.0) * $sink_pitch}]
        if {$k % 2 == 0} {
            layout_rect metal1 [expr {$x - 0.115}] [expr {$rail_height - 0.1}] \
                [expr {$x + 0.115}] [expr {$sink_y - $sink_half + 0.1}]
        } else {
            layout_via1 $x $ye_y
            set ye_last $x
        }
    }

    # NT bar on the top pads, out to the right edge
    set nt_y [expr {$sink_y + $sink_half + 0.275}]
    layout_rect metal1 [expr {$sink_x - $sink_outer + 0.165}] [expr {$nt_y - 0.115}] \
        $cell_width [expr {$nt_y + 0.115}]
    layout_via1 [expr {$cell_width - $port_size / 2.0}] $nt_y

    # ------------------------------------------------------------------------
    # Y and D
    # ------------------------------------------------------------------------
    # Y from the common-gate sources down to the XMYE drains
    layout_rect metal2 [expr {$y_first - 0.16}] [expr {$y_bus - 0.25}] [expr {$y_x + 0.2}] [expr {$y_bus + 0.25}]
    layout_rect metal2 [expr {$y_x - 0.2}] [expr {$ye_y - 0.25}] [expr {$y_x + 0.2}] [expr {$y_bus + 0.25}]
    layout_rect metal2 [expr {$y_x - 0.2}] [expr {$ye_y - 0.25}] [expr {$ye_last + 0.16}] [expr {$ye_y + 0.25}]
    layout_rect metal2 [expr {$d_first - 0.16}] [expr {$d_bus - 0.25}] $cell_width [expr {$d_bus + 0.25}]

    # ------------------------------------------------------------------------
    # Rails and ports
    # ------------------------------------------------------------------------
    layout_rect metal1 $rail_left 0 $cell_width $rail_height
    layout_rect metal2 $sink_left 0 $cell_width $rail_height
    layout_rect via1 [expr {$sink_left + 0.2}] 0.3 [expr {$cell_width - 0.2}] [expr {$rail_height - 0.3}]

    set half_port [expr {$port_size / 2.0}]
    layout_port Y   1 [expr {$y_x - 0.25}] [expr {$y_bus - 0.25}] [expr {$y_x + 0.25}] [expr {$y_bus + 0.25}]
    layout_port G   2 [expr {$gate_x - $half_port}] [expr {$cell_height - $port_size}] \
        [expr {$gate_x + $half_port}] $cell_height
    layout_port D   3 [expr {$cell_width - $port_size}] [expr {$d_bus - $half_port}] \
        $cell_width [expr {$d_bus + $half_port}]
    set cs_x [expr {($cc_x + $cc_outer + $cg_x - $cg_outer) / 2.0}]
    layout_port CS  4 [expr {$cs_x - 0.25}] [expr {$cs_bus - 0.25}] [expr {$cs_x + 0.25}] [expr {$cs_bus + 0.25}]
    layout_port NCG 5 [expr {$ncg_x - $half_port}] 0 [expr {$ncg_x + $half_port}] $port_size
    layout_port NT  6 [expr {$cell_width - $port_size}] [expr {$nt_y - $half_port}] \
        $cell_width [expr {$nt_y + $half_port}]
    layout_port PT  7 0 [expr {$pt_high - $half_port}] $port_size [expr {$pt_high + $half_port}]
    layout_port VDD 8 0 [expr {$vdd_y - $half_port}] $port_size [expr {$vdd_y + $half_port}]
    layout_port VSS 9 $sink_left 0 $cell_width $rail_height

    select clear
    box values 0 0 0 0
}

# =============================================================================
# Boost amplifier
# =============================================================================

# Horizontal n-tap strip, li only
proc boost_amp_ntap {x1 x2 y} {
    layout_rect nsubdiff     $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    layout_rect nsubdiffcont [expr {$x1 + 0.14}] [expr {$y - 0.085}] [expr {$x2 - 0.14}] [expr {$y + 0.085}]
    layout_rect locali       [expr {$x1 + 0.06}] [expr {$y - 0.085}] [expr {$x2 - 0.06}] [expr {$y + 0.085}]
}

proc draw_boost_amp {} {

    # ------------------------------------------------------------------------
    # Sizes
    # ------------------------------------------------------------------------
    set tail_width      420.0
    set tail_length     0.5
    set tail_fingers    30
    set pair_width      90.0
    set pair_length     0.6
    set pair_fingers    6
    set load_width      17.0
    set load_length     0.22
    set load_fingers    2

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    set cell_width      49.5
    set rail_height     1.4
    set port_size       1.0
    set well_gap        1.4
    set unit_gap        1.0
    set load_gap        3.2
    set tail_bus_drop   2.0
    set bus_step        4.0
    set source_drop     1.5
    set well_margin     2.33
    set tap_offset      1.9

    load boost_amp
    box values 0 0 0 0

    set tail_finger [expr {$tail_width / $tail_fingers}]
    set pair_finger [expr {$pair_width / $pair_fingers}]
    set unit_fingers [expr {$pair_fingers / 2}]
    set load_finger [expr {$load_width / $load_fingers}]

    # The nfet generator stretches its finger pitch to 0.48 um at short L
    set tail_pitch [expr {$tail_length + 0.29}]
    set pair_pitch [expr {$pair_length + 0.29}]
    set load_pitch [expr {max($load_length + 0.29, 0.48)}]

    set tail_half [expr {$tail_finger / 2.0}]
    set pair_half [expr {$pair_finger / 2.0}]
    set load_half [expr {$load_finger / 2.0}]

    # Pair band first, tail band above it, rail on top, loads on the ground rail
    set pair_y   [expr {$rail_height + 0.6 + $pair_half + $well_margin}]
    set well_top [expr {$pair_y + $pair_half + $well_margin}]
    set load_y   [expr {$rail_height + 1.18 + $load_half}]

    # Without top contacts the generated tail sits 0.18 um above its box centre
    set tail_box_y [expr {$well_top + $well_gap + $tail_half + 0.92}]
    set tail_y     [expr {$tail_box_y + 0.18}]
    set rail_y     [expr {$tail_box_y + $tail_half + 0.54}]
    set cell_height [expr {$rail_y + $rail_height}]

    # ------------------------------------------------------------------------
    # Tail source
    # ------------------------------------------------------------------------
    set tail_x [expr {$cell_width / 2.0}]
    layout_device pfet_01v8 XMPT $tail_x $tail_box_y \
        w $tail_finger l $tail_length nf $tail_fingers guard 1 topc 0 viagt 100

    set tail_bus_y [expr {$tail_y - $tail_bus_drop}]
    for {set k 0} {$k <= $tail_fingers} {incr k} {
        set x [expr {$tail_x + ($k - $tail_fingers / 2.0) * $tail_pitch}]
        if {$k % 2 == 0} {
            layout_rect metal1 [expr {$x - 0.115}] [expr {$tail_y + $tail_half - 0.1}] \
                [expr {$x + 0.115}] [expr {$rail_y + 0.1}]
        } else {
            layout_via1 $x $tail_bus_y
        }
    }
    set tail_first [expr {$tail_x - ($tail_fingers / 2.0 - 1) * $tail_pitch}]
    set tail_last  [expr {$tail_x + ($tail_fingers / 2.0 - 1) * $tail_pitch}]
    layout_rect metal2 [expr {$tail_first - 0.16}] [expr {$tail_bus_y - 0.25}] \
        [expr {$tail_last + 0.16}] [expr {$tail_bus_y + 0.25}]

    # PB bar under the gate pads, out to the left edge
    set pb_y [expr {$tail_y - $tail_half - 0.32}]
    set pad_right [expr {$tail_x + $tail_fingers / 2.0 * $tail_pitch - 0.165}]
    layout_rect metal1 0 [expr {$pb_y - 0.115}] $pad_right [expr {$pb_y + 0.115}]
    layout_via1 [expr {$port_size / 2.0}] $pb_y

    # ------------------------------------------------------------------------
    # Input pair
    # ------------------------------------------------------------------------
    # Row order D A B B A D, with A as XMP1 and B as XMP2
    set unit_half  [expr {($unit_fingers - 1) / 2.0 * $pair_pitch + 0.5 * $pair_pitch}]
    set unit_step  [expr {2 * $unit_half + $unit_gap}]
    set dummy_step [expr {$unit_half + $pair_pitch / 2.0 + $unit_gap}]
    set out_x      [expr {$cell_width - 1.0}]
    set load2_x    [expr {$out_x - 2.5}]
    set load1_x    [expr {$load2_x - $load_gap}]
    set well_right [expr {$load1_x - 1.315 - 1.1}]
    set dummy2_x   [expr {$well_right - $pair_pitch / 2.0 - 0.145 - 0.3}]
    set unit_x(A2) [expr {$dummy2_x - $dummy_step}]
    set unit_x(B2) [expr {$unit_x(A2) - $unit_step}]
    set unit_x(B1) [expr {$unit_x(B2) - $unit_step}]
    set unit_x(A1) [expr {$unit_x(B1) - $unit_step}]
    set dummy1_x   [expr {$unit_x(A1) - $dummy_step}]
    set drop_x     [expr {$dummy1_x - $pair_pitch / 2.0 - $unit_gap}]
    set well_left  [expr {$drop_x - 0.6}]

    layout_device pfet_01v8 XMPD1  $dummy1_x $pair_y w $pair_finger l $pair_length nf 1 guard 0
    layout_device pfet_01v8 XMP1_1 $unit_x(A1) $pair_y w $pair_finger l $pair_length nf $unit_fingers guard 0
    layout_device pfet_01v8 XMP2_1 $unit_x(B1) $pair_y w $pair_finger l $pair_length nf $unit_fingers guard 0
    layout_device pfet_01v8 XMP2_2 $unit_x(B2) $pair_y w $pair_finger l $pair_length nf $unit_fingers guard 0
    layout_device pfet_01v8 XMP1_2 $unit_x(A2) $pair_y w $pair_finger l $pair_length nf $unit_fingers guard 0
    layout_device pfet_01v8 XMPD2  $dummy2_x $pair_y w $pair_finger l $pair_length nf 1 guard 0

    # tail well and taps
    layout_rect nwell $well_left [expr {$pair_y - $pair_half - $well_margin}] $well_right $well_top
    set tap_top    [expr {$pair_y + $pair_half + $tap_offset}]
    set tap_bottom [expr {$pair_y - $pair_half - $tap_offset}]
    boost_amp_ntap [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] $tap_top
    boost_amp_ntap [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] $tap_bottom
    layout_rect viali [expr {$drop_x - 0.085}] [expr {$tap_top - 0.085}] \
        [expr {$drop_x + 0.085}] [expr {$tap_top + 0.085}]
    layout_via1 $drop_x $tap_top

    # sources, drains and dummies
    set tail_pair_y [expr {$pair_y + $bus_step}]
    set out_bus_y   $pair_y
    set dn_bus_y    [expr {$pair_y - $bus_step}]
    foreach {unit flip drain_y} [list A1 0 $dn_bus_y B1 0 $out_bus_y B2 1 $out_bus_y A2 1 $dn_bus_y] {
        for {set k 0} {$k <= $unit_fingers} {incr k} {
            set x [expr {$unit_x($unit) + ($k - $unit_fingers / 2.0) * $pair_pitch}]
            if {($k + $flip) % 2 == 0} {
                layout_via1 $x $tail_pair_y
            } else {
                layout_via1 $x $drain_y
                if {![info exists drain_first($unit)]} {set drain_first($unit) $x}
            }
        }
    }
    foreach x [list $dummy1_x $dummy2_x] {
        layout_rect metal1 [expr {$x - $pair_pitch / 2.0 - 0.115}] [expr {$pair_y - $pair_half - 0.435}] \
            [expr {$x + $pair_pitch / 2.0 + 0.115}] [expr {$pair_y + $pair_half + 0.435}]
        layout_via1 $x $tail_pair_y
    }
    layout_rect metal2 [expr {$drop_x - 0.16}] [expr {$tail_pair_y - 0.25}] \
        [expr {$dummy2_x + 0.16}] [expr {$tail_pair_y + 0.25}]

    # tail drop from the tail band
    layout_rect metal2 [expr {$drop_x - 0.2}] [expr {$tail_pair_y - 0.25}] \
        [expr {$drop_x + 0.2}] [expr {$tail_bus_y + 0.25}]

    # INP on the top pads of A, INN on the bottom pads of B
    set pad_reach [expr {$unit_half - 0.165}]
    set inp_y [expr {$pair_y + $pair_half + 0.95}]
    set inn_y [expr {$pair_y - $pair_half - 0.95}]
    foreach unit {A1 A2} {
        layout_rect metal1 [expr {$unit_x($unit) - $pad_reach}] [expr {$pair_y + $pair_half + 0.205}] \
            [expr {$unit_x($unit) + $pad_reach}] [expr {$inp_y + 0.2}]
    }
    foreach unit {B1 B2} {
        layout_rect metal1 [expr {$unit_x($unit) - $pad_reach}] [expr {$pair_y - $pair_half - 0.205}] \
            [expr {$unit_x($unit) + $pad_reach}] [expr {$inn_y - 0.2}]
    }
    layout_rect metal1 0 [expr {$inp_y - 0.2}] [expr {$unit_x(A2) + $pad_reach}] [expr {$inp_y + 0.2}]
    layout_rect metal1 0 [expr {$inn_y - 0.2}] [expr {$unit_x(B2) + $pad_reach}] [expr {$inn_y + 0.2}]
    layout_via1 [expr {$port_size / 2.0}] $inp_y
    layout_via1 [expr {$port_size / 2.0}] $inn_y

    # ------------------------------------------------------------------------
    # Mirror load
    # ------------------------------------------------------------------------
    # XMN1 has its gate link on the right and XMN2 on the left, so one metal1
    # bridge joins both gates.
    layout_device nfet_01v8 XMN1 $load1_x $load_y w $load_finger l $load_length nf $load_fingers guard 1 viagb 100
    layout_device nfet_01v8 XMN2 $load2_x $load_y w $load_finger l $load_length nf $load_fingers guard 1 viagb 100

    set outer [expr {$load_fingers / 2.0 * $load_pitch}]
    set inner [expr {($load_fingers - 1) / 2.0 * $load_pitch + 0.145}]
    foreach {x side} [list $load1_x 1 $load2_x -1] {
        set link_near [expr {$x + $side * ($outer + 0.32)}]
        set link_far  [expr {$x + $side * ($outer + 0.64)}]
        foreach sign {1 -1} {
            layout_rect metal1 [expr {$x - $side * $inner}] [expr {$load_y + $sign * ($load_half + 0.16)}] \
                $link_far [expr {$load_y + $sign * ($load_half + 0.39)}]
        }
        layout_rect metal1 $link_near [expr {$load_y - $load_half - 0.39}] $link_far [expr {$load_y + $load_half + 0.39}]
        set link_x($side) [expr {($link_near + $link_far) / 2.0}]

        # sources to the rail, ring strip to the rail
        set source_y [expr {$load_y - $source_drop}]
        layout_via1 [expr {$x - $outer}] $source_y
        layout_via1 [expr {$x + $outer}] $source_y
        layout_rect metal2 [expr {$x - $outer - 0.16}] [expr {$source_y - 0.2}] \
            [expr {$x + $outer + 0.16}] [expr {$source_y + 0.2}]
        set source_drop_x [expr {$x - $side * $outer}]
        layout_rect metal2 [expr {$source_drop_x - 0.16}] [expr {$rail_height - 0.1}] \
            [expr {$source_drop_x + 0.16}] $source_y
        layout_rect metal1 [expr {$x - 1.0}] [expr {$rail_height - 0.1}] \
            [expr {$x + 1.0}] [expr {$load_y - $load_half - 0.7}]
    }
    layout_rect metal1 [expr {$link_x(1) - 0.16}] [expr {$load_y - 0.2}] \
        [expr {$link_x(-1) + 0.16}] [expr {$load_y + 0.2}]

    # dn from the pair to the diode
    layout_via1 $load1_x $dn_bus_y
    layout_via1 $link_x(1) $dn_bus_y
    layout_rect metal2 [expr {$drain_first(A1) - 0.16}] [expr {$dn_bus_y - 0.25}] \
        [expr {$link_x(1) + 0.16}] [expr {$dn_bus_y + 0.25}]

    # ------------------------------------------------------------------------
    # OUT
    # ------------------------------------------------------------------------
    # Kept on its own metal2 path down the right side, as it sets the boost pole.
    layout_via1 $load2_x $dn_bus_y
    layout_rect metal2 [expr {$load2_x - 0.16}] [expr {$dn_bus_y - 0.2}] \
        [expr {$out_x + 0.2}] [expr {$dn_bus_y + 0.2}]
    layout_rect metal2 [expr {$drain_first(B1) - 0.16}] [expr {$out_bus_y - 0.25}] \
        [expr {$out_x + 0.2}] [expr {$out_bus_y + 0.25}]
    layout_rect metal2 [expr {$out_x - 0.2}] 0 [expr {$out_x + 0.2}] [expr {$out_bus_y + 0.25}]

    # ------------------------------------------------------------------------
    # Rails and ports
    # ------------------------------------------------------------------------
    set vss_right [expr {$out_x - $port_size / 2.0 - 0.4}]
    layout_rect metal1 0 0 $vss_right $rail_height
    layout_rect metal1 0 $rail_y $cell_width $cell_height
    layout_rect via1 0.2 0.3 [expr {$vss_right - 0.2}] [expr {$rail_height - 0.3}]
    layout_rect via1 0.2 [expr {$rail_y + 0.3}] [expr {$cell_width - 0.2}] [expr {$cell_height - 0.3}]

    set half_port [expr {$port_size / 2.0}]
    layout_port INP 1 0 [expr {$inp_y - $half_port}] $port_size [expr {$inp_y + $half_port}]
    layout_port INN 2 0 [expr {$inn_y - $half_port}] $port_size [expr {$inn_y + $half_port}]
    layout_port OUT 3 [expr {$out_x - $half_port}] 0 [expr {$out_x + $half_port}] $port_size
    layout_port PB  4 0 [expr {$pb_y - $half_port}] $port_size [expr {$pb_y + $half_port}]
    layout_port VDD 5 0 $rail_y $cell_width $cell_height
    layout_port VSS 6 0 0 $vss_right $rail_height

    select clear
    box values 0 0 0 0
}

# =============================================================================
# Cascoded mirror
# =============================================================================

# Generated devices with guard 0 are symmetric about their bounding box, so
# the mirror and the sinks take every coordinate from the unit centres. A gate
# pad sits 0.205 to 0.435 um (pfet) or 0.16 to 0.39 um (nfet) beyond each end
# of the diffusion.

proc pair_paint {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# The landing is 0.32 um tall because a 0.23 um stripe is narrower than the via.
proc pair_via1 {x y} {
    foreach layer {metal1 metal2} {
        pair_paint $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    pair_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pair_device {model name width length fingers x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w $width l $length nf $fingers guard 0
    select cell $name
    lassign [box values] llx lly urx ury
    move to [format %.3fum [expr {$x - ($urx - $llx) / 400.0}]] \
            [format %.3fum [expr {$y - ($ury - $lly) / 400.0}]]
    select clear
}

# x of source/drain stripe k of a unit centred at x
proc pair_stripe {x half length k} {
    expr {$x - $half + 0.145 + $k * ($length + 0.29)}
}

# Tap strip (n or p) with contacts and li along its long side
proc pair_tap {type x0 y0 x1 y1} {
    pair_paint ${type}subdiff $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        set yc [expr {($y0 + $y1) / 2.0}]
        pair_paint ${type}subdiffcont [expr {$x0 + 0.14}] [expr {$yc - 0.085}] [expr {$x1 - 0.14}] [expr {$yc + 0.085}]
        pair_paint locali             [expr {$x0 + 0.06}] [expr {$yc - 0.085}] [expr {$x1 - 0.06}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x0 + $x1) / 2.0}]
        pair_paint ${type}subdiffcont [expr {$xc - 0.085}] [expr {$y0 + 0.14}] [expr {$xc + 0.085}] [expr {$y1 - 0.14}]
        pair_paint locali             [expr {$xc - 0.085}] [expr {$y0 + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
    }
}

# Column centres of a dummy, A, B, B, A, dummy row starting at x = left,
# with room for a tap between the B units when centre is wider than gap
proc pair_columns {left dhalf half gap {centre 0}} {
    set centre [expr {max($centre, $gap)}]
    set x0 [expr {$left + $dhalf}]
    set x1 [expr {$x0 + $dhalf + $gap + $half}]
    set x2 [expr {$x1 + 2 * $half + $gap}]
    set x3 [expr {$x2 + 2 * $half + $centre}]
    set x4 [expr {$x3 + 2 * $half + $gap}]
    set x5 [expr {$x4 + $half + $gap + $dhalf}]
    return [list $x0 $x1 $x2 $x3 $x4 $x5]
}

# One common-centroid row, names in column order, one-finger dummies at the ends
proc pair_row {model names finger length unit_fingers columns y} {
    foreach name $names x $columns fingers [list 1 $unit_fingers $unit_fingers $unit_fingers $unit_fingers 1] {
        pair_device $model $name $finger $length $fingers $x $y
    }
}

# Source and drain vias of the four units. Left units have sources on even
# stripes, right units are mirrored, so an even unit has sources at both ends.
proc pair_unit_vias {columns half length unit_fingers a_source a_drain b_source b_drain} {
    lassign $columns x0 x1 x2 x3 x4
    foreach {x source drain flip} [list $x1 $a_source $a_drain 0 $x2 $b_source $b_drain 0 \
                                        $x3 $b_source $b_drain 1 $x4 $a_source $a_drain 1] {
        for {set k 0} {$k <= $unit_fingers} {incr k} {
            set sx [pair_stripe $x $half $length $k]
            set mk [expr {$flip ? $unit_fingers - $k : $k}]
            pair_via1 $sx [expr {$mk % 2 == 0 ? $source : $drain}]
        }
    }
}

proc draw_pmos_mirror {} {
    load pmos_mirror
    box 0 0 0 0

    # device sizes
    set mirror_w        420.0
    set mirror_l        1.0
    set mirror_nf       14
    set cascode_w       60.0
    set cascode_l       0.35
    set cascode_nf      6
    set res_w           5.73
    set res_l           5.0
    set dummy_res_w     0.69

    # each device is two units (ABBA) with a one-finger dummy at both row ends
    set mirror_finger   [expr {$mirror_w / $mirror_nf}]
    set mirror_unit_nf  [expr {$mirror_nf / 2}]
    set cascode_finger  [expr {$cascode_w / $cascode_nf}]
    set cascode_unit_nf [expr {$cascode_nf / 2}]
    set mirror_pitch    [expr {$mirror_l + 0.29}]
    set cascode_pitch   [expr {$cascode_l + 0.29}]
    set mirror_half     [expr {($mirror_unit_nf * $mirror_pitch + 0.29) / 2.0}]
    set mirror_dhalf    [expr {($mirror_pitch + 0.29) / 2.0}]
    set cascode_half    [expr {($cascode_unit_nf * $cascode_pitch + 0.29) / 2.0}]
    set cascode_dhalf   [expr {($cascode_pitch + 0.29) / 2.0}]
    set gap             0.6
    set centre_gap      1.4

    # column centers
    set columns [pair_columns 2.4 $mirror_dhalf $mirror_half $gap $centre_gap]
    lassign $columns x0 x1 x2 x3 x4 x5
    set right_diff [expr {$x5 + $mirror_dhalf}]
    set right_edge [expr {$right_diff + 2.3}]

    # row edges
    # The source resistors sit in a row of their own between the mirror and
    # the supply rail, each over its own unit, with narrow shorted dummies
    # over the dummy columns.
    set cascode_bottom 1.8
    set cascode_top    [expr {$cascode_bottom + $cascode_finger}]
    set mirror_bottom  [expr {$cascode_top + 1.57}]
    set mirror_top     [expr {$mirror_bottom + $mirror_finger}]
    # A resistor's heads add 2.08 um at each end of its length.
    set res_bottom     [expr {$mirror_top + 1.2}]
    set res_y          [expr {$res_bottom + ($res_l + 4.16) / 2.0}]
    set res_top        [expr {$res_bottom + $res_l + 4.16}]
    set tap_top        [expr {$res_top + 0.8}]
    set top_edge       [expr {$tap_top + 0.825}]
    set cascode_y      [expr {($cascode_bottom + $cascode_top) / 2.0}]
    set mirror_y       [expr {($mirror_bottom + $mirror_top) / 2.0}]

    # mirror and cascode rows
    pair_row pfet_01v8 {XMPD1 XMPA_1 XMPB_1 XMPB_2 XMPA_2 XMPD2} \
        $mirror_finger $mirror_l $mirror_unit_nf $columns $mirror_y
    pair_row pfet_01v8 {XMPD3 XMPAC_1 XMPBC_1 XMPBC_2 XMPAC_2 XMPD4} \
        $cascode_finger $cascode_l $cascode_unit_nf $columns $cascode_y

    # source resistor row, A B B A over the units
    foreach name {XRD1 XRSA1 XRSB1 XRSB2 XRSA2 XRD2} x $columns \
            model [list 0p69 5p73 5p73 5p73 5p73 0p69] \
            width [list $dummy_res_w $res_w $res_w $res_w $res_w $dummy_res_w] {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__res_high_po_$model $name \
            w $width l $res_l guard 0
        select cell $name
        lassign [box values] llx lly urx ury
        move to [format %.3fum [expr {$x - ($urx - $llx) / 400.0}]] \
                [format %.3fum [expr {$res_y - ($ury - $lly) / 400.0}]]
        select clear
    }

    # well and tap ring
    pair_paint nwell 1.1 0 [expr {$right_diff + 1.25}] [expr {$tap_top + 0.65}]
    set tap_left  1.3
    set tap_right [expr {$right_diff + 0.6}]
    pair_tap n $tap_left 0.3 [expr {$tap_right + 0.45}] 0.75
    pair_tap n $tap_left $tap_top [expr {$tap_right + 0.45}] [expr {$tap_top + 0.45}]
    pair_tap n $tap_left 0.3 [expr {$tap_left + 0.45}] [expr {$tap_top + 0.45}]
    pair_tap n $tap_right 0.3 [expr {$tap_right + 0.45}] [expr {$tap_top + 0.45}]

    # The middle of a 30 um mirror row is over 15 um from the ring (latch-up
    # rule LU.3), so a tap between the B units reaches up to the top strip.
    set xb [expr {($x2 + $x3) / 2.0}]
    pair_tap n [expr {$xb - 0.225}] [expr {$mirror_bottom - 0.2}] [expr {$xb + 0.225}] [expr {$tap_top + 0.45}]

    # VDD rail and sheet
    set tap_y     [expr {$tap_top + 0.225}]
    set rail_low  [expr {$tap_top - 0.375}]
    pair_paint mcon   [expr {$tap_left + 0.3}] [expr {$tap_y - 0.085}] [expr {$tap_right + 0.15}] [expr {$tap_y + 0.085}]
    pair_paint metal1 0 $rail_low $right_edge $top_edge
    pair_paint metal2 0 $rail_low $right_edge $top_edge
    pair_paint via1   0.3 [expr {$tap_y - 0.13}] [expr {$right_edge - 0.3}] [expr {$tap_y + 0.13}]

    # dummies
    # The dummy columns run up over the dummy resistors to the rail, which
    # ties the dummy transistors and shorts the dummy resistors.
    foreach x [list $x0 $x5] {
        pair_paint metal1 [expr {$x - $mirror_dhalf + 0.03}] [expr {$mirror_bottom - 0.435}] \
            [expr {$x + $mirror_dhalf - 0.03}] $rail_low
        pair_paint metal1 [expr {$x - $cascode_dhalf + 0.03}] [expr {$cascode_bottom - 0.435}] \
            [expr {$x + $cascode_dhalf - 0.03}] [expr {$cascode_top + 0.435}]
        pair_via1 $x [expr {$mirror_top - 1.0}]
        pair_via1 $x [expr {$cascode_top - 0.75}]
        pair_paint metal2 [expr {$x - 0.25}] [expr {$cascode_top - 1.0}] [expr {$x + 0.25}] [expr {$mirror_top - 1.0}]
    }

    # source resistors, upper head on the rail, lower head down to the sources
    set sb_y [expr {$mirror_top - 1.0}]
    set sa_y [expr {$mirror_top - 2.1}]
    foreach x [list $x1 $x2 $x3 $x4] line [list $sa_y $sb_y $sb_y $sa_y] {
        pair_paint metal1 [expr {$x - $res_w / 2.0 + 0.02}] [expr {$res_top - 1.0}] \
            [expr {$x + $res_w / 2.0 - 0.02}] $rail_low
        pair_via1 $x [expr {$res_bottom + 1.0}]
        pair_paint metal2 [expr {$x - 0.25}] [expr {$line - 0.3}] [expr {$x + 0.25}] [expr {$res_bottom + 1.0}]
    }

    # mirror sources at the top, drains at the bottom
    # The B source line lies above the A source line and spans only the B
    # units, so the A resistors pass it on their way down.
    set a_y [expr {$mirror_bottom + 2.1}]
    set b_y [expr {$mirror_bottom + 1.0}]
    pair_unit_vias $columns $mirror_half $mirror_l $mirror_unit_nf $sa_y $a_y $sb_y $b_y
    set last $mirror_unit_nf
    set sa_left  [expr {[pair_stripe $x1 $mirror_half $mirror_l 0] - 0.2}]
    set sa_right [expr {[pair_stripe $x4 $mirror_half $mirror_l $last] + 0.2}]
    set sb_left  [expr {[pair_stripe $x2 $mirror_half $mirror_l 0] - 0.2}]
    set sb_right [expr {[pair_stripe $x3 $mirror_half $mirror_l $last] + 0.2}]
    set a_left  [expr {[pair_stripe $x1 $mirror_half $mirror_l 1] - 0.2}]
    set a_right [expr {[pair_stripe $x4 $mirror_half $mirror_l [expr {$last - 1}]] + 0.2}]
    set b_left  [expr {[pair_stripe $x2 $mirror_half $mirror_l 1] - 0.2}]
    set b_right [expr {[pair_stripe $x3 $mirror_half $mirror_l [expr {$last - 1}]] + 0.2}]
    pair_paint metal2 $sa_left [expr {$sa_y - 0.3}] $sa_right [expr {$sa_y + 0.3}]
    pair_paint metal2 $sb_left [expr {$sb_y - 0.3}] $sb_right [expr {$sb_y + 0.3}]
    pair_paint metal2 $a_left [expr {$a_y - 0.3}] $a_right [expr {$a_y + 0.3}]
    pair_paint metal2 $b_left [expr {$b_y - 0.3}] $b_right [expr {$b_y + 0.3}]

    # cascode sources and drains
    set ca_y  [expr {$cascode_top - 1.65}]
    set cb_y  [expr {$cascode_top - 2.55}]
    set in_y  [expr {$cascode_top - 3.45}]
    set out_y [expr {$cascode_bottom + 0.8}]
    pair_unit_vias $columns $cascode_half $cascode_l $cascode_unit_nf $ca_y $in_y $cb_y $out_y
    set last $cascode_unit_nf
    foreach {x flip} [list $x1 0 $x4 1] {
        set left  [expr {[pair_stripe $x $cascode_half $cascode_l $flip] - 0.2}]
        set right [expr {[pair_stripe $x $cascode_half $cascode_l [expr {$last - 1 + $flip}]] + 0.2}]
        pair_paint metal2 $left [expr {$ca_y - 0.25}] $right [expr {$ca_y + 0.25}]
    }
    pair_paint metal2 [expr {[pair_stripe $x2 $cascode_half $cascode_l 0] - 0.2}] [expr {$cb_y - 0.25}] \
        [expr {[pair_stripe $x3 $cascode_half $cascode_l $last] + 0.2}] [expr {$cb_y + 0.25}]
    pair_paint metal2 0 [expr {$in_y - 0.25}] \
        [expr {[pair_stripe $x4 $cascode_half $cascode_l [expr {$last - 1}]] + 0.2}] [expr {$in_y + 0.25}]
    pair_paint metal2 [expr {[pair_stripe $x2 $cascode_half $cascode_l 1] - 0.2}] [expr {$out_y - 0.25}] \
        $right_edge [expr {$out_y + 0.25}]

    # a and b between rows
    foreach x [list $x1 $x4] {
        pair_paint metal2 [expr {$x - 0.25}] [expr {$ca_y - 0.25}] [expr {$x + 0.25}] [expr {$a_y + 0.3}]
    }
    pair_paint metal2 [expr {$xb - 0.25}] [expr {$cb_y - 0.25}] [expr {$xb + 0.25}] [expr {$b_y + 0.3}]

    # mirror gate bar
    # The bar drops 0.2 um below the dummy pads so that it can pass them.
    set in_strip [expr {$cascode_top + 0.635}]
    pair_paint metal1 [expr {$x1 - $mirror_half}] $in_strip \
        [expr {$x4 + $mirror_half}] [expr {$mirror_bottom - 0.205}]
    pair_paint metal1 0 $in_strip [expr {$x1 - $mirror_half}] [expr {$in_strip + 0.3}]
    pair_via1 0.5 [expr {$in_strip + 0.15}]
    pair_paint metal2 0 [expr {$in_y - 0.25}] 1.0 [expr {$in_strip + 0.3}]

    # cascode gate bar
    set pc_strip [expr {$cascode_bottom - 0.935}]
    pair_paint metal1 [expr {$x1 - $cascode_half}] $pc_strip \
        [expr {$x4 + $cascode_half}] [expr {$cascode_bottom - 0.205}]
    pair_paint metal1 0 $pc_strip [expr {$x1 - $cascode_half}] [expr {$pc_strip + 0.3}]
    pair_via1 0.5 [expr {$pc_strip + 0.15}]
    pair_paint metal2 0 [expr {$pc_strip - 0.35}] 1.0 [expr {$pc_strip + 0.65}]

    # The top pads of short cascode gates are below the minimum metal1 area, so join them.
    pair_paint metal1 [expr {$x1 - $cascode_half}] [expr {$cascode_top + 0.205}] \
        [expr {$x4 + $cascode_half}] [expr {$cascode_top + 0.435}]

    # ports
    set ports [list \
        IN  0 [expr {$in_y - 0.25}] 1.0 [expr {$in_strip + 0.3}] \
        OUT [expr {$right_edge - 1.0}] [expr {$out_y - 0.5}] $right_edge [expr {$out_y + 0.5}] \
        PC  0 [expr {$pc_strip - 0.35}] 1.0 [expr {$pc_strip + 0.65}] \
        VDD 0 $rail_low $right_edge $top_edge]
    set index 1
    foreach {name px0 py0 px1 py1} $ports {
        layout_port $name $index $px0 $py0 $px1 $py1
        incr index
    }
    select clear
}

# =============================================================================
# Matched sinks
# =============================================================================

proc draw_sink_pair {} {
    load sink_pair
    box 0 0 0 0

    # device sizes
    set sink_w          180.0
    set sink_l          4.5
    set sink_nf         12
    set cascode_w       60.0
    set cascode_l       0.5
    set cascode_nf      4

    # each sink is four units of three fingers, ABBA over BAAB, with a
    # one-finger dummy at both ends of each row
    set sink_finger     [expr {$sink_w / $sink_nf}]
    set sink_unit_nf    [expr {$sink_nf / 4}]
    set cascode_finger  [expr {$cascode_w / $cascode_nf}]
    set sink_pitch      [expr {$sink_l + 0.29}]
    set cascode_pitch   [expr {$cascode_l + 0.29}]
    set sink_half       [expr {($sink_unit_nf * $sink_pitch + 0.29) / 2.0}]
    set sink_dhalf      [expr {($sink_pitch + 0.29) / 2.0}]
    set cascode_half    [expr {($cascode_nf * $cascode_pitch + 0.29) / 2.0}]
    set gap             0.6
    set row_gap         2.2

    # column centers
    set columns [pair_columns 2.4 $sink_dhalf $sink_half $gap]
    lassign $columns x0 x1 x2 x3 x4 x5
    set xc [expr {$x5 + $sink_dhalf + 1.0 + $cascode_half}]
    set right_diff [expr {$xc + $cascode_half}]
    set right_edge [expr {$right_diff + 2.3}]

    # row edges, the cascode fingers match the sink fingers
    set bottom1 2.0
    set top1    [expr {$bottom1 + $sink_finger}]
    set bottom2 [expr {$top1 + $row_gap}]
    set top2    [expr {$bottom2 + $sink_finger}]
    set row1_y  [expr {($bottom1 + $top1) / 2.0}]
    set row2_y  [expr {($bottom2 + $top2) / 2.0}]
    set mid_y   [expr {($top1 + $bottom2) / 2.0}]

    # sink rows, A as XMYS and B as XMXS
    pair_row nfet_01v8 {XMND1 XMYS_1 XMXS_1 XMXS_2 XMYS_2 XMND2} \
        $sink_finger $sink_l $sink_unit_nf $columns $row1_y
    pair_row nfet_01v8 {XMND3 XMXS_3 XMYS_3 XMYS_4 XMXS_4 XMND4} \
        $sink_finger $sink_l $sink_unit_nf $columns $row2_y

    # X sink cascode
    pair_device nfet_01v8 XMXC $cascode_finger $cascode_l $cascode_nf $xc $row1_y

    # tap ring, and a strip between the rows, as the top of the lower row is
    # over 15 um from the outer strips (LU.2)
    set tap_left  1.3
    set tap_right [expr {$right_diff + 0.6}]
    set tap_top   [expr {$top2 + 1.5}]
    pair_tap p $tap_left 0.375 [expr {$tap_right + 0.45}] 0.825
    pair_tap p $tap_left $tap_top [expr {$tap_right + 0.45}] [expr {$tap_top + 0.45}]
    pair_tap p $tap_left 0.375 [expr {$tap_left + 0.45}] [expr {$tap_top + 0.45}]
    pair_tap p $tap_right 0.375 [expr {$tap_right + 0.45}] [expr {$tap_top + 0.45}]
    pair_tap p $tap_left [expr {$mid_y - 0.225}] [expr {$tap_right + 0.45}] [expr {$mid_y + 0.225}]

    # VSS rail and sheet
    pair_paint mcon   [expr {$tap_left + 0.3}] 0.515 [expr {$tap_right + 0.15}] 0.685
    pair_paint metal1 0 0 $right_edge 1.2
    pair_paint metal2 0 0 $right_edge 1.2
    pair_paint via1   0.3 0.8 [expr {$right_edge - 0.3}] 1.06
    pair_paint metal2 [expr {$x0 - $sink_dhalf}] 1.2 [expr {$x5 + $sink_dhalf}] [expr {$bottom1 + 1.1}]

    # dummies, one strip through both rows, tied to the middle tap
    foreach x [list $x0 $x5] {
        pair_paint metal1 [expr {$x - $sink_dhalf + 0.03}] [expr {$bottom1 - 0.39}] \
            [expr {$x + $sink_dhalf - 0.03}] [expr {$top2 + 0.39}]
        pair_paint mcon [expr {$x - $sink_dhalf + 0.4}] [expr {$mid_y - 0.085}] \
            [expr {$x + $sink_dhalf - 0.4}] [expr {$mid_y + 0.085}]
        pair_via1 $x [expr {$bottom1 + 0.6}]
    }

    # sink sources and drains
    set vss1_y [expr {$bottom1 + 0.6}]
    set y1_y   [expr {$bottom1 + 1.9}]
    set xs1_y  [expr {$top1 - 0.9}]
    set xs2_y  [expr {$bottom2 + 0.9}]
    set y2_y   [expr {$bottom2 + 2.2}]
    set vss2_y [expr {$top2 - 0.6}]
    set out_y  $y1_y
    pair_unit_vias $columns $sink_half $sink_l $sink_unit_nf $vss1_y $y1_y $vss1_y $xs1_y
    pair_unit_vias $columns $sink_half $sink_l $sink_unit_nf $vss2_y $xs2_y $vss2_y $y2_y
    foreach x [list $x0 $x5] {
        pair_via1 $x $vss2_y
    }
    pair_paint metal2 [expr {$x0 - $sink_dhalf}] [expr {$vss2_y - 0.3}] \
        [expr {$x5 + $sink_dhalf}] [expr {$vss2_y + 0.3}]

    # cascode sources and drains
    for {set k 0} {$k <= $cascode_nf} {incr k} {
        set sx [pair_stripe $xc $cascode_half $cascode_l $k]
        if {$k % 2 == 0} {
            pair_via1 $sx $xs1_y
        } else {
            pair_via1 $sx $out_y
        }
    }

    # Y, xs and OUT straps
    # The two Y straps meet on metal3 at the left edge, as NB and NC leave
    # on metal2 between them.
    set last  [expr {$sink_unit_nf - 1}]
    set xs_x  [pair_stripe $xc $cascode_half $cascode_l 0]
    pair_paint metal2 0 [expr {$y1_y - 0.3}] \
        [expr {[pair_stripe $x4 $sink_half $sink_l $last] + 0.2}] [expr {$y1_y + 0.3}]
    pair_paint metal2 0 [expr {$y2_y - 0.3}] \
        [expr {[pair_stripe $x3 $sink_half $sink_l $last] + 0.2}] [expr {$y2_y + 0.3}]
    layout_via2 0.5 $y1_y
    layout_via2 0.5 $y2_y
    pair_paint metal3 0.31 $y1_y 0.69 $y2_y
    pair_paint metal2 [expr {[pair_stripe $x2 $sink_half $sink_l 1] - 0.2}] [expr {$xs1_y - 0.3}] \
        [expr {[pair_stripe $xc $cascode_half $cascode_l $cascode_nf] + 0.2}] [expr {$xs1_y + 0.3}]
    pair_paint metal2 [expr {[pair_stripe $x1 $sink_half $sink_l 1] - 0.2}] [expr {$xs2_y - 0.3}] \
        [expr {$xs_x + 0.2}] [expr {$xs2_y + 0.3}]
    pair_paint metal2 [expr {$xs_x - 0.2}] $xs1_y [expr {$xs_x + 0.2}] $xs2_y
    pair_paint metal2 [expr {[pair_stripe $xc $cascode_half $cascode_l 1] - 0.2}] [expr {$out_y - 0.3}] \
        $right_edge [expr {$out_y + 0.3}]

    # sink gate band between the rows
    pair_paint metal1 [expr {$x1 - $sink_half}] [expr {$top1 + 0.16}] \
        [expr {$x4 + $sink_half}] [expr {$bottom2 - 0.16}]
    set nb_x [expr {$x1 - $sink_half + 0.3}]
    pair_via1 $nb_x $mid_y
    pair_paint metal2 0 [expr {$mid_y - 0.2}] [expr {$nb_x + 0.13}] [expr {$mid_y + 0.2}]

    # cascode gate, up past the upper row to a line along the top
    set nc_x [expr {$xc + 0.6}]
    set nc_y [expr {$top2 + 0.9}]
    pair_paint metal1 [expr {$xc - $cascode_half}] [expr {$top1 + 0.16}] \
        [expr {$xc + $cascode_half}] [expr {$mid_y + 0.16}]
    pair_via1 $nc_x $mid_y
    pair_paint metal2 [expr {$nc_x - 0.2}] $mid_y [expr {$nc_x + 0.2}] [expr {$nc_y + 0.25}]
    pair_paint metal2 0 [expr {$nc_y - 0.25}] [expr {$nc_x + 0.2}] [expr {$nc_y + 0.25}]

    # ports
    set ports [list \
        Y   0 [expr {$y1_y - 0.5}] 1.0 [expr {$y1_y + 0.5}] \
        OUT [expr {$right_edge - 1.0}] [expr {$out_y - 0.5}] $right_edge [expr {$out_y + 0.5}] \
        NB  0 [expr {$mid_y - 0.5}] 1.0 [expr {$mid_y + 0.5}] \
        NC  0 [expr {$nc_y - 0.25}] 1.0 [expr {$nc_y + 0.25}] \
        VSS 0 0 $right_edge 1.2]
    set index 1
    foreach {name px0 py0 px1 py1} $ports {
        layout_port $name $index $px0 $py0 $px1 $py1
        incr index
    }
    select clear
}

# =============================================================================
# Gain bank
# =============================================================================

proc gain_bank_wire2 {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    layout_rect metal2 [expr {$x1 - 0.16}] [expr {$y1 - 0.16}] [expr {$x2 + 0.16}] [expr {$y2 + 0.16}]
}

# Place a generated instance with its lower-left corner at (x, y); return its box in um
proc gain_bank_place {name x y} {
    select cell $name
    move to [format %.3fum $x] [format %.3fum $y]
    set bbox {}
    foreach value [box values] {lappend bbox [expr {$value * 0.005}]}
    select clear
    return $bbox
}

proc gain_bank_size {name} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
}

# Tap ring on li and metal1, (x1, y1) (x2, y2) being the outer edge of the diffusion
proc gain_bank_ring {x1 y1 x2 y2} {
    set width  0.17
    set corner 0.3
    foreach {left bottom right top} [list \
            $x1 $y1 $x2 [expr {$y1 + $width}] \
            $x1 [expr {$y2 - $width}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $width}] $y2 \
            [expr {$x2 - $width}] $y1 $x2 $y2] {
        layout_rect psd $left $bottom $right $top
        layout_rect li  $left $bottom $right $top
        layout_rect metal1 [expr {$left - 0.03}] [expr {$bottom - 0.03}] \
            [expr {$right + 0.03}] [expr {$top + 0.03}]
    }

    # contacts stop short of the corners
    foreach {left bottom right top} [list \
            [expr {$x1 + $corner}] $y1 [expr {$x2 - $corner}] [expr {$y1 + $width}] \
            [expr {$x1 + $corner}] [expr {$y2 - $width}] [expr {$x2 - $corner}] $y2 \
            $x1 [expr {$y1 + $corner}] [expr {$x1 + $width}] [expr {$y2 - $corner}] \
            [expr {$x2 - $width}] [expr {$y1 + $corner}] $x2 [expr {$y2 - $corner}]] {
        layout_rect psc   $left $bottom $right $top
        layout_rect viali $left $bottom $right $top
    }
}

proc draw_gain_bank {} {

    # ------------------------------------------------------------------------
    # Sizes
    # ------------------------------------------------------------------------
    set r1_width        2.85
    set r1_length       15.04
    set unit_width      1.41
    set r2_length       7.77
    set r3_length       7.824
    set r4_length       7.969
    set gate_length     0.15
    set switch_width    27.5
    set switch_fingers  5
    set dummy_width     13.75
    set dummy_fingers   3

    # ------------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------------
    set rail_height     1.4
    set mos_left        2.0
    set mos_center      5.7
    set ring_gap        0.4
    set pair_gap        1.0
    set strap_offset    1.0
    set jog_offset      2.06
    set res_space       0.48
    set res_ring_left   0.125
    set finger_pitch    0.48

    load gain_bank
    box values 0 0 0 0

    # Fingers are rounded to 0.01 um so that a centred finger stays on the 5 nm grid.
    # The dummy is drawn as 3 x 4.58 um for its 13.75 um.
    set switch_finger [expr {round($switch_width / $switch_fingers / 0.01) * 0.01}]
    set dummy_finger  [expr {round($dummy_width / $dummy_fingers / 0.01) * 0.01}]

    # ------------------------------------------------------------------------
    # Resistor string
    # ------------------------------------------------------------------------
    # XR1 is drawn as two halves in series, so the row keeps one segment length.
    # LVS merges the halves back into one device.
    set half_r1 [expr {$r1_length / 2.0}]
    set segments [list \
        RDL 2p85 $r1_width   $half_r1 \
        R1A 2p85 $r1_width   $half_r1 \
        R1B 2p85 $r1_width   $half_r1 \
        R2  1p41 $unit_width $r2_length \
        R3A 1p41 $unit_width $r3_length \
        R3B 1p41 $unit_width $r3_length \
        R4A 1p41 $unit_width $r4_length \
        R4B 1p41 $unit_width $r4_length \
        R4C 1p41 $unit_width $r4_length \
        R4D 1p41 $unit_width $r4_length \
        RDR 1p41 $unit_width $r4_length]

    set res_ring_bottom [expr {$mos_center + 4.07}]
    set row_bottom [expr {$res_ring_bottom + 0.17 + $res_space}]
    set x [expr {$res_ring_left + 0.17 + $res_space}]
    set order {}
    foreach {name model width length} $segments {
        box values [layout_grid $x] [layout_grid $row_bottom] [layout_grid $x] [layout_grid $row_bottom]
        magic::gencell sky130::sky130_fd_pr__res_high_po_$model $name w $width l $length guard 0
        set box($name) [gain_bank_place $name $x $row_bottom]
        lappend order $name
        set x [expr {[lindex $box($name) 2] + $res_space}]
    }
    set res_ring_right [expr {$x + 0.17}]
    set row_top 0
    foreach name $order {
        if {[lindex $box($name) 3] > $row_top} {set row_top [lindex $box($name) 3]}
    }
    set res_ring_top [expr {$row_top + $res_space + 0.17}]
    gain_bank_ring $res_ring_left $res_ring_bottom $res_ring_right $res_ring_top

    foreach name $order {
        lassign $box($name) x1 y1 x2 y2
        set mid($name) [expr {($x1 + $x2) / 2.0}]
    }

    # string links, alternating bottom and top
    set string {R1A R1B R2 R3A R3B R4A R4B R4C R4D}
    for {set i 0} {$i < [llength $string] - 1} {incr i} {
        set left  [lindex $string $i]
        set right [lindex $string [expr {$i + 1}]]
        if {$i % 2 == 0} {
            set y1 [expr {$row_bottom + 0.4}]
            set y2 [expr {$row_bottom + 1.6}]
        } else {
            set top [expr {min([lindex $box($left) 3], [lindex $box($right) 3])}]
            set y1 [expr {$top - 1.6}]
            set y2 [expr {$top - 0.4}]
        }
        layout_rect metal1 $mid($left) $y1 $mid($right) $y2
        set link_x($i) [expr {([lindex $box($left) 2] + [lindex $box($right) 0]) / 2.0}]
        set link_y($i) [expr {($y1 + $y2) / 2.0}]
    }

    # end dummies on the ring
    foreach {name side} {RDL left RDR right} {
        lassign $box($name) x1 y1 x2 y2
        if {$side eq "left"} {
            set a [expr {$res_ring_left + 0.1}]
            set b $mid($name)
        } else {
            set a $mid($name)
            set b [expr {$res_ring_right - 0.1}]
        }
        layout_rect metal1 $a [expr {$y1 + 0.4}] $b [expr {$y1 + 1.6}]
        layout_rect metal1 $a [expr {$y2 - 1.6}] $b [expr {$y2 - 0.4}]
    }

    # ------------------------------------------------------------------------
    # Tap switches and charge dummies
    # ------------------------------------------------------------------------
    # Magic refuses to place a cell on an identical copy of itself, so each device
    # is generated at its own spot before it is moved.
    foreach k {1 2 3} {
        box values [layout_grid [expr {$k * 10.0}]] 0 [layout_grid [expr {$k * 10.0}]] 0
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 MND$k \
            w $dummy_finger l $gate_length nf $dummy_fingers viagb 100
        box values [layout_grid [expr {$k * 10.0 + 5.0}]] 0 [layout_grid [expr {$k * 10.0 + 5.0}]] 0
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 MN$k \
            w $switch_finger l $gate_length nf $switch_fingers viagb 100
    }
    lassign [gain_bank_size MND1] dummy_box_width dummy_box_height
    lassign [gain_bank_size MN1]  switch_box_width switch_box_height

    # The generator's ring sits 0.18 um inside the instance box (its pwell)
    set dummy_ring_half  [expr {$dummy_box_width / 2.0 - 0.18}]
    set switch_ring_half [expr {$switch_box_width / 2.0 - 0.18}]
    set x [expr {$mos_left + $dummy_ring_half}]
    foreach k {1 2 3} {
        set dummy_x($k) $x
        set switch_x($k) [expr {$x + $dummy_ring_half + $ring_gap + $switch_ring_half}]
        set x [expr {$switch_x($k) + $switch_ring_half + $pair_gap + $dummy_ring_half}]
        gain_bank_place MND$k [expr {$dummy_x($k) - $dummy_box_width / 2.0}] \
            [expr {$mos_center - $dummy_box_height / 2.0}]
        gain_bank_place MN$k [expr {$switch_x($k) - $switch_box_width / 2.0}] \
            [expr {$mos_center - $switch_box_height / 2.0}]
    }

    # gate bars and side links
    # At l = 0.15 um the generator alternates the gate contacts between the top
    # and the bottom and leaves them apart, so both rows are strapped and joined.
    foreach k {1 2 3} {
        foreach {device center finger fingers side} [list \
                MND$k $dummy_x($k)  $dummy_finger  $dummy_fingers  -1 \
                MN$k  $switch_x($k) $switch_finger $switch_fingers  1] {
            set half_width [expr {$finger / 2.0}]
            set bar_low  [expr {ceil(($half_width + 0.16) / 0.005) * 0.005}]
            set bar_high [expr {floor(($half_width + 0.39) / 0.005) * 0.005}]
            set inner [expr {$center - $side * (($fingers - 1) / 2.0 * $finger_pitch + 0.145)}]
            set outer_stripe [expr {$fingers / 2.0 * $finger_pitch}]
            set link_near [expr {$center + $side * ($outer_stripe + 0.32)}]
            set link_far  [expr {$center + $side * ($outer_stripe + 0.64)}]
            foreach sign {1 -1} {
                layout_rect metal1 $inner [expr {$mos_center + $sign * $bar_low}] \
                    $link_far [expr {$mos_center + $sign * $bar_high}]
            }
            layout_rect metal1 $link_near [expr {$mos_center - $bar_high}] \
                $link_far [expr {$mos_center + $bar_high}]
            set gate_x($device) [expr {($link_near + $link_far) / 2.0}]
            set gate_y($device) [expr {$mos_center - $bar_high + 0.16}]
            layout_via1 $gate_x($device) $gate_y($device)

            # ring to rail
            set tie_top [expr {$mos_center - $half_width - 0.75}]
            layout_rect metal1 [expr {$center - 0.6}] [expr {$rail_height - 0.1}] \
                [expr {$center + 0.6}] $tie_top
        }
    }

    # source and drain straps
    set tap_y  [expr {$mos_center + $strap_offset}]
    set vref_y [expr {$mos_center - $strap_offset}]
    foreach k {1 2 3} {
        for {set i 0} {$i <= $dummy_fingers} {incr i} {
            set stripe_x [expr {$dummy_x($k) + ($i - $dummy_fingers / 2.0) * $finger_pitch}]
            layout_via1 $stripe_x $tap_y
            if {$i == 0} {set strap_left($k) $stripe_x}
        }
        for {set i 0} {$i <= $switch_fingers} {incr i} {
            set stripe_x [expr {$switch_x($k) + ($i - $switch_fingers / 2.0) * $finger_pitch}]
            set y [expr {$i % 2 ? $tap_y : $vref_y}]
            layout_via1 $stripe_x $y
            if {$i % 2} {set strap_right($k) $stripe_x}
            if {$k == 1 && $i == 0} {set vref_left $stripe_x}
        }
        layout_rect metal2 [expr {$strap_left($k) - 0.16}] [expr {$tap_y - 0.2}] \
            [expr {$strap_right($k) + 0.16}] [expr {$tap_y + 0.2}]
    }

    # ------------------------------------------------------------------------
    # Taps, VREF and X
    # ------------------------------------------------------------------------
    # tap drops, with a jog where the pair is not below its tap
    set jog_y [expr {$mos_center + $jog_offset}]
    foreach {k link} {1 1 2 2 3 4} {
        set x $link_x($link)
        set y $link_y($link)
        layout_via1 $x $y
        set land [expr {min(max($x, $strap_left($k)), $strap_right($k))}]
        if {$land == $x} {
            gain_bank_wire2 $x $y $x $tap_y
        } else {
            gain_bank_wire2 $x $y $x $jog_y
            gain_bank_wire2 $x $jog_y $land $jog_y
            gain_bank_wire2 $land $jog_y $land $tap_y
        }
    }

    # VREF from the last segment past the third switch
    set port_width 1.0
    set vref_x [expr {$gate_x(MN3) + $port_width + 0.4}]
    set end_y [expr {$row_bottom + 1.0}]
    layout_via1 $mid(R4D) $end_y
    gain_bank_wire2 $mid(R4D) $end_y $vref_x $end_y
    gain_bank_wire2 $vref_x $end_y $vref_x $rail_height
    layout_rect metal2 [expr {$vref_left - 0.16}] [expr {$vref_y - 0.2}] \
        [expr {$vref_x + 0.16}] [expr {$vref_y + 0.2}]

    # X straight to the left edge
    set x_top [expr {[lindex $box(R1A) 3] - 1.0}]
    layout_via1 $mid(R1A) $x_top
    gain_bank_wire2 0.5 $x_top $mid(R1A) $x_top

    # ------------------------------------------------------------------------
    # Rail and ports
    # ------------------------------------------------------------------------
    set cell_right [expr {max($res_ring_right + 0.125, $vref_x + $port_width / 2.0)}]
    layout_rect metal1 0 0 $cell_right $rail_height

    # ring sides to rail
    foreach x [list [expr {$res_ring_left - 0.03}] [expr {$res_ring_right - 0.2}]] {
        layout_rect metal1 $x [expr {$rail_height - 0.1}] [expr {$x + 0.23}] [expr {$res_ring_bottom + 0.2}]
    }

    # gate drops
    foreach device {MND1 MN1 MND2 MN2 MND3 MN3} {
        gain_bank_wire2 $gate_x($device) $gate_y($device) $gate_x($device) $rail_height
    }

    # ports in subcircuit order
    layout_port X 1 0 [expr {$x_top - 0.5}] $port_width [expr {$x_top + 0.5}]
    layout_port VREF 2 [expr {$vref_x - $port_width / 2.0}] 0 \
        [expr {$vref_x + $port_width / 2.0}] $rail_height
    set index 3
    foreach {device pin} {MN1 S1 MND1 S1B MN2 S2 MND2 S2B MN3 S3 MND3 S3B} {
        layout_port $pin $index [expr {$gate_x($device) - $port_width / 2.0}] 0 \
            [expr {$gate_x($device) + $port_width / 2.0}] $rail_height
        incr index
    }
    layout_rect via1 0.1 0.15 1.1 1.25
    layout_port VSS 9 0 0 1.2 $rail_height

    select clear
    box values 0 0 0 0
}

# =============================================================================
# Follower buffer
# =============================================================================

proc fvf_buffer_mcon {x1 y1 x2 y2} {
    layout_rect viali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        layout_rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    } else {
        layout_rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    }
}

proc fvf_buffer_via1 {x y} {
    layout_rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    layout_rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    layout_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# The generator puts the lower left corner of FIXED_BBOX at the box, so
# the device is moved until its origin (the ring centre) lands on x, y.
proc fvf_buffer_device {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    set bbox [box values]
    set left   [expr {[magic::i2u [lindex $bbox 0]] + $x + [magic::i2u [lindex $fixed 0]]}]
    set bottom [expr {[magic::i2u [lindex $bbox 1]] + $y + [magic::i2u [lindex $fixed 1]]}]
    move to [format %.3fum $left] [format %.3fum $bottom]
    select clear
}

# -----------------------------------------------------------------------------
# fvf_buffer
# -----------------------------------------------------------------------------

proc draw_fvf_buffer {} {

    # Generator widths are per finger, so each is the SPICE width over nf.
    # XMP (w=290 nf=58) is drawn as two halves of 29 fingers.
    #                finger  length  fingers
    set size(XMS)  {  10      4       4  }
    set size(XMK)  {   5      0.5     2  }
    set size(XMN)  {   7.5    3       4  }
    set size(XM1)  {  10      0.15   15  }
    set size(XMPA) {   5      1      29  }
    set size(XMPB) {   5      1      29  }
    set size(XMG)  {   7.5    1.5     2  }
    set size(XM2)  {  10      0.15    2  }
    set res_width   1.41
    set res_length  20.5
    set res_units   11
    set cap_side    10

    # device origins
    #                  x       y
    set at(XMK)   {  4.16    3.835 }
    set at(XMN)   { 35.60   21.80  }
    set at(XMG)   { 15.80    5.085 }
    set at(XM2)   { 20.50    6.335 }
    set at(XM1)   { 31.77    8.085 }
    set at(XR)    { 11.72   25.965 }
    set at(XCX)   { 11.72   19.05  }
    set at(XCB)   { 11.72   30.70  }
    set at(XMS)   { 35.75   33.605 }
    set at(XMPB)  { 22.90   43.015 }
    set at(XMPA)  { 22.90   49.325 }

    set width  45.6
    set height 53.0

    load fvf_buffer
    select clear

    # -------------------------------------------------------------------------
    # Devices
    # -------------------------------------------------------------------------

    foreach {name device options} {
        XMK  nfet_01v8 {}
        XMN  nfet_01v8 {viagr 100}
        XMG  nfet_01v8 {}
        XM2  nfet_01v8 {}
        XM1  nfet_01v8 {}
        XMS  pfet_01v8 {topc 0}
        XMPB pfet_01v8 {botc 0}
        XMPA pfet_01v8 {topc 0}
    } {
        lassign $size($name) w l nf
        lassign $at($name) x y
        fvf_buffer_device sky130_fd_pr__$device $name $x $y w $w l $l nf $nf {*}$options
    }

    lassign $at(XR) x y
    fvf_buffer_device sky130_fd_pr__res_high_po_1p41 XR $x $y \
        w $res_width l $res_length nx $res_units
    foreach name {XCX XCB} {
        lassign $at($name) x y
        fvf_buffer_device sky130_fd_pr__cap_mim_m3_1 $name $x $y w $cap_side l $cap_side
    }

    # follower well
    box values 26.0um 0.7um 37.54um 15.47um
    sky130::deep_nwell_draw
    fvf_buffer_mcon 37.485 7.1 37.655 7.9
    layout_rect metal1 37.3 7.0 $width 8.0

    # -------------------------------------------------------------------------
    # Rails
    # -------------------------------------------------------------------------

    # ground
    layout_rect metal1 0 0 $width 0.75
    foreach {left right} {2.8 5.52  13.44 18.16  19.45 21.55} {
        fvf_buffer_mcon [expr {$left + 0.1}] 0.465 [expr {$right - 0.1}] 0.635
    }
    layout_rect metal1 0.3 0 1.1 13.215
    layout_rect metal2 27.0 0 44.0 1.0
    for {set x 27.4} {$x < 44.0} {set x [expr {$x + 1.2}]} {
        fvf_buffer_via1 $x 0.375
    }

    # supply
    layout_rect metal1 0 52.2 $width $height
    layout_rect metal2 0 52.0 $width $height
    for {set x 0.6} {$x < $width - 0.3} {set x [expr {$x + 1.2}]} {
        fvf_buffer_via1 $x 52.6
    }
    fvf_buffer_mcon 3.7 52.395 42.1 52.565
    layout_rect metal1 0.2 39.6 1.2 $height
    layout_rect metal1 44.6 7.0 $width $height
    layout_rect metal1 0.2 39.6 $width 40.12
    layout_rect metal1 26.0 39.0 $width 40.12
    fvf_buffer_mcon 3.7 39.775 42.1 39.945
    fvf_buffer_mcon 26.7 39.175 44.6 39.345
    fvf_buffer_mcon 44.815 28.1 44.985 38.9
    layout_rect nwell 26.335 39.4 42.44 39.7

    # -------------------------------------------------------------------------
    # Current source XMP
    # -------------------------------------------------------------------------

    set pitch 1.29
    for {set k 0} {$k <= 29} {incr k} {
        set x [expr {22.9 + ($k - 14.5) * $pitch}]
        if {$k % 2 == 0} {
            layout_rect metal1 [expr {$x - 0.115}] 39.9 [expr {$x + 0.115}] 40.4
            layout_rect metal1 [expr {$x - 0.115}] 51.9 [expr {$x + 0.115}] 52.3
        } else {
            fvf_buffer_via1 $x 43.9
            fvf_buffer_via1 $x 48.1
        }
    }
    layout_rect metal2  5.305 43.6 21.145 44.2
    layout_rect metal2 23.365 43.6 41.785 44.2
    layout_rect metal2  5.305 47.8 41.785 48.4
    foreach x {6.5 11.72 17.0 30.0 38.0} {
        layout_rect metal2 [expr {$x - 0.2}] 43.6 [expr {$x + 0.2}] 48.4
    }

    # gate bar, PB
    layout_rect metal1 4.3 45.54 41.5 46.8
    fvf_buffer_via1 22.9 46.17
    layout_rect metal2 22.7 0 23.1 46.35

    # -------------------------------------------------------------------------
    # Shift source XMS
    # -------------------------------------------------------------------------

    foreach x {27.17 35.75 44.33} {
        layout_rect metal1 [expr {$x - 0.115}] 38.7 [expr {$x + 0.115}] 39.1
    }
    foreach x {31.46 40.04} {
        fvf_buffer_via1 $x 29.7
    }
    layout_rect metal2 25.84 29.4 40.22 30.0

    # gate bar, PSH
    layout_rect metal1 24.32 28.35 44.1 28.58
    fvf_buffer_via1 24.5 28.465
    layout_rect metal2 24.3 0 24.7 28.645

    # -------------------------------------------------------------------------
    # Shift resistors and capacitors
    # -------------------------------------------------------------------------

    # series links, unit k at 2.27 + 1.89 k
    foreach {first second} {1 2  3 4  6 7  8 9} {
        layout_rect metal1 [expr {2.27 + 1.89 * $first - 0.655}] 36.3 \
            [expr {2.27 + 1.89 * $second + 0.655}] 38.1
    }
    foreach {first second} {2 3  5 6  7 8} {
        layout_rect metal1 [expr {2.27 + 1.89 * $first - 0.655}] 13.8 \
            [expr {2.27 + 1.89 * $second + 0.655}] 15.6
    }

    # dummies and ring
    foreach x {2.27 21.17} {
        layout_rect metal1 [expr {$x - 0.655}] 38.2 [expr {$x + 0.655}] 39.005
        fvf_buffer_mcon [expr {$x - 0.57}] 38.775 [expr {$x + 0.57}] 38.945
        layout_rect metal1 [expr {$x - 0.655}] 12.925 [expr {$x + 0.655}] 13.7
    }
    layout_rect metal1 0.3 12.925 22.6 13.215
    fvf_buffer_mcon 1.06 12.985 22.38 13.155

    # X: R1D, top plate of XCX, drain of XMK
    fvf_buffer_via1 4.16 14.3
    layout_via2 4.16 14.3
    layout_rect metal3 3.76 13.85 4.56 14.75
    layout_via3 4.16 14.3
    layout_rect metal4 3.76 13.85 6.6 14.75
    layout_rect metal2 3.96 5.72 4.36 14.48
    layout_rect metal2 0 13.8 4.36 14.8
    fvf_buffer_via1 4.16 5.9

    # XS: R1A, bottom plate of XCX, drain of XMS, gate of XM1
    fvf_buffer_via1 9.83 15.5
    layout_rect metal2 9.63 15.32 10.03 29.85
    layout_rect metal2 9.63 19.8 16.81 20.2
    layout_via2 16.62 20.0
    fvf_buffer_via1 9.83 29.7
    layout_rect metal1 9.65 29.55 26.18 29.85
    fvf_buffer_via1 26.0 29.7
    layout_rect metal2 26.4 13.2 26.8 29.85
    fvf_buffer_via1 26.6 13.36

    # A: R2A, top plate of XCB
    fvf_buffer_via1 11.72 37.6
    layout_via2 11.72 37.6
    layout_rect metal3 11.32 37.15 12.12 38.05
    layout_via3 11.72 37.6
    layout_rect metal4 11.32 35.3 12.12 38.05
    layout_rect metal2 11.52 37.42 11.92 44.2

    # G: R2E, bottom plate of XCB, drain of XMG, gate of XM2
    fvf_buffer_via1 19.28 14.3
    layout_rect metal2 19.08 0.93 19.48 27.2
    layout_rect metal2 16.43 26.8 19.48 27.2
    layout_via2 16.62 27.0
    fvf_buffer_via1 15.8 7.5
    layout_rect metal2 15.62 7.3 19.48 7.7

    # -------------------------------------------------------------------------
    # Sinks and shunt
    # -------------------------------------------------------------------------

    # sources to ring
    foreach {left right} {13.44 14.01  17.59 18.16} {
        layout_rect locali $left 2.5 $right 8.0
    }
    foreach {left right} {19.45 20.02  20.98 21.55} {
        layout_rect locali $left 2.5 $right 10.0
    }

    # K
    foreach x {3.37 4.95} {
        fvf_buffer_via1 $x 2.0
    }
    layout_rect metal2 3.21 1.8 6.19 2.2

    # gate bars
    layout_rect metal1 2.02 0.945 4.785 1.175
    fvf_buffer_via1 2.2 1.06
    layout_rect metal2 2.07 0 2.33 1.24
    layout_rect metal1 12.72 0.945 17.425 1.175
    fvf_buffer_via1 12.9 1.06
    layout_rect metal2 12.77 0 13.03 1.24
    layout_rect metal1 19.1 11.495 20.885 11.725
    fvf_buffer_via1 19.28 11.61
    layout_rect metal1 19.1 0.945 20.405 1.175
    fvf_buffer_via1 19.28 1.06

    # -------------------------------------------------------------------------
    # Follower XM1
    # -------------------------------------------------------------------------

    for {set k 0} {$k <= 15} {incr k} {
        set x [expr {28.17 + 0.48 * $k}]
        if {$k % 2 == 0} {
            fvf_buffer_via1 $x 5.6
        } else {
            fvf_buffer_via1 $x 10.6
        }
    }
    layout_rect locali 27.6 4.0 28.17 12.0

    # A
    layout_rect metal2 25.1 10.1 35.55 11.1
    layout_rect metal2 25.1 10.1 25.5 44.2

    # Z
    layout_rect metal2 25.25 5.1 $width 6.1
    fvf_buffer_via1 25.45 5.6
    layout_rect metal1 21.82 5.45 25.63 5.75
    fvf_buffer_via1 22.0 5.6
    layout_rect metal2 20.32 5.35 22.18 5.85
    fvf_buffer_via1 20.5 5.6

    # gate bars and link
    layout_rect metal1 26.42 13.245 36.6 13.475
    layout_rect metal1 28.0 2.695 36.6 2.925
    layout_rect metal1 36.2 2.695 36.6 13.475

    # -------------------------------------------------------------------------
    # Shift sink XMN
    # -------------------------------------------------------------------------

    # XMN sits in the free space over the follower well, so K and NSH come up
    # from the bottom row on metal3.
    set pitch 3.29
    set xn [lindex $at(XMN) 0]
    set diff_bottom [expr {[lindex $at(XMN) 1] - 3.75}]
    set vss_y [expr {$diff_bottom + 1.0}]
    set k_y   [lindex $at(XMN) 1]

    # sources and ring on VSS, drains on K
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {$xn + ($k - 2) * $pitch}]
        fvf_buffer_via1 $x [expr {$k % 2 ? $k_y : $vss_y}]
    }
    fvf_buffer_via1 [expr {$xn + 7.15}] $vss_y
    layout_rect metal2 [expr {$xn - 2 * $pitch - 0.16}] [expr {$vss_y - 0.25}] 43.2 [expr {$vss_y + 0.25}]
    layout_rect metal2 29.75 [expr {$k_y - 0.25}] [expr {$xn + $pitch + 0.16}] [expr {$k_y + 0.25}]

    # VSS down the right side, under Z in metal1
    layout_rect metal2 42.8 6.47 43.2 [expr {$vss_y + 0.25}]
    fvf_buffer_via1 43.0 6.65
    layout_rect metal1 42.8 0.2 43.2 6.78

    # gate bar, NSH
    set nsh_x 31.4
    layout_rect metal1 [expr {$xn - 1.5 * $pitch - 1.5}] [expr {$diff_bottom - 0.65}] \
        [expr {$xn + 1.5 * $pitch + 1.5}] [expr {$diff_bottom - 0.16}]
    fvf_buffer_via1 $nsh_x [expr {$diff_bottom - 0.4}]
    layout_rect metal2 [expr {$nsh_x - 0.19}] [expr {$diff_bottom - 1.35}] \
        [expr {$nsh_x + 0.19}] [expr {$diff_bottom - 0.22}]
    layout_via2 $nsh_x [expr {$diff_bottom - 1.15}]
    layout_via2 11.5 0.5
    layout_rect metal3 11.3 0.5 11.7 2.2
    layout_rect metal3 11.3 1.8 [expr {$nsh_x + 0.2}] 2.2
    layout_rect metal3 [expr {$nsh_x - 0.2}] 1.8 [expr {$nsh_x + 0.2}] [expr {$diff_bottom - 1.15}]

    # K from XMK
    layout_via2 6.0 2.0
    layout_rect metal3 5.8 2.0 6.2 3.2
    layout_rect metal3 5.8 2.8 30.2 3.2
    layout_rect metal3 29.8 2.8 30.2 $k_y
    layout_via2 30.0 $k_y

    # -------------------------------------------------------------------------
    # Ports
    # -------------------------------------------------------------------------

    layout_port X   1  0              13.8  1.0     14.8
    layout_port Z   2  [expr {$width - 1.0}] 5.1 $width 6.1
    layout_port VDD 3  0              52.0  $width  $height
    layout_port VSS 4  27.0           0     44.0    1.0
    layout_port PB  5  22.4           0     23.4    1.0
    layout_port NB  6  12.4           0     13.4    1.0
    layout_port NC  7  1.7            0     2.7     1.0
    layout_port PSH 8  24.0           0     25.0    1.0
    layout_port NSH 9  11.0           0     12.0    1.0

    select clear
}

# =============================================================================
# Core
# =============================================================================

# -----------------------------------------------------------------------------
# Core assembly helpers
# -----------------------------------------------------------------------------

# Straight wires, 0.5 um wide, centred on the line
proc core_wire {layer x1 y1 x2 y2} {
    layout_rect $layer [expr {min($x1, $x2) - 0.25}] [expr {min($y1, $y2) - 0.25}] \
        [expr {max($x1, $x2) + 0.25}] [expr {max($y1, $y2) + 0.25}]
}

proc core_place {cell x y} {
    global core_origin
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell
    set core_origin($cell) [list $x $y]
}

# Port rectangle of a placed block, in the core's coordinates
proc core_pin {cell name} {
    global core_origin core_pins
    if {![info exists core_pins($cell,$name)]} {
        error "no port $name on $cell"
    }
    lassign $core_origin($cell) dx dy
    lassign $core_pins($cell,$name) x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc core_pin_centre {cell name} {
    lassign [core_pin $cell $name] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Ports are read from the blocks' labels before the core is loaded
proc core_read_pins {cell} {
    global core_pins core_size
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set core_size($cell) [list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
    set index [port first]
    while {$index >= 0} {
        set name [port $index name]
        findlabel $name
        set rect {}
        foreach value [box values] {lappend rect [expr {$value * 0.005}]}
        set core_pins($cell,$name) $rect
        set index [port $index next]
    }
    select clear
}

# Core port on the lower end of a metal3 track
proc core_bottom_port {name track} {
    global core_bottom
    layout_port $name [core_index $name] [expr {$track - 0.25}] $core_bottom \
        [expr {$track + 0.25}] [expr {$core_bottom + 0.5}] metal3
}

proc core_stub_x {cell name x} {
    lassign [core_pin_centre $cell $name] px y
    core_wire metal2 $px $y $x $y
    return $y
}

proc core_index {name} {
    set ports {Y YS Z X XF NSX VREF S1 S1B S2 S2B S3 S3B NB NC NCG PC VRY PSH NSH PBT PBF NBF NT PT VDD VSS}
    set index [lsearch -exact $ports $name]
    if {$index < 0} {error "not a core port: $name"}
    return [expr {$index + 1}]
}

# Metal2 stub from a block's port to a channel track, then a via2 onto metal3
proc core_stub {cell name track} {
    lassign [core_pin_centre $cell $name] x y
    core_wire metal2 $x $y $track $y
    layout_via2 $track $y 0.25
    return $y
}

# A block port brought down a metal3 track to the core's lower edge, and
# labelled there unless the net has another leg
proc core_drop {cell name track {portname ""}} {
    global core_bottom
    set y [core_stub $cell $name $track]
    core_wire metal3 $track $y $track $core_bottom
    if {$portname ne ""} {
        core_bottom_port $portname $track
    }
}

# Metal4 join between two metal3 tracks at height y
proc core_join {x1 x2 y} {
    layout_via3 $x1 $y 0.25
    layout_via3 $x2 $y 0.25
    core_wire metal4 $x1 $y $x2 $y
}

proc draw_vcii_core {} {
    global core_size core_bottom

    foreach cell {rgc_buffer boost_amp pmos_mirror sink_pair gain_bank fvf_buffer} {
        core_read_pins $cell
    }
    load vcii_core
    box values 0 0 0 0

    # floorplan
    set pitch   1.2
    set bottom  -10.0
    set core_bottom $bottom
    lassign $core_size(rgc_buffer)  rgc_w  rgc_h
    lassign $core_size(boost_amp)   boost_w boost_h
    lassign $core_size(pmos_mirror) mirror_w mirror_h
    lassign $core_size(sink_pair)   sink_w  sink_h
    lassign $core_size(gain_bank)   bank_w  bank_h
    lassign $core_size(fvf_buffer)  fvf_w   fvf_h

    # common-gate block, boost output straight above the common-gate gate
    core_place rgc_buffer 0 0
    lassign [core_pin rgc_buffer G] gx1 gy1 gx2 gy2
    set out_x [expr {([lindex $::core_pins(boost_amp,OUT) 0] + [lindex $::core_pins(boost_amp,OUT) 2]) / 2.0}]
    set boost_x [expr {($gx1 + $gx2) / 2.0 - $out_x}]
    set boost_y [expr {$rgc_h + 1.0}]
    core_place boost_amp $boost_x $boost_y
    set left    [expr {min(0.0, $boost_x)}]

    # sink lines down over the common-gate block, the Y line through its Y port
    set y_track  [lindex [core_pin_centre rgc_buffer Y] 0]
    set nb_track [expr {$y_track + $pitch}]
    set nc_track [expr {$nb_track + $pitch}]

    # sinks beside the boost amplifier, mirror under their right end, both on the X strap
    set sink_x   [expr {$nc_track + 1.5}]
    set right2   [expr {$sink_x + $sink_w}]
    set fvf_y    [expr {$bank_h + 8.0}]
    set sink_y   [expr {$fvf_y + $fvf_h - $sink_h}]
    set mirror_y [expr {$sink_y - $mirror_h - 1.0}]
    core_place sink_pair $sink_x $sink_y
    core_place pmos_mirror [expr {$right2 - $mirror_w}] $mirror_y

    # gain bank under the follower
    set x_strap  [expr {$right2 + 3.0}]
    set column3  [expr {$right2 + 6.0}]
    core_place gain_bank $column3 0
    core_place fvf_buffer $column3 $fvf_y

    set top [expr {max($boost_y + $boost_h, $sink_y + $sink_h, $fvf_y + $fvf_h)}]
    set right [expr {$column3 + max($bank_w, $fvf_w)}]

    # X, one metal2 strap
    set ylist {}
    foreach {cell name} {sink_pair OUT pmos_mirror OUT gain_bank X fvf_buffer X} {
        lappend ylist [core_stub_x $cell $name $x_strap]
    }
    set x_low  [tcl::mathfunc::min {*}$ylist]
    set x_high [tcl::mathfunc::max {*}$ylist]
    core_wire metal2 $x_strap $x_low $x_strap $x_high
    set x_mid [expr {($x_low + $x_high) / 2.0}]
    layout_port X [core_index X] [expr {$x_strap - 0.25}] [expr {$x_mid - 0.25}] \
        [expr {$x_strap + 0.25}] [expr {$x_mid + 0.25}]

    # servo sense XMSX beside the strap's lower end, under the gain bank
    # Its left stripe lies under the strap, and its diffusion keeps 1.5 um
    # below the gain bank. Without top gate contacts the diffusion sits
    # 0.155 um above its box centre and the gate bar 0.62 um below it.
    set sense_x   [expr {$x_strap + 2.145}]
    set sense_y   -2.0
    layout_device nfet_01v8 XMSX $sense_x $sense_y w 1 l 4 nf 1 guard 0 topc 0
    set stripe_y  [expr {$sense_y + 0.155}]
    set source_x  [expr {$sense_x + 2.145}]
    set gate_y    [expr {$sense_y - 0.62}]
    set gate_x    [expr {$sense_x + 1.5}]
    set xf_track  [expr {$source_x + 1.8}]
    set nsx_track [expr {$xf_track + $pitch}]

    # drain onto the strap
    layout_via1 $x_strap $stripe_y

    # XF and NSX down to the lower edge
    foreach {x y track port} [list $source_x $stripe_y $xf_track XF $gate_x $gate_y $nsx_track NSX] {
        layout_via1 $x $y
        core_wire metal2 $x $y $track $y
        layout_via2 $track $y 0.25
        core_wire metal3 $track $y $track $bottom
        core_bottom_port $port $track
    }

    # common-gate gate, boost output to the gate in one metal2 piece
    lassign [core_pin boost_amp OUT] ox1 oy1 ox2 oy2
    layout_rect metal2 [expr {max($gx1, $ox1)}] $gy2 [expr {min($gx2, $ox2)}] $oy1

    # left channel, common-gate block and boost amplifier ports
    # VRY, the boost reference, lies between YS and the boost ground track, as
    # the bias lines beside it carry the supply ripple.
    set track [expr {$left - 1.5}]
    foreach {cell name port} {rgc_buffer PT PT boost_amp PB PBT boost_amp INN YS boost_amp INP VRY} {
        core_drop $cell $name $track $port
        set track [expr {$track - $pitch}]
    }
    set vss_left $track
    set vdd_left [expr {$track - $pitch}]

    # sink lines, Y joined to the common-gate block on the way down
    set y [core_stub sink_pair Y $y_track]
    lassign [core_pin_centre rgc_buffer Y] x y_low
    layout_via2 $y_track $y_low 0.25
    core_wire metal3 $y_track $y $y_track $bottom
    core_bottom_port Y $y_track
    core_drop sink_pair NB $nb_track NB
    core_drop sink_pair NC $nc_track

    # channel between the common-gate block and the mirror
    set track [expr {$rgc_w + 1.5}]
    set y1 [core_stub rgc_buffer D $track]
    set y2 [core_stub pmos_mirror IN $track]
    core_wire metal3 $track $y1 $track $y2
    set track [expr {$track + $pitch}]
    core_drop rgc_buffer NT $track NT
    set track [expr {$track + $pitch}]
    core_drop pmos_mirror PC $track PC
    set vss_middle [expr {$track + $pitch}]

    # common-gate cascode bias and gain bank ports, straight down
    core_drop rgc_buffer NCG [lindex [core_pin_centre rgc_buffer NCG] 0] NCG
    foreach name {VREF S1 S1B S2 S2B S3 S3B} {
        core_drop gain_bank $name [lindex [core_pin_centre gain_bank $name] 0] $name
    }

    # follower bias, jogged past the right end of the gain bank
    set track [expr {$column3 + $bank_w + 2.5}]
    set jog   [expr {$fvf_y - 1.5}]
    foreach {name port} {NC NC NSH NSH NB NBF PB PBF PSH PSH} {
        lassign [core_pin_centre fvf_buffer $name] x y
        layout_via2 $x $y 0.25
        core_wire metal3 $x $y $x $jog
        core_join $x $track $jog
        core_wire metal3 $track $jog $track $bottom
        if {$port ne "NC"} {
            core_bottom_port $port $track
        }
        set right_track($port) $track
        set track [expr {$track + $pitch}]
        set jog   [expr {$jog - 1.0}]
    }
    set vss_fvf $track

    # NC, with two legs, joined under the blocks
    core_join $nc_track $right_track(NC) [expr {$bottom + 1.5}]
    core_bottom_port NC $right_track(NC)

    # output
    lassign [core_pin_centre fvf_buffer Z] x y
    set edge [expr {$right + 3.0}]
    core_wire metal2 $x $y [expr {$x + 1.5}] $y
    layout_via2 [expr {$x + 1.5}] $y 0.25
    core_wire metal3 [expr {$x + 1.5}] $y $edge $y
    layout_port Z [core_index Z] [expr {$edge - 0.5}] [expr {$y - 0.25}] $edge [expr {$y + 0.25}] metal3

    # ground bus under the blocks
    set bus_low  [expr {$bottom + 4.5}]
    set bus_high [expr {$bottom + 6.5}]
    layout_rect metal4 [expr {$vdd_left - 1.0}] $bus_low $edge $bus_high
    layout_port VSS [core_index VSS] [expr {$vdd_left - 1.0}] $bus_low $vdd_left $bus_high metal4
    set bus_y [expr {($bus_low + $bus_high) / 2.0}]
    foreach cell {rgc_buffer gain_bank} {
        lassign [core_pin_centre $cell VSS] x y
        layout_via2 $x $y 0.25
        core_wire metal3 $x $y $x $bus_y
        layout_via3 $x $bus_y 0.25
    }
    lassign [core_pin_centre sink_pair VSS] x y
    layout_via2 $vss_middle $y 0.25
    core_wire metal3 $vss_middle $y $vss_middle $bus_y
    layout_via3 $vss_middle $bus_y 0.25
    foreach {cell track} [list boost_amp $vss_left fvf_buffer $vss_fvf] {
        set y [core_stub $cell VSS $track]
        core_wire metal3 $track $y $track $bus_y
        layout_via3 $track $bus_y 0.25
    }

    # supply bus over the blocks
    set vdd_low  [expr {$top + 2.0}]
    set vdd_high [expr {$top + 4.0}]
    set vdd_y    [expr {($vdd_low + $vdd_high) / 2.0}]
    layout_rect metal4 [expr {$vdd_left - 1.0}] $vdd_low $edge $vdd_high
    layout_port VDD [core_index VDD] [expr {$vdd_left - 1.0}] $vdd_low $vdd_left $vdd_high metal4
    foreach cell {boost_amp pmos_mirror fvf_buffer} {
        lassign [core_pin_centre $cell VDD] x y
        layout_via2 $x $y 0.25
        core_wire metal3 $x $y $x $vdd_y
        layout_via3 $x $vdd_y 0.25
    }
    set y [core_stub rgc_buffer VDD $vdd_left]
    core_wire metal3 $vdd_left $y $vdd_left $vdd_y
    layout_via3 $vdd_left $vdd_y 0.25

    select top cell
}

# =============================================================================
# Build
# =============================================================================

foreach cell {rgc_buffer boost_amp pmos_mirror sink_pair gain_bank fvf_buffer} {
    draw_$cell
}
draw_vcii_core
load vcii_core
gds write build/vcii_core.gds
quit -noprompt
