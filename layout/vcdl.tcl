# ----------------------------------------------------------------------------
# vcdl.tcl  Magic generator of the open-loop delay line
# ----------------------------------------------------------------------------
# Run from the project root after layout/gdc.tcl and layout/tbuf.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vcdl.tcl </dev/null

source [file join [file dirname [info script]] common.tcl]

namespace eval ::vcdl {
    namespace path {::tcl::mathop ::tcl::mathfunc ::layout}

    variable cellfile  lib/montage/cellfile.tcl
    variable sizes     cells/gdc.tcl
    variable subcells  {gdc build/gds/gdc.gds tbuf build/gds/tbuf.gds}
    variable output    build/gds/vcdl.gds
    variable partial   build/gds/vcdl_partial.gds

    # The delay row, left to right, at a pitch of one gdc width
    variable row {XD0 XC1 XC2 XC3 XC4 XC5 XC6 XC7 XC8 XC9 XC10 XC11 XC12 XC13 XC14 XC15 XC16 XD17}

    # Tap buffers and the cell whose OUT each one buffers
    variable taps {
        XT0 XD0   XT1 XC1   XT2 XC2   XT3 XC3   XT4 XC4   XT5 XC5
        XT6 XC6   XT7 XC7   XT8 XC8   XT9 XC9   XT10 XC10 XT11 XC11
        XT12 XC12 XT13 XC13 XT14 XC14 XT15 XC15 XT16 XC16
    }

    # Layout rules in um
    set ::layout::rule {
        grid        0.005
        act_space   0.21
        nw_pact     0.31
        m1_space    0.18
        cont        0.16
        act_cont    0.07
        gate_cont   0.22
        via         0.20
        m1_pad      0.31
        via_end     0.05
        m2_pad      0.38
        m3_width    0.20
    }

    # Left block in um. The bias devices stop 0.50 um short of XD0, which
    # keeps their pSD a full pSD.b from XD0's and their drains clear of the
    # via pad on XD0's input.
    set ::layout::size {
        bias_gap    0.50
        rail_gap    0.18
        buffer_gap  0.31
        line_m1     0.26
        line_m2     0.20
    }
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# Via1 with its Metal1 and Metal2 pads, and optionally Via2 on top. The
# Metal1 pad is square at 0.31 um, for the least area of M1.d.
proc ::vcdl::via_stack {x y {upper 1}} {
    set half_pad [expr {[rule m1_pad] / 2.0}]
    paint_box m1 [- $x $half_pad] [- $y $half_pad] [+ $x $half_pad] [+ $y $half_pad]
    paint_square via1 $x $y [rule via]
    paint_square m2 $x $y [rule m2_pad]
    if {$upper} {
        paint_square via2 $x $y [rule via]
        paint_square m3 $x $y [rule m2_pad]
    }
}

# Via2 alone, from a Metal2 shape up to Metal3
proc ::vcdl::via2_pad {x y} {
    paint_square m2 $x $y [rule m2_pad]
    paint_square via2 $x $y [rule via]
    paint_square m3 $x $y [rule m2_pad]
}

proc ::vcdl::m3_line {x0 y0 x1 y1} {
    set half [expr {[rule m3_width] / 2.0}]
    paint_box m3 [- [min $x0 $x1] $half] [- [min $y0 $y1] $half] [+ [max $x0 $x1] $half] [+ [max $y0 $y1] $half]
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
proc ::vcdl::read_sizes {} {
    variable cellfile
    variable sizes
    foreach path [list $cellfile $sizes] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    namespace eval ::montage {}
    source $cellfile
    set fixed $::montage::cellfile::fixed

    set body [read_cell $sizes]
    if {[catch {dict size $body}] || ![dict exists $body devices MN1S] || ![dict exists $body devices MP1S]} {
        error "$sizes has no starving devices MN1S and MP1S"
    }
    set result [dict create \
        MBN [list nmos [dict get $body devices MN1S w] [dict get $body devices MN1S l]] \
        MBP [list pmos [dict get $body devices MP1S w] [dict get $body devices MP1S l]] \
        MCN [list nmos [dict get $fixed decap_w] [dict get $fixed decap_l]] \
        MCP [list pmos [dict get $fixed decap_w] [dict get $fixed decap_l]]]
    dict for {name info} $result {
        lassign $info model w l
        foreach value [list $w $l] {
            if {![string is double -strict $value] || $value < 0.13 - 1e-9 ||
                abs($value / 0.01 - round($value / 0.01)) > 1e-6} {
                error "device $name has a size '$value' that is not a multiple of 10 nm from 0.13 um"
            }
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Shapes of a generated device in its own coordinates. `contact` is top or
# bottom, the side of the active on which the gate contact lies.
proc ::vcdl::generate {model width length contact} {
    set top [expr {$contact eq "top"}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$model w $width l $length nf 1 m 1 \
        topc $top botc [expr {!$top}] guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    load $cell
    set type [string index $model 0]
    select top cell
    set shape [dict create cell $cell bounds [box values]]
    return [dict merge $shape [layer_boxes [list active ${type}diff,${type}dc,${type}fet pc pc]]]
}

# Place a device with the lower left of its active on (x, y). Returns the
# active, the gate contact and the centres of the two diffusion columns.
proc ::vcdl::place {shape x y} {
    lassign [dict get $shape bounds] bx0 by0 bx1 by1
    lassign [dict get $shape active] ax0 ay0 ax1 ay1
    set dx [snap [- $x $ax0]]
    set dy [snap [- $y $ay0]]
    box values [+ $bx0 $dx] [+ $by0 $dy] [+ $bx0 $dx] [+ $by0 $dy]
    getcell [dict get $shape cell]
    lassign [dict get $shape pc] px0 py0 px1 py1
    set inset [expr {[rule act_cont] + [rule cont] / 2.0}]
    return [dict create \
        active [list [+ $ax0 $dx] [+ $ay0 $dy] [+ $ax1 $dx] [+ $ay1 $dy]] \
        gate [list [expr {($px0 + $px1) / 2.0 + $dx}] [expr {($py0 + $py1) / 2.0 + $dy}]] \
        left [+ $ax0 $dx $inset] right [- [+ $ax1 $dx] $inset] \
        bottom [+ $ay0 $dy] top [+ $ay1 $dy]]
}

proc ::vcdl::width_of {shape} {
    lassign [dict get $shape active] x0 y0 x1 y1
    return [- $x1 $x0]
}

proc ::vcdl::height_of {shape} {
    lassign [dict get $shape active] x0 y0 x1 y1
    return [- $y1 $y0]
}

# ----------------------------------------------------------------------------
# Line
# ----------------------------------------------------------------------------
proc ::vcdl::build {} {
    variable subcells
    variable row
    variable taps
    variable output
    variable partial

    set devices [read_sizes]

    # Subcells, kept exactly as their generators wrote them
    read_subcells $subcells

    # Geometry of the subcells, from their outlines and port labels
    # getcell lines up the prBoundary, which labels may overhang
    foreach cell {gdc tbuf} {
        load $cell
        units microns
        if {[catch {property FIXED_BBOX} bounds] || [llength $bounds] != 4} {
            error "$cell has no prBoundary"
        }
        lassign $bounds x0 y0 x1 y1
        set outline($cell) [list [- $x1 $x0] [- $y1 $y0]]
    }
    lassign $outline(gdc) pitch height
    lassign $outline(tbuf) tap_width tap_height
    lassign [label_box gdc IN] x0 in_bottom x1 in_top
    set stub_y [expr {($in_bottom + $in_top) / 2.0}]
    lassign [label_box gdc VDD] x0 vdd_bottom x1 x1
    lassign [label_box gdc VSS] x0 x1 x1 vss_top
    foreach net {VCP EN VCN} {
        lassign [label_box gdc $net] x0 y0 x1 y1
        set strap($net) [list $y0 $y1]
    }
    load gdc
    select top cell
    select area nwell
    set well [lindex [select bbox] 1]
    select clear
    lassign [label_box tbuf A] x0 y0 x1 y1
    set pin_x [expr {($x0 + $x1) / 2.0}]
    set pin_y [expr {($y0 + $y1) / 2.0}]
    lassign [label_box tbuf Y] y_left x1 y_right x1
    lassign [label_box tbuf VDD] x0 tap_vdd x1 x1
    load tbuf
    select top cell
    select area nwell
    set tap_well [lindex [select bbox] 1]
    select clear
    if {$tap_width > $pitch + 1e-6} {
        error "the tap buffer ($tap_width um) is wider than the gdc pitch ($pitch um)"
    }
    lassign [label_box tbuf VSS] x0 x1 x1 tap_vss

    # Bias and decoupling devices
    load vcdl_parts -silent
    set shape(MCN) [generate {*}[dict get $devices MCN] top]
    set shape(MBN) [generate {*}[dict get $devices MBN] bottom]
    set shape(MCP) [generate {*}[dict get $devices MCP] bottom]
    set shape(MBP) [generate {*}[dict get $devices MBP] bottom]

    load vcdl
    units microns
    box values 0 0 0 0

    # Delay row: the gdc of `row` at one pitch from x = 0, all unflipped on
    # y = 0. Abutment joins rails, straps and the OUT/IN stubs. A name taken
    # out of `row` drops that cell and its tap buffer.
    set row_x 0.0
    set index 0
    foreach name $row {
        set x [+ $row_x [* $index $pitch]]
        box values $x 0 $x 0
        getcell gdc
        identify $name
        set cell_x($name) $x
        incr index
    }
    set row_end [+ $row_x [* [llength $row] $pitch]]

    # Tap row: each tap buffer upside down under its cell, its input pad
    # under the cell's right edge. The via pad on the OUT stub ends a notch
    # width short of the junction, where the next cell's IN stub meets its
    # wider gate track.
    set via_back [snap [+ [/ [rule m1_pad] 2.0] 0.02]]
    set tap_top 0.0
    set tap_bottom [- $tap_top $tap_height]
    foreach {name cell} $taps {
        if {![info exists cell_x($cell)]} { continue }
        set junction [+ $cell_x($cell) $pitch]
        set x [snap [- $junction $pin_x]]
        box values $x $tap_bottom $x $tap_bottom
        getcell tbuf v
        identify $name
        set tap_x($name) $x

        # Tap wire: Via1 and Via2 on the OUT stub just short of the junction,
        # Metal3 down to the input pad
        via_stack [- $junction $via_back] $stub_y
        m3_line [- $junction $via_back] $stub_y $junction $stub_y
        m3_line $junction $stub_y $junction [- $tap_top $pin_y]
        via2_pad $junction [- $tap_top $pin_y]
    }

    # Input stage, turned over so that its output lies next to XD0
    set first_tap [- [+ $row_x $pitch] $pin_x]
    set buffer_x [snap [- $first_tap [dimension buffer_gap] $tap_width]]
    box values $buffer_x $tap_bottom $buffer_x $tap_bottom
    getcell tbuf 180
    identify XIN
    set buffer_out [+ $buffer_x [- $tap_width [expr {($y_left + $y_right) / 2.0}]]]
    set buffer_in [+ $buffer_x [- $tap_width $pin_x]]

    # Left block columns: the bias pair against XD0, the decaps beyond it
    set bias_right [- $row_x [dimension bias_gap]]
    set bias_width [max [width_of $shape(MBN)] [width_of $shape(MBP)]]
    set decap_right [- $bias_right $bias_width [rule act_space]]
    set decap_width [max [width_of $shape(MCN)] [width_of $shape(MCP)]]
    set decap_left [- $decap_right $decap_width]
    set left [snap_down [min [- $decap_left [rule nw_pact]] $buffer_x]]

    # PMOS in the NWell band under the VDD rail; drains clear the rail
    set p_top [snap_down [min [- $height [rule nw_pact]] [+ $vdd_bottom [- [rule m1_space]] [rule act_cont]]]]
    set placed(MCP) [place $shape(MCP) [- $decap_right [width_of $shape(MCP)]] [- $p_top [height_of $shape(MCP)]]]
    set placed(MBP) [place $shape(MBP) [- $bias_right [width_of $shape(MBP)]] [- $p_top [height_of $shape(MBP)]]]
    foreach name {MCP MBP} {
        if {[dict get $placed($name) bottom] < $well + [rule nw_pact] - 1e-6} {
            error "$name does not fit between the NWell edge and the VDD rail"
        }
    }

    # NMOS over the VSS rail; MBN's gate contact sits on the VCN strap
    set vcn_y [expr {([lindex $strap(VCN) 0] + [lindex $strap(VCN) 1]) / 2.0}]
    set gate_via 0.07
    set n_bottom [snap_up [expr {$vss_top + [dimension rail_gap]}]]
    set placed(MCN) [place $shape(MCN) [- $decap_right [width_of $shape(MCN)]] $n_bottom]
    set placed(MBN) [place $shape(MBN) [- $bias_right [width_of $shape(MBN)]] [+ $vcn_y $gate_via [rule gate_cont]]]
    foreach name {MCN MBN} {
        if {[dict get $placed($name) top] > $well - [rule nw_pact] + 1e-6} {
            error "$name does not fit under the NWell edge"
        }
    }

    # Rails, wells and straps carried across the left block
    set half_m1 [expr {[dimension line_m1] / 2.0}]
    paint_box nwell $left $well $row_x $height
    paint_box m1 $left $vdd_bottom $row_x $height
    paint_box m1 $left $tap_bottom $row_end [+ $tap_bottom [- $tap_height $tap_vdd]]
    paint_box m1 $left $tap_top $row_x $vss_top
    paint_box m1 $left [- $tap_top $tap_vss] $row_end $tap_top
    paint_box nwell $left $tap_bottom $row_end [- $tap_top $tap_well]
    box values [snap $left] [snap [lindex $strap(VCN) 0]] [snap $row_x] [snap [lindex $strap(VCN) 1]]
    paint m2
    box values [snap $left] [snap [lindex $strap(EN) 0]] [snap $row_x] [snap [lindex $strap(EN) 1]]
    paint m2
    set mcp_gate [dict get $placed(MCP) gate]
    box values [snap [- [lindex $mcp_gate 0] [/ [rule m2_pad] 2.0]]] [snap [lindex $strap(VCP) 0]] \
        [snap $row_x] [snap [lindex $strap(VCP) 1]]
    paint m2

    # Supplies to the decaps and the sources of the bias pair
    foreach {name side} {MCP left MCP right MBP left} {
        set column [dict get $placed($name) $side]
        paint_box m1 [- $column $half_m1] [+ [dict get $placed($name) bottom] [rule act_cont]] [+ $column $half_m1] $height
    }
    foreach column [list [dict get $placed(MCN) left] [dict get $placed(MCN) right]] {
        paint_box m1 [- $column $half_m1] $tap_top [+ $column $half_m1] [- [dict get $placed(MCN) top] [rule act_cont]]
    }
    set mbn [dict get $placed(MBN) left]
    paint_box m1 [- [dict get $placed(MCN) right] $half_m1] [+ [dict get $placed(MBN) bottom] [rule act_cont]] \
        [+ $mbn $half_m1] [- [dict get $placed(MBN) top] [rule act_cont]]

    # VCP: MBN drain up to the MBP drain and gate, then Via1 to the strap
    set drain [dict get $placed(MBP) right]
    lassign [dict get $placed(MBP) gate] gate_x gate_y
    paint_box m1 [- $drain $half_m1] [+ [dict get $placed(MBN) bottom] [rule act_cont]] \
        [+ $drain $half_m1] [- [dict get $placed(MBP) top] [rule act_cont]]
    paint_box m1 [- $gate_x 0.13] [- $gate_y 0.08] [+ $drain $half_m1] [+ $gate_y 0.08]
    set vcp_y [expr {([lindex $strap(VCP) 0] + [lindex $strap(VCP) 1]) / 2.0}]
    via_stack $drain $vcp_y 0
    lassign $mcp_gate gate_x gate_y
    set gate_y [- $gate_y $gate_via]
    via_stack $gate_x $gate_y 0
    paint_box m2 [- $gate_x [/ [dimension line_m2] 2.0]] $gate_y [+ $gate_x [/ [dimension line_m2] 2.0]] $vcp_y

    # VCTRL: MBN's gate on the strap, MCN's gate down in Metal3
    lassign [dict get $placed(MBN) gate] gate_x gate_y
    via_stack $gate_x [- $gate_y $gate_via] 0
    lassign [dict get $placed(MCN) gate] gate_x gate_y
    set gate_y [+ $gate_y $gate_via]
    via_stack $gate_x $gate_y
    via2_pad $gate_x $vcn_y
    m3_line $gate_x $gate_y $gate_x $vcn_y

    # EN and both VDD rails tied in Metal3 at the left edge
    set tie_x [+ $left [/ [rule m2_pad] 2.0]]
    set en_y [expr {([lindex $strap(EN) 0] + [lindex $strap(EN) 1]) / 2.0}]
    set top_vdd [expr {($vdd_bottom + $height) / 2.0}]
    set low_vdd [+ $tap_bottom [/ [rule m2_pad] 2.0]]
    paint_box m1 $left $tap_bottom [+ $left [rule m2_pad]] [+ $tap_bottom [rule m2_pad]]
    via_stack $tie_x $top_vdd
    via_stack $tie_x $low_vdd
    via2_pad $tie_x $en_y
    m3_line $tie_x $low_vdd $tie_x $top_vdd

    # CLK_REF to the left edge, d0 from XIN up to XD0's IN stub
    set clock_y [- $tap_top $pin_y]
    set half_m2 [expr {[dimension line_m2] / 2.0}]
    paint_box m2 $left [- $clock_y $half_m2] $buffer_in [+ $clock_y $half_m2]
    set out_y [+ $tap_bottom [/ [rule m2_pad] 2.0] 0.1]
    via2_pad $buffer_out $out_y
    m3_line $buffer_out $out_y $buffer_out $stub_y
    m3_line $buffer_out $stub_y $row_x $stub_y
    m3_line $row_x $stub_y [- $row_x $via_back] $stub_y
    via_stack [- $row_x $via_back] $stub_y

    # With a wide pitch XIN's output lands beside the via pad, and the
    # Metal3 line meets the pad in a notch under M3.b, so the band between
    # them is filled at the pad's height.
    set half_pad [expr {[rule m2_pad] / 2.0}]
    set half_m3 [expr {[rule m3_width] / 2.0}]
    paint_box m3 [min [- $row_x $via_back $half_pad] [- $buffer_out $half_m3]] [- $stub_y $half_pad] \
        [max [+ [- $row_x $via_back] $half_pad] [+ $buffer_out $half_m3]] [+ $stub_y $half_pad]
    paint_box m1 [- $row_x $via_back] [- $stub_y [/ [- $in_top $in_bottom] 2.0]] $row_x \
        [+ $stub_y [/ [- $in_top $in_bottom] 2.0]]

    # Ports
    set label_at [list \
        CLK_REF [list $left [- $clock_y $half_m2] [+ $left 0.1] [+ $clock_y $half_m2] m2] \
        VCTRL   [list $left [lindex $strap(VCN) 0] [+ $left 0.1] [lindex $strap(VCN) 1] m2]]
    foreach {name cell} $taps {
        if {![info exists tap_x($name)]} { continue }
        set x [+ $tap_x($name) [/ [+ $y_left $y_right] 2.0]]
        paint_box m2 [- $x $half_m1] $tap_bottom [+ $x $half_m1] [+ $tap_bottom 0.1]
        lappend label_at TAP[string range $name 2 end] [list [- $x $half_m1] $tap_bottom [+ $x $half_m1] [+ $tap_bottom 0.1] m2]
    }
    lappend label_at VDD [list $left $vdd_bottom [+ $left 0.1] $height m1] \
                     VSS [list $left [- $tap_top $tap_vss] [+ $left 0.1] $vss_top m1]

    # VCP at the right end of its strap, where the pump and the detector
    # of the locked line take it
    lassign $strap(VCP) vcp_bottom vcp_top
    paint_box m2 [- $row_end 0.1] $vcp_bottom $row_end $vcp_top
    lappend label_at VCP [list [- $row_end 0.1] $vcp_bottom $row_end $vcp_top m2]
    label_ports $label_at

    # GDS
    select top cell
    lassign [box values] x0 y0 x1 y1
    write_gds $output $partial
    puts [format "vcdl: %.3f x %.3f um, %.2f um2, written to %s" [- $x1 $x0] [- $y1 $y0] \
        [expr {($x1 - $x0) * ($y1 - $y0)}] $output]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
::layout::main vcdl ::vcdl::build $::vcdl::output $::vcdl::partial
