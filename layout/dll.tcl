# ----------------------------------------------------------------------------
# dll.tcl  Magic generator of the locked delay line
# ----------------------------------------------------------------------------
# Run from the project root after the generators of vcdl, pfd, cp and loopcap:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dll.tcl </dev/null
#
# Floorplan (architecture 5.2). The line's row and the loop capacitor's
# strip, of the same height, form the top row. The detector sits under the
# line with its tap pins under the line's tap pins, so every tap wire,
# TAP0's and TAP16's among them, is one straight Metal2 wire of the same
# length. The pump sits right of the detector, under the capacitor. The
# detector's pump pins on its bottom edge run in a channel of Metal3 tracks
# under the detector and rise on Metal4 into the pump's tracks. The supplies
# come in on two Metal4 spines at the left edge, which also carry the
# RESET, LOCKED and CLK_REF ports.

source [file join [file dirname [info script]] common.tcl]

namespace eval ::dll {
    namespace path {::tcl::mathop ::tcl::mathfunc ::layout}

    variable subcells {
        vcdl    build/gds/vcdl.gds
        pfd     build/gds/pfd.gds
        cp      build/gds/cp.gds
        loopcap build/gds/loopcap.gds
    }
    variable output  build/gds/dll.gds
    variable partial build/gds/dll_partial.gds

    # Layout rules in um. A Via1 to Via4 is drawn 0.20 um square, and a
    # line that ends on a via runs end_cap past its centre (0.095 um of
    # half cut and 0.05 um of end enclosure).
    set ::layout::rule {
        grid      0.005
        via       0.20
        line      0.20
        pad       0.38
        end_cap   0.15
        topvia    0.62
        top_pad   1.64
        space     0.21
    }

    # Floorplan in um, in the line's own coordinates: the outline's gaps
    # and margins from ::montage::dll::floorplan (lib/montage/dll.tcl),
    # which the area model of size dll shares, and the wiring's places:
    #   vdd_spine, vss_spine, clock_x  left edges of the spines, and the
    #                CLK_REF riser's centre, from the outline's left edge
    #   spine        spine width
    #   vctrl_x, vcp_x  risers of VCTRL and VCP in the gap, right of the
    #                line's right edge
    #   vcp_jog      line-frame height of VCP's jog to the pump's VCP track
    #   pfd_vdd, pfd_vss  heights of the supply straps into the detector's
    #                ring, above its bottom edge
    #   pump_vss_via, pump_vdd_rail  the detector's inner ring (VSS) where
    #                the pump's VSS strap takes it, left of the detector's
    #                right edge, and the detector's row rail (VDD) that runs
    #                on into the pump's VDD rail
    #   pump_vdd_x   start of that rail left of the detector's right edge
    set ::layout::size {
        vdd_spine    0.10
        vss_spine    1.00
        clock_x      2.00
        spine        0.60
        vctrl_x      0.44
        vcp_x        1.14
        vcp_jog      -34.00
        pfd_vdd      10.00
        pfd_vss      20.00
        pump_vss_via 2.64
        pump_vdd_rail {14.90 15.34}
        pump_vdd_x   1.32
    }

    # Pump tracks: the net, and where along the track (from its labelled
    # left end) its riser lands. Risers are 0.41 um apart or more, and each
    # via keeps 0.05 um of track at both ends.
    variable pump_risers {
        VCTRL  0.175
        UP     0.235
        DNB    0.715
        DN     0.150
        UPB    0.560
        VCP    0.615
        RESETB 0.515
    }

}

# The shared floorplan and channel order
set ::dll::shared [file join [file dirname [file dirname [file normalize [info script]]]] lib montage dll.tcl]
if {![file readable $::dll::shared]} {
    puts stderr "dll: cannot read $::dll::shared"
    exit 1
}
namespace eval ::montage {}
source $::dll::shared
set ::layout::size [dict merge $::layout::size $::montage::dll::floorplan]
set ::dll::channel $::montage::dll::channel

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# All coordinates below are in the line's own frame; shift moves them into
# the cell, whose outline starts at the origin.
proc ::dll::at {x y} {
    variable shift
    lassign $shift dx dy
    return [list [+ $x $dx] [+ $y $dy]]
}

# Every box painted or placed, in the cell's frame, for the outline check
proc ::dll::paint {layer x0 y0 x1 y1} {
    variable extent
    lassign [at $x0 $y0] a b
    lassign [at $x1 $y1] c d
    paint_box $layer [min $a $c] [min $b $d] [max $a $c] [max $b $d]
    lappend extent [list [min $a $c] [min $b $d] [max $a $c] [max $b $d]]
}

proc ::dll::square {layer x y side} {
    set half [expr {$side / 2.0}]
    paint $layer [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

# A line of the given layer and width between two points on one axis
proc ::dll::wire {layer x0 y0 x1 y1 {width ""}} {
    if {$width eq ""} { set width [rule line] }
    set half [expr {$width / 2.0}]
    if {$x0 == $x1} {
        paint $layer [- $x0 $half] [min $y0 $y1] [+ $x0 $half] [max $y0 $y1]
    } elseif {$y0 == $y1} {
        paint $layer [min $x0 $x1] [- $y0 $half] [max $x0 $x1] [+ $y0 $half]
    } else {
        error "wire from ($x0, $y0) to ($x1, $y1) is not straight"
    }
}

# Vias from layer `from` up to layer `to` at one point, each metal between
# them padded
proc ::dll::stack {x y from to} {
    set metals {m1 m2 m3 m4 m5}
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y [rule via]
        if {$level > $from} {
            square [lindex $metals [- $level 1]] $x $y [rule pad]
        }
    }
}

# A point of a placed subcell, from its own frame into the line frame
proc ::dll::pfd_at {x y} {
    variable origin
    lassign $origin(pfd) dx dy
    return [list [+ $x $dx] [+ $y $dy]]
}

proc ::dll::cp_at {x y} {
    variable origin
    lassign $origin(cp) dx dy
    return [list [+ $x $dx] [+ $y $dy]]
}

# Label box of a port of a placed block, in that block's own um
proc ::dll::label_box {cell name} {
    return [::layout::label_box $cell $name dll]
}

# Outline of a loaded subcell in its own um: its fixed bounding box where
# it has one, else the bounding box of its shapes, which is where getcell
# puts a cell's lower left
proc ::dll::outline {cell} {
    load $cell
    units microns
    select top cell
    set bounds [box values]
    select clear
    if {![catch {property FIXED_BBOX} fixed] && [llength $fixed] == 4} {
        set bounds $fixed
    }
    load dll
    units microns
    return $bounds
}

# Place a subcell with its outline's lower left at (x, y) of the line frame
proc ::dll::place {cell name x y} {
    lassign [at $x $y] a b
    load dll
    units microns
    box values [snap $a] [snap $b] [snap $a] [snap $b]
    getcell $cell
    identify $name
    select clear
    variable extent
    lassign [outline $cell] x0 y0 x1 y1
    lappend extent [list $a $b [+ $a [- $x1 $x0]] [+ $b [- $y1 $y0]]]
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
proc ::dll::build {} {
    variable extent {}
    variable subcells
    variable output
    variable partial
    variable shift
    variable pump_risers
    variable channel

    read_subcells $subcells

    # Outlines, each in its cell's own frame
    foreach cell [dict keys $subcells] {
        set box($cell) [outline $cell]
    }
    lassign $box(vcdl) line_x0 line_y0 line_x1 line_y1
    lassign $box(pfd) pfd_x0 pfd_y0 pfd_x1 pfd_y1
    lassign $box(cp) cp_x0 cp_y0 cp_x1 cp_y1
    lassign $box(loopcap) cap_x0 cap_y0 cap_x1 cap_y1
    set pfd_w [- $pfd_x1 $pfd_x0]
    set pfd_h [- $pfd_y1 $pfd_y0]
    set cp_w [- $cp_x1 $cp_x0]
    set cap_w [- $cap_x1 $cap_x0]
    set cap_h [- $cap_y1 $cap_y0]
    if {abs($cap_h - ($line_y1 - $line_y0)) > 1e-3} {
        error "the capacitor strip ($cap_h um) is not as high as the line's row ([- $line_y1 $line_y0] um)"
    }

    # Detector under the line, its TAP0 pin under the line's
    lassign [label_box vcdl TAP0] a b c d
    set line_tap0 [expr {($a + $c) / 2.0}]
    lassign [label_box pfd TAP0] a b c d
    set pfd_tap0 [expr {($a + $c) / 2.0 - $pfd_x0}]
    set pfd_left [snap [- $line_tap0 $pfd_tap0]]
    set pfd_top [- $line_y0 [dimension row_gap]]
    set pfd_bottom [- $pfd_top $pfd_h]
    set pfd_right [+ $pfd_left $pfd_w]

    # Capacitor beside the line, pump under it right of the detector, with
    # its VCTRL riser under the gap between line and capacitor
    set cap_left [+ $line_x1 [dimension cap_gap]]
    lassign [label_box cp VCTRL] a b c d
    set cp_left [snap [- [+ $line_x1 [dimension vctrl_x]] [- [+ $a [dict get $pump_risers VCTRL]] $cp_x0]]]
    if {$cp_left < $pfd_right + [dimension pump_gap] - 1e-3} {
        error "the pump ([format %.3f $cp_left] um) would stand closer than [dimension pump_gap] um to the detector ([format %.3f $pfd_right] um)"
    }
    set cp_bottom [+ $pfd_bottom [dimension pump_rise]]
    if {$cp_left + $cp_w > $cap_left + $cap_w} {
        error "the pump reaches past the capacitor's right edge"
    }

    # Outline
    set channel_count [llength $channel]
    set last_track [- $pfd_bottom [dimension track_first] [* [- $channel_count 1] [dimension track_pitch]]]
    set left [- [min $line_x0 $pfd_left] [dimension left_margin]]
    set bottom [- $last_track [dimension channel_edge]]
    set right [+ $cap_left $cap_w]
    set top $line_y1
    set shift [list [- $left] [- $bottom]]

    load dll
    units microns
    box values 0 0 0 0
    place vcdl XLINE $line_x0 $line_y0
    place pfd XPFD $pfd_left $pfd_bottom
    place cp XCP $cp_left $cp_bottom
    place loopcap XCAP $cap_left $line_y0
    load dll
    units microns

    # Subcell points in the line frame
    variable origin
    set origin(pfd) [list [- $pfd_left $pfd_x0] [- $pfd_bottom $pfd_y0]]
    set origin(cp) [list [- $cp_left $cp_x0] [- $cp_bottom $cp_y0]]

    # Taps: one Metal2 wire each from the line's pin down into the detector's
    set half_line [expr {[rule line] / 2.0}]
    set tap_y [expr {($line_y0 + $pfd_top) / 2.0}]
    for {set k 0} {$k <= 16} {incr k} {
        lassign [label_box vcdl TAP$k] a b c d
        set x [expr {($a + $c) / 2.0}]
        lassign [label_box pfd TAP$k] e f g h
        lassign [pfd_at [expr {($e + $g) / 2.0}] $h] px py
        if {abs($px - $x) > 1e-3} {
            error "TAP$k of the detector ($px) is not under the line's ($x)"
        }
        wire m2 $x [+ $b 0.10] $x [- $pfd_top 0.10]
        set label(TAP$k) [list [- $x $half_line] [- $tap_y 0.10] [+ $x $half_line] [+ $tap_y 0.10] m2]
    }

    # Detector's pump pins: down into the channel, along it, and up on
    # Metal4 into the pump's tracks
    set index 0
    foreach net $channel {
        lassign [label_box pfd $net] a b c d
        lassign [pfd_at [expr {($a + $c) / 2.0}] $b] px py
        lassign [label_box cp $net] e f g h
        lassign [cp_at [+ $e [dict get $pump_risers $net]] [expr {($f + $h) / 2.0}]] rx ry
        set ty [- $pfd_bottom [dimension track_first] [* $index [dimension track_pitch]]]
        wire m2 $px [+ $pfd_bottom 0.10] $px [- $ty [rule end_cap]]
        square via2 $px $ty [rule via]
        wire m3 [- $px [rule end_cap]] $ty [+ $rx [rule end_cap]] $ty
        square via3 $rx $ty [rule via]
        square via3 $rx $ry [rule via]
        set riser($net) [list $rx $ty $ry]
        incr index
    }
    foreach net {UP UPB DN DNB RESETB} {
        lassign $riser($net) rx ty ry
        wire m4 $rx [- $ty [rule end_cap]] $rx [+ $ry [rule end_cap]]
    }

    # VCTRL: the line's strap at its right end, up to TopMetal1 and onto
    # the capacitor's top plate; its riser runs down through the pump's
    # track to the channel
    lassign [label_box vcdl VCP] a vcp_y0 c vcp_y1
    set vcp_y [expr {($vcp_y0 + $vcp_y1) / 2.0}]
    lassign [label_box vcdl VCTRL] a vctrl_y0 c vctrl_y1
    set vctrl_y [expr {($vctrl_y0 + $vctrl_y1) / 2.0}]
    set vx [+ $line_x1 [dimension vctrl_x]]
    lassign $riser(VCTRL) rx ty ry
    if {abs($rx - $vx) > 1e-3} {
        error "the VCTRL riser of the pump ($rx) is not under the gap's ($vx); move vctrl_x or the pump"
    }
    paint m2 [- $line_x1 0.10] $vctrl_y0 [+ $vx [/ [rule pad] 2.0]] $vctrl_y1
    stack $vx $vctrl_y 2 5
    square m5 $vx $vctrl_y [rule topvia]
    square via5 $vx $vctrl_y [rule topvia]
    set half_top [expr {[rule top_pad] / 2.0}]
    paint m6 [- $vx $half_top] [- $vctrl_y $half_top] [+ $cap_left 3.0] [+ $vctrl_y $half_top]
    wire m4 $vx [- $ty [rule end_cap]] $vx $vctrl_y

    # VCP: the line's strap at its right end, down the gap, across above
    # the pump and down through the pump's track to the channel
    set vcp_x [+ $line_x1 [dimension vcp_x]]
    set jog [dimension vcp_jog]
    lassign $riser(VCP) rx ty ry
    paint m2 [- $line_x1 0.10] $vcp_y0 [+ $vcp_x [/ [rule pad] 2.0]] $vcp_y1
    stack $vcp_x $vcp_y 2 4
    wire m4 $vcp_x [+ $vcp_y [rule end_cap]] $vcp_x [- $jog [rule end_cap]]
    square via3 $vcp_x $jog [rule via]
    wire m3 [- $vcp_x [rule end_cap]] $jog [+ $rx [rule end_cap]] $jog
    square via3 $rx $jog [rule via]
    wire m4 $rx [- $ty [rule end_cap]] $rx [+ $jog [rule end_cap]]

    # Capacitor's ring on the line's VSS rail
    lassign [label_box vcdl VSS] a vss_y0 c vss_y1
    paint m1 [- $line_x1 0.10] $vss_y0 [+ $cap_left 0.33] $vss_y1

    # Supply spines at the left edge
    set vdd_x [+ $left [dimension vdd_spine] [/ [dimension spine] 2.0]]
    set vss_x [+ $left [dimension vss_spine] [/ [dimension spine] 2.0]]
    set clock_x [+ $left [dimension clock_x]]
    lassign [label_box vcdl VDD] a vdd_y0 c vdd_y1
    set vdd_y [expr {($vdd_y0 + $vdd_y1) / 2.0}]
    set vss_y [expr {($vss_y0 + $vss_y1) / 2.0}]
    set low_vdd_y0 $line_y0
    set low_vdd_y1 [+ $line_y0 0.38]
    set low_vdd_y [expr {($low_vdd_y0 + $low_vdd_y1) / 2.0}]
    # the line's rails out to the spines
    paint m1 [- $vdd_x [/ [rule pad] 2.0]] $vdd_y0 [+ $line_x0 0.10] $vdd_y1
    paint m1 [- $vdd_x [/ [rule pad] 2.0]] $low_vdd_y0 [+ $line_x0 0.10] $low_vdd_y1
    paint m1 [- $vss_x [/ [rule pad] 2.0]] $vss_y0 [+ $line_x0 0.10] $vss_y1
    stack $vdd_x $vdd_y 1 4
    stack $vdd_x $low_vdd_y 1 4
    stack $vss_x $vss_y 1 4
    # the detector's ring: VDD outer, VSS inner, on its left side
    lassign [pfd_at 1.62 [dimension pfd_vdd]] ring_vdd pfd_vdd_y
    lassign [pfd_at 2.64 [dimension pfd_vss]] ring_vss pfd_vss_y
    wire m3 [- $vdd_x 0.19] $pfd_vdd_y [+ $ring_vdd 0.30] $pfd_vdd_y 0.40
    wire m3 [- $vss_x 0.19] $pfd_vss_y [+ $ring_vss 0.30] $pfd_vss_y 0.40
    square via3 $vdd_x $pfd_vdd_y [rule via]
    square via3 $vss_x $pfd_vss_y [rule via]
    square via2 $ring_vdd $pfd_vdd_y [rule via]
    square via2 $ring_vss $pfd_vss_y [rule via]
    set half_spine [expr {[dimension spine] / 2.0}]
    paint m4 [- $vdd_x $half_spine] [- $pfd_vdd_y 0.30] [+ $vdd_x $half_spine] $top
    paint m4 [- $vss_x $half_spine] [- $pfd_vss_y 0.30] [+ $vss_x $half_spine] [+ $vss_y 0.30]

    # the pump's rails from the detector's right side: VDD on a row rail of
    # the detector, VSS from the ring by Via1
    lassign [dimension pump_vdd_rail] r0 r1
    set rail_x [- $pfd_x1 [dimension pump_vdd_x]]
    lassign [pfd_at $rail_x $r0] x0 y0
    lassign [pfd_at $rail_x $r1] x1 y1
    paint m1 [- $x0 0.10] $y0 [+ $cp_left 0.50] $y1
    lassign [cp_at 0 0] cx cy
    lassign [pfd_at [- $pfd_x1 [dimension pump_vss_via]] 0] vx_ring y
    paint m1 [- $vx_ring 0.19] $cy [+ $cp_left 0.50] [+ $cy 0.36]
    square via1 $vx_ring [+ $cy 0.18] [rule via]

    # CLK_REF: from the line's pin out to a Metal4 riser, down to the
    # detector's pin and out to the left edge
    lassign [label_box vcdl CLK_REF] a clk_y0 c clk_y1
    set clk_y [expr {($clk_y0 + $clk_y1) / 2.0}]
    paint m2 [- $clock_x [/ [rule pad] 2.0]] $clk_y0 [+ $line_x0 0.10] $clk_y1
    stack $clock_x $clk_y 2 4
    lassign [label_box pfd CLK_REF] a b c d
    lassign [pfd_at $c [expr {($b + $d) / 2.0}]] px py
    wire m4 $clock_x [+ $clk_y [rule end_cap]] $clock_x [- $py [rule end_cap]]
    square via3 $clock_x $py [rule via]
    wire m3 $left $py [+ $pfd_left 0.30] $py
    set label(CLK_REF) [list $left [- $py 0.10] [+ $left 0.10] [+ $py 0.10] m3]

    # RESET and LOCKED straight out to the left edge
    foreach net {RESET LOCKED} {
        lassign [label_box pfd $net] a b c d
        lassign [pfd_at 0 $b] px py0
        lassign [pfd_at 0 $d] px py1
        paint m3 $left $py0 [+ $pfd_left 0.30] $py1
        set label($net) [list $left $py0 [+ $left 0.10] $py1 m3]
    }
    set label(VDD) [list [- $vdd_x $half_spine] [- $top 0.40] [+ $vdd_x $half_spine] $top m4]
    set label(VSS) [list [- $vss_x $half_spine] [- $vss_y 0.30] [+ $vss_x $half_spine] [+ $vss_y 0.10] m4]

    # Ports in the order of architecture 1.1
    set label_at {}
    foreach net [concat CLK_REF RESET [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {string cat TAP $k}] LOCKED VDD VSS] {
        lassign $label($net) x0 y0 x1 y1 layer
        lassign [at $x0 $y0] a b
        lassign [at $x1 $y1] c d
        dict set label_at $net [list $a $b $c $d $layer]
    }
    label_ports $label_at

    # Outline and GDS. The channel ends short of the bottom edge, so the
    # blocks and the wiring must lie inside the outline rather than fill it.
    variable extent
    set width [snap [- $right $left]]
    set height [snap [- $top $bottom]]
    foreach shape $extent {
        lassign $shape x0 y0 x1 y1
        if {$x0 < -1e-6 || $y0 < -1e-6 || $x1 > $width + 1e-6 || $y1 > $height + 1e-6} {
            error "a shape at $x0 $y0 $x1 $y1 reaches outside the outline 0 0 $width $height"
        }
    }
    box values 0 0 $width $height
    units internal
    property FIXED_BBOX [box values]
    units microns
    write_gds $output $partial
    set width [- $right $left]
    set height [- $top $bottom]
    puts [format "dll: %.3f x %.3f um, %.2f um2, written to %s" $width $height [* $width $height] $output]
}

::layout::main dll ::dll::build $::dll::output $::dll::partial
