# ----------------------------------------------------------------------------
# tbuf.tcl  Magic generator of the tap buffer
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tbuf.tcl </dev/null

source [file join [file dirname [info script]] common.tcl]

namespace eval ::tbuf {
    namespace path {::tcl::mathop ::tcl::mathfunc ::layout}

    variable cellfile lib/montage/cellfile.tcl
    variable output   build/gds/tbuf.gds
    variable partial  build/gds/tbuf_partial.gds

    # Layout rules in um
    set ::layout::rule {
        grid        0.005
        act_space   0.21
        poly_act    0.07
        pc_act      0.14
        m1_space    0.18
        m1_width    0.16
        nw_pact     0.31
        nw_nact     0.31
        nw_tap      0.24
        psd_space   0.31
        psd_ngate   0.30
        psd_nact    0.18
        psd_pact    0.18
        psd_gate    0.30
        psd_ntap    0.03
        psd_tap     0.03
        cont        0.16
        act_cont    0.07
        via         0.20
        via_end     0.05
        m2_pad      0.38
    }

    # Cell dimensions in um. The NMOS row keeps its drains clear of the thin
    # VSS rail, which the gdc rail widens once the cell is placed under it.
    set ::layout::size {
        vss_rail    0.16
        ptap        0.44
        ntap        0.35
        y_line      0.26
        pin_x       0.30
    }

    variable ports {A Y VDD VSS}
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
proc ::tbuf::read_sizes {} {
    variable cellfile
    if {![file readable $cellfile]} {
        error "cannot read $cellfile"
    }
    namespace eval ::montage {}
    source $cellfile
    set devices [::montage::cellfile::tap_devices]
    set wanted {
        MP1 {pmos M A VDD VDD}
        MN1 {nmos M A VSS VSS}
        MP2 {pmos Y M VDD VDD}
        MN2 {nmos Y M VSS VSS}
    }
    dict for {name expected} $wanted {
        if {![dict exists $devices $name]} {
            error "device $name is missing from the tap buffer"
        }
        set info [dict get $devices $name]
        set found [lmap key {model d g s b} {dict get $info $key}]
        if {$found ne $expected} {
            error "device $name is [join $found { }], the layout draws [join $expected { }]"
        }
        foreach key {w l} least {0.15 0.13} {
            set value [dict get $info $key]
            if {![string is double -strict $value] || $value < $least - 1e-9} {
                error "device $name has $key '$value', below $least um or not a number"
            }
        }
    }
    return $devices
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A generated device is measured in its own coordinates: the active and
# channel extents, the contact centres from left to right, and the reach
# of its poly and first metal.
proc ::tbuf::generate {model width length fingers} {
    set step [expr {2 * [rule grid]}]
    foreach value [list $width $length] {
        if {abs($value / $step - round($value / $step)) > 1e-6} {
            error "$model $width/$length: every size must be a multiple of 10 nm"
        }
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$model w $width l $length nf $fingers m 1 \
        topc 0 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    load $cell
    set type [string index $model 0]
    select top cell
    set bounds [box values]
    set shape [dict merge [dict create cell $cell bounds $bounds fingers $fingers] \
        [layer_boxes [list active ${type}diff,${type}dc,${type}fet channel ${type}fet \
            poly poly,${type}fet metal m1]]]
    lassign [dict get $shape active] x0 y0 x1 y1
    set pitch [expr {($x1 - $x0 - 2 * [rule act_cont] - [rule cont]) / $fingers}]
    set first [expr {$x0 + [rule act_cont] + [rule cont] / 2.0}]
    dict set shape contacts [lmap i [lrange {0 1 2 3 4 5 6 7 8} 0 $fingers] {expr {$first + $i * $pitch}}]
    dict set shape gates [lmap i [lrange {0 1 2 3 4 5 6 7} 0 [- $fingers 1]] {expr {$first + ($i + 0.5) * $pitch}}]
    return $shape
}

# Place a device with its first contact on x and its channel centred on y,
# and return its shapes in the parent's coordinates.
proc ::tbuf::place {shape x y} {
    lassign [dict get $shape bounds] bx0 by0 bx1 by1
    lassign [dict get $shape channel] cx0 cy0 cx1 cy1
    set dx [snap [expr {$x - [lindex [dict get $shape contacts] 0]}]]
    set dy [snap [expr {$y - ($cy0 + $cy1) / 2.0}]]
    box values [+ $bx0 $dx] [+ $by0 $dy] [+ $bx0 $dx] [+ $by0 $dy]
    getcell [dict get $shape cell]
    set placed [dict create]
    foreach key {active channel poly metal} {
        lassign [dict get $shape $key] x0 y0 x1 y1
        dict set placed $key [list [+ $x0 $dx] [+ $y0 $dy] [+ $x1 $dx] [+ $y1 $dy]]
    }
    dict set placed contacts [lmap c [dict get $shape contacts] {+ $c $dx}]
    dict set placed gates [lmap c [dict get $shape gates] {+ $c $dx}]
    return $placed
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
proc ::tbuf::build {} {
    variable ports
    variable output
    variable partial

    set devices [read_sizes]
    set length [dict get $devices MP1 l]

    # Devices; MP2 is folded into two fingers to keep the PMOS row low
    load tbuf_parts -silent
    set shape(MN1) [generate nmos [dict get $devices MN1 w] [dict get $devices MN1 l] 1]
    set shape(MN2) [generate nmos [dict get $devices MN2 w] [dict get $devices MN2 l] 1]
    set shape(MP1) [generate pmos [dict get $devices MP1 w] [dict get $devices MP1 l] 1]
    set shape(MP2) [generate pmos [format %.3f [/ [dict get $devices MP2 w] 2.0]] [dict get $devices MP2 l] 2]
    load tbuf_parts
    units microns

    foreach name {MN1 MN2 MP1 MP2} {
        lassign [dict get $shape($name) active] x0 y0 x1 y1
        set half_active($name) [expr {($y1 - $y0) / 2.0}]
        lassign [dict get $shape($name) metal] x0 y0 x1 y1
        set half_metal($name) [expr {($y1 - $y0) / 2.0}]
        lassign [dict get $shape($name) channel] x0 y0 x1 y1
        set half_channel($name) [expr {($y1 - $y0) / 2.0}]
    }

    # Rows, from the VSS edge up
    set rail [dimension vss_rail]
    set nmos_y [snap_up [expr {max($rail + [rule m1_space] + max($half_metal(MN1), $half_metal(MN2)),
        [rule psd_ngate] + max($half_channel(MN1), $half_channel(MN2)))}]]
    set nmos_top [expr {$nmos_y + max($half_active(MN1), $half_active(MN2))}]
    set well [snap [expr {$nmos_top + [rule nw_nact]}]]
    set pmos_bottom [expr {$well + [rule nw_pact]}]
    set pmos_y [snap_up [expr {$pmos_bottom + max($half_active(MP1), $half_active(MP2))}]]
    set pmos_top [expr {$pmos_y + max($half_active(MP1), $half_active(MP2))}]
    set rail_top [snap_up [expr {$pmos_top + [rule nw_pact]}]]
    set vdd_bottom [snap_up [expr {$pmos_y + max($half_metal(MP1), $half_metal(MP2)) + [rule m1_space]}]]
    set height [snap [max $rail_top [+ $vdd_bottom [rule m1_width]]]]

    # Columns: MP2 and MP1 side by side, each NMOS under its PMOS's drain
    set first [expr {[rule nw_pact] + [rule act_cont] + [rule cont] / 2.0}]
    set placed(MP2) [place $shape(MP2) $first $pmos_y]
    lassign [dict get $placed(MP2) active] x0 y0 mp2_right y1
    set mp1_first [expr {$mp2_right + [rule act_space] + [rule act_cont] + [rule cont] / 2.0}]
    set placed(MP1) [place $shape(MP1) $mp1_first $pmos_y]
    set placed(MN2) [place $shape(MN2) [lindex [dict get $placed(MP2) contacts] 1] $nmos_y]
    set placed(MN1) [place $shape(MN1) $mp1_first $nmos_y]
    lassign [dict get $placed(MN2) active] x0 y0 mn2_right y1
    lassign [dict get $placed(MN1) active] mn1_left y0 x1 y1
    if {$mn1_left - $mn2_right < [rule act_space] - 1e-6} {
        error "MN1 and MN2 are [expr {$mn1_left - $mn2_right}] um apart"
    }
    lassign [dict get $placed(MP1) active] x0 y0 mp1_right y1
    lassign [dict get $placed(MN1) active] x0 y0 mn1_right y1
    set width [snap_up [expr {max($mp1_right + [rule nw_pact], $mn1_right + [rule act_space])}]]

    lassign [dict get $placed(MP2) contacts] p_left y_column p_right
    lassign [dict get $placed(MP1) contacts] m_column p_last
    lassign [dict get $placed(MN2) contacts] y_column_n n_source
    lassign [dict get $placed(MN1) contacts] m_column_n n_last
    set half_cut [expr {[rule cont] / 2.0}]
    set half_line [expr {[rule m1_width] / 2.0}]

    # The PMOS gates need 0.30 um of pSD beyond their ends (pSD.i), so the
    # NWell tie is an island right of MP1 rather than a row under the rail.
    set half_tap [/ [dimension ntap] 2.0]
    set ntap_x [snap_up [expr {max($mp1_right + [rule psd_pact], [lindex [dict get $placed(MP1) gates] end] + \
        $length / 2.0 + [rule psd_gate]) + [rule psd_ntap] + $half_tap}]]
    set width [snap_up [expr {max($width, $ntap_x + $half_tap + [rule nw_tap])}]]
    paint_box nwell 0 $well $width $height
    paint_box nsd [- $ntap_x $half_tap] [- $pmos_y $half_tap] [+ $ntap_x $half_tap] [+ $pmos_y $half_tap]
    paint_square nsc $ntap_x $pmos_y [rule cont]
    paint_box m1 [- $ntap_x $half_cut [rule via_end]] [- $pmos_y $half_cut] [+ $ntap_x $half_cut [rule via_end]] $height
    paint_box m1 0 $vdd_bottom $width $height
    paint_box m1 0 0 $width $rail

    # Substrate tie right of MN1, clear of the gdc tap row above a placed
    # cell. On the left its pSD would merge with MP2's in a sliver (pSD.a).
    set half_tap [/ [dimension ptap] 2.0]
    set tap_x [snap_up [+ $mn1_right [rule psd_nact] [rule psd_tap] $half_tap]]
    if {$tap_x + $half_tap + [rule psd_tap] > $width + 1e-6} {
        error "the substrate tie does not fit right of MN1"
    }
    set tap_y [+ [rule psd_space] [rule psd_tap] $half_tap]
    paint_box psd [- $tap_x $half_tap] [- $tap_y $half_tap] [+ $tap_x $half_tap] [+ $tap_y $half_tap]
    paint_square psc $tap_x $tap_y [rule cont]
    paint_box m1 [- $tap_x $half_cut [rule via_end]] 0 [+ $tap_x $half_cut [rule via_end]] [+ $tap_y $half_cut]

    # Supplies to the sources
    foreach x [list $p_left $p_right $p_last] {
        paint_box m1 [- $x 0.13] $pmos_y [+ $x 0.13] $height
    }
    foreach x [list $n_source $n_last] {
        paint_box m1 [- $x 0.13] 0 [+ $x 0.13] $nmos_y
    }

    # Gap between the rows: gate contacts and the straps of M and Y
    set gap_y [snap [expr {($nmos_top + $pmos_bottom) / 2.0}]]
    set half_pad [expr {$half_cut + [rule act_cont]}]
    set half_metal_pad [expr {$half_cut + [rule via_end]}]
    paint_box m1 [- $y_column $half_line] $nmos_y [+ $y_column $half_line] $pmos_y
    paint_box m1 [- $m_column $half_line] $nmos_y [+ $m_column $half_line] $pmos_y

    set m_contact [snap_up [expr {$y_column + $half_line + [rule m1_space] + $half_metal_pad}]]
    set a_contact [snap_up [expr {$m_column + $half_line + [rule m1_space] + $half_metal_pad}]]
    foreach name {MN1 MN2 MP1 MP2} {
        lassign [dict get $placed($name) channel] x0 y0 x1 y1
        set reach($name) [expr {[string index $name 1] eq "N" ? $y1 : $y0}]
    }
    foreach {net contact names} [list M $m_contact {MP2 MN2} A $a_contact {MP1 MN1}] {
        set left $contact
        foreach name $names {
            foreach gate [dict get $placed($name) gates] {
                set left [min $left [expr {$gate - $length / 2.0}]]
                paint_box poly [- $gate [/ $length 2.0]] [min $reach($name) $gap_y] \
                    [+ $gate [/ $length 2.0]] [max $reach($name) $gap_y]
            }
        }
        paint_box poly $left [- $gap_y $half_pad] [+ $contact $half_pad] [+ $gap_y $half_pad]
        paint_square pc $contact $gap_y [rule cont]
        paint_box m1 [- $contact $half_metal_pad] [- $gap_y $half_cut] [+ $contact $half_metal_pad] [+ $gap_y $half_cut]
    }
    paint_box m1 $m_contact [- $gap_y $half_cut] $m_column [+ $gap_y $half_cut]

    # Input pin: Via1 beside the gate contact of A, under a Metal2 pad
    set pin_x [snap [+ $a_contact [dimension pin_x]]]
    set half_via [expr {[rule via] / 2.0}]
    set half_m2 [expr {[rule m2_pad] / 2.0}]
    paint_box m1 $a_contact [- $gap_y $half_via [rule act_cont]] [+ $pin_x $half_via [rule via_end]] \
        [+ $gap_y $half_via [rule act_cont]]
    paint_square via1 $pin_x $gap_y [rule via]
    paint_box m2 [- $pin_x $half_m2] [- $gap_y $half_m2] [+ $pin_x $half_m2] [+ $gap_y $half_m2]
    if {$pin_x + $half_m2 > $width} {
        error "the input pad reaches past the cell edge"
    }

    # Output on Metal2 from the PMOS drain to the VDD edge
    paint_square via1 $y_column $pmos_y [rule via]
    set half_m2_line [expr {[dimension y_line] / 2.0}]
    paint_box m2 [- $y_column $half_m2_line] [- $pmos_y $half_via [rule via_end]] [+ $y_column $half_m2_line] $height

    # Flatten, so that implants are drawn over the merged devices
    select top cell
    flatten tbuf
    load tbuf
    units microns

    # Ports
    set label_at [list \
        A   [list [- $pin_x $half_m2] [- $gap_y $half_m2] [+ $pin_x $half_m2] [+ $gap_y $half_m2] m2] \
        Y   [list [- $y_column $half_m2_line] [- $height 0.1] [+ $y_column $half_m2_line] $height m2] \
        VDD [list 0 $vdd_bottom 0.1 $height m1] \
        VSS [list 0 0 0.1 $rail m1]]
    label_ports $label_at $ports

    # Outline
    fix_outline $width $height

    # GDS
    write_gds $output $partial
    puts [format "tbuf: %.3f x %.3f um, %.2f um2, written to %s" $width $height \
        [expr {$width * $height}] $output]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
::layout::main tbuf ::tbuf::build $::tbuf::output $::tbuf::partial
