# ----------------------------------------------------------------------------
# gdc.tcl  Magic generator of the gated delay cell
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gdc.tcl </dev/null

source [file join [file dirname [info script]] common.tcl]

namespace eval ::gdc {
    namespace path {::tcl::mathop ::tcl::mathfunc ::layout}

    variable cellfile cells/gdc.tcl
    variable output   build/gds/gdc.gds
    variable partial  build/gds/gdc_partial.gds

    # Layout rules in um
    set ::layout::rule {
        grid        0.005
        act_space   0.21
        poly_space  0.18
        poly_act    0.07
        m1_space    0.18
        m1_width    0.16
        m1_end      0.05
        nw_pact     0.31
        nw_nact     0.31
        nw_tap      0.24
        psd_space   0.31
        psd_gate    0.30
        psd_tap     0.03
        cont        0.16
        act_cont    0.07
        via         0.20
    }

    # Gate via pad around the via centre, at least 0.09 um2 (M1.d)
    variable pad {
        left        0.155
        right       0.105
        half        0.175
    }

    # Cell dimensions in um
    set ::layout::size {
        tap_height  0.30
        strap       0.30
        stub        0.20
    }

    # Device columns: stage one on the left, stage two on the right
    variable column {
        MP1S a  MP1 a  MN1 a  MN1E a  MN1S a
        MP2S b  MP2 b  MN2 b  MN2E b  MN2S b
    }

    # Connections the floorplan draws; internal nets may carry other names
    variable topology {
        MP1S {pmos p1  VCP VDD VDD}
        MP1  {pmos X   IN  p1  VDD}
        MN1  {nmos X   IN  n1e VSS}
        MN1E {nmos n1e EN  n1  VSS}
        MN1S {nmos n1  VCN VSS VSS}
        MP2S {pmos p2  VCP VDD VDD}
        MP2  {pmos OUT X   p2  VDD}
        MN2  {nmos OUT X   n2e VSS}
        MN2E {nmos n2e EN  n2  VSS}
        MN2S {nmos n2  VCN VSS VSS}
    }
    variable ports {IN OUT EN VCN VCP VDD VSS}
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc ::gdc::pad {key} {
    variable pad
    return [dict get $pad $key]
}

proc ::gdc::max_of {values} {
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} { set result $value }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Cell file
# ----------------------------------------------------------------------------
proc ::gdc::read_cellfile {} {
    variable cellfile
    set body [read_cell $cellfile]
    if {[catch {dict size $body}] || ![dict exists $body devices]} {
        error "$cellfile does not parse as a dict with a devices entry"
    }
    return [dict get $body devices]
}

# The wiring is fixed, so the netlist must be the one drawn. Internal nets
# may carry other names, as long as the renaming is one to one.
proc ::gdc::check_devices {devices} {
    variable topology
    set renamed {}
    dict for {name expected} $topology {
        if {![dict exists $devices $name]} {
            error "device $name is missing from the cell file"
        }
        set info [dict get $devices $name]
        foreach key {model d g s b w l} {
            if {![dict exists $info $key]} {
                error "device $name has no '$key'"
            }
        }
        set wanted [lrange $expected 1 end]
        if {[dict get $info model] ne [lindex $expected 0]} {
            error "device $name is [dict get $info model], the layout draws [lindex $expected 0]"
        }
        set matched 0
        foreach {first second} {d s s d} {
            set actual [list [dict get $info $first] [dict get $info g] [dict get $info $second] [dict get $info b]]
            set trial $renamed
            if {[match_nets $wanted $actual trial]} {
                set renamed $trial
                set matched 1
                break
            }
        }
        if {!$matched} {
            set found [lmap key {d g s b} {dict get $info $key}]
            error "device $name connects d g s b to [join $found { }], the layout draws [join $wanted { }]"
        }
        foreach key {w l} least {0.15 0.13} {
            set value [dict get $info $key]
            if {![string is double -strict $value]} {
                error "device $name has $key '$value', which is not a number"
            }
            if {$value < $least - 1e-9} {
                error "device $name has $key $value, below $least um"
            }
            if {abs($value / [rule grid] - round($value / [rule grid])) > 1e-6} {
                error "device $name has $key $value, off the 5 nm grid"
            }
        }
    }
}

proc ::gdc::match_nets {wanted actual mapping} {
    variable ports
    upvar 1 $mapping renamed
    foreach want $wanted have $actual {
        if {$want in $ports || $have in $ports} {
            if {$want ne $have} { return 0 }
        } elseif {[dict exists $renamed $want]} {
            if {[dict get $renamed $want] ne $have} { return 0 }
        } elseif {$have in [dict values $renamed]} {
            return 0
        } else {
            dict set renamed $want $have
        }
    }
    return 1
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# The generator centres each device on its origin, so an odd multiple of
# 5 nm in W or L would be rounded on Magic's 5 nm grid. Such a device is
# drawn 5 nm short and stretched across its centre line, which keeps every
# contact and spacing of the generated device.
proc ::gdc::generate {model width length} {
    variable made
    set key [list $model $width $length]
    if {[info exists made($key)]} { return $made($key) }

    set step [rule grid]
    set drawn_width  [format %.3f [expr {floor($width / (2 * $step) + 1e-6) * 2 * $step}]]
    set drawn_length [format %.3f [expr {floor($length / (2 * $step) + 1e-6) * 2 * $step}]]
    set parameters [list w $drawn_width l $drawn_length nf 1 m 1 topc 1 botc 0 guard 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0]

    # The generator names a cell by its parameters, so a device that will be
    # stretched carries its final size as well, to get a cell of its own.
    if {$width - $drawn_width > 1e-6 || $length - $drawn_length > 1e-6} {
        lappend parameters stretched [list $width $length]
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$model {*}$parameters]
    load $cell
    set gate [expr {$model eq "pmos" ? "pfet" : "nfet"}]

    if {$width - $drawn_width > 1e-6} {
        set channel [extent $gate]
        select top cell
        set bounds [box values]
        box values [lindex $bounds 0] [expr {([lindex $channel 1] + [lindex $channel 3]) / 2.0}] \
            [lindex $bounds 2] [expr {[lindex $bounds 3] + 1}]
        select clear
        select area
        stretch n ${step}um
    }
    if {$length - $drawn_length > 1e-6} {
        set channel [extent $gate]
        select top cell
        set bounds [box values]
        box values [expr {([lindex $channel 0] + [lindex $channel 2]) / 2.0}] [expr {[lindex $bounds 1] - 1}] \
            [expr {[lindex $bounds 2] + 1}] [expr {[lindex $bounds 3] + 1}]
        select clear
        select area
        stretch e ${step}um
    }
    select clear
    set made($key) [measure $cell $model]
    return $made($key)
}

# Bounding box of some layers in the loaded cell, in um.
proc ::gdc::extent {layers} {
    select top cell
    set bounds [box values]
    box values [expr {[lindex $bounds 0] - 1}] [expr {[lindex $bounds 1] - 1}] \
        [expr {[lindex $bounds 2] + 1}] [expr {[lindex $bounds 3] + 1}]
    select clear
    select area $layers
    set found [select bbox]
    select clear
    return $found
}

# Shapes of one generated device in its own coordinates. Drain and source
# are told apart by the side of the channel centre they lie on.
proc ::gdc::measure {cell model} {
    set type [string index $model 0]
    set gate ${type}fet
    select top cell
    set bounds [box values]
    set channel [extent $gate]
    set centre [expr {([lindex $channel 0] + [lindex $channel 2]) / 2.0}]
    set shape [dict create cell $cell model $model bounds $bounds channel $channel \
        diff [extent ${type}diff,${type}dc,$gate] \
        poly [extent poly,pc,$gate] \
        pc [extent pc] \
        metal [extent m1,pc,${type}dc]]
    foreach {side x0 x1} [list low [lindex $bounds 0] $centre high $centre [lindex $bounds 2]] {
        box values $x0 [lindex $bounds 1] $x1 [lindex $bounds 3]
        select clear
        select area ${type}dc
        dict set shape $side [select bbox]
        select clear
    }
    return $shape
}

# Rotation by 270 degrees puts the poly contact on the left, the source on
# top and the drain at the bottom. The rotated box's lower left lands on
# (x, y), as getcell places it.
proc ::gdc::rotate {shape rectangle x y} {
    lassign [dict get $shape bounds] bx0 by0 bx1 by1
    lassign $rectangle x0 y0 x1 y1
    return [list [expr {$x + $by1 - $y1}] [expr {$y + $x0 - $bx0}] \
                 [expr {$x + $by1 - $y0}] [expr {$y + $x1 - $bx0}]]
}

# Shapes relative to the contact column (x) and to the device's own origin (y).
proc ::gdc::relative {shape key} {
    set pc [dict get $shape pc]
    set column [expr {([lindex $pc 1] + [lindex $pc 3]) / 2.0}]
    lassign [dict get $shape bounds] bx0 by0 bx1 by1
    lassign [rotate $shape [dict get $shape $key] 0 0] x0 y0 x1 y1
    set offset [expr {$by1 - $column}]
    return [list [expr {$x0 - $offset}] $y0 [expr {$x1 - $offset}] $y1]
}

# Parent offsets that put the contact column on x and the diffusion top on y.
proc ::gdc::place_top {shape column top} {
    set pc [dict get $shape pc]
    lassign [dict get $shape bounds] bx0 by0 bx1 by1
    set x [expr {$column - $by1 + ([lindex $pc 1] + [lindex $pc 3]) / 2.0}]
    set y [expr {$top - [lindex [dict get $shape diff] 2] + $bx0}]
    return [list [snap $x] [snap $y]]
}

# Vertical extents relative to the diffusion top: channel centre, bottom.
proc ::gdc::depths {shape} {
    set diff [dict get $shape diff]
    set channel [dict get $shape channel]
    set top [lindex $diff 2]
    return [list [expr {$top - ([lindex $channel 0] + [lindex $channel 2]) / 2.0}] \
                 [expr {$top - [lindex $diff 0]}]]
}

# ----------------------------------------------------------------------------
# Gate vias
# ----------------------------------------------------------------------------
# Shift (um, leftward) of a via pad on the gate contact so that it clears
# the device's own source and drain metal.
proc ::gdc::via_shift {shape} {
    set pc [relative $shape pc]
    set middle [expr {([lindex $pc 1] + [lindex $pc 3]) / 2.0}]
    set right [pad right]
    set half_h [pad half]
    set space [rule m1_space]
    set shift 0.0
    foreach side {low high} {
        lassign [relative $shape $side] x0 y0 x1 y1
        set y0 [expr {$y0 - [rule m1_end]}]
        set y1 [expr {$y1 + [rule m1_end]}]
        set gap [max 0.0 [expr {$y0 - ($middle + $half_h)}] [expr {($middle - $half_h) - $y1}]]
        if {$gap >= $space} { continue }
        set clear [expr {sqrt($space * $space - $gap * $gap)}]
        set shift [max $shift [expr {$right + $clear - $x0}]]
    }
    return [snap_up $shift]
}

# Via pad on a gate contact, centred on the strap at height y.
proc ::gdc::gate_via {column shift y} {
    set x [snap [expr {$column - $shift}]]
    set y [snap $y]
    set half_h [pad half]
    set half_via [expr {[rule via] / 2.0}]
    paint_box m1 [- $x [pad left]] [- $y $half_h] [+ $x [pad right]] [+ $y $half_h]
    if {$shift > 0} {
        paint_box m1 $x [- $y [/ [rule cont] 2.0]] $column [+ $y [/ [rule cont] 2.0]]
    }
    paint_box via1 [- $x $half_via] [- $y $half_via] [+ $x $half_via] [+ $y $half_via]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
proc ::gdc::build {} {
    variable column
    variable ports
    variable output
    variable partial

    set devices [read_cellfile]
    check_devices $devices

    # Devices
    load gdc_parts -silent
    set shape {}
    dict for {name side} $column {
        set info [dict get $devices $name]
        dict set shape $name [generate [dict get $info model] [dict get $info w] [dict get $info l]]
    }
    load gdc_parts
    units microns

    # Margins to the cell side. A PMOS gate keeps half of pSD.b beyond the
    # 0.30 um of pSD that Magic draws around it, so that abutted cells pass.
    set side_rule [list \
        poly     [/ [rule poly_space] 2.0] \
        metal    [/ [rule m1_space] 2.0] \
        ndiff    [/ [rule act_space] 2.0] \
        pdiff    [rule nw_pact] \
        pchannel [+ [rule psd_gate] [/ [rule psd_space] 2.0]]]
    foreach name {a b} { set edge($name) {} }
    dict for {name side} $column {
        set item [dict get $shape $name]
        set type [string index [dict get $item model] 0]
        set shift [expr {$name in {MP1S MN1E MN1S MP2S MN2E MN2S} ? [via_shift $item] : 0.0}]
        dict set shape $name shift $shift
        set via_left  [expr {-$shift - [pad left]}]
        set via_right [expr {-$shift + [pad right]}]
        foreach {layer key} [list poly poly metal metal ${type}diff diff ${type}channel channel] {
            lassign [relative $item $key] x0 y0 x1 y1
            if {$layer eq "metal"} {
                set x0 [min $x0 $via_left]
                set x1 [max $x1 $via_right]
            }
            dict lappend edge($side) $layer [list $x0 $x1]
        }
    }
    set margins {}
    dict for {layer spans} $edge(a) {
        if {![dict exists $side_rule $layer]} { continue }
        foreach span $spans {
            lappend margins [expr {[dict get $side_rule $layer] - [lindex $span 0]}]
        }
    }
    set column_a [snap_up [max_of $margins]]

    # Column B clears column A
    set reach {}
    foreach layer {poly metal diff} {
        set rights {}
        dict for {kind spans} $edge(a) {
            if {![string match *$layer $kind] || [string match *channel $kind]} { continue }
            foreach span $spans { lappend rights [lindex $span 1] }
        }
        dict set reach $layer [expr {$column_a + [max_of $rights]}]
    }
    set pairs [list poly poly [rule poly_space]  poly diff [rule poly_act]  diff poly [rule poly_act] \
                    diff diff [rule act_space]    metal metal [rule m1_space]]
    set needs {}
    foreach {mine theirs space} $pairs {
        dict for {kind spans} $edge(b) {
            if {![string match *$mine $kind] || [string match *channel $kind]} { continue }
            foreach span $spans {
                lappend needs [expr {[dict get $reach $theirs] + $space - [lindex $span 0]}]
            }
        }
    }
    set column_b [snap_up [max_of $needs]]

    # Cell width
    set rights {}
    dict for {layer spans} $edge(b) {
        if {![dict exists $side_rule $layer]} { continue }
        foreach span $spans {
            lappend rights [expr {$column_b + [lindex $span 1] + [dict get $side_rule $layer]}]
        }
    }
    set width [snap_up [max_of $rights]]

    # Stacks, measured down from the top edge
    set tap [dimension tap_height]
    set tap_top [rule nw_tap]
    set p_top [expr {$tap_top + $tap + [rule act_space]}]
    foreach name {MP1S MP2S MN1S MN2S MN1E MN2E MP1 MP2 MN1 MN2} {
        lassign [depths [dict get $shape $name]] centre($name) height($name)
    }
    set vcp [expr {$p_top + [max $centre(MP1S) $centre(MP2S)]}]
    foreach name {MP1S MP2S} { set top($name) [expr {$vcp - $centre($name)}] }
    set top(MP1) [expr {$top(MP1S) + $height(MP1S) + [rule act_space]}]
    set top(MP2) [expr {$top(MP2S) + $height(MP2S) + [rule act_space]}]
    set well [max [+ $top(MP1) $height(MP1)] [+ $top(MP2) $height(MP2)]]
    set well [expr {$well + [rule nw_pact]}]
    set top(MN1) [expr {$well + [rule nw_nact]}]
    set top(MN2) $top(MN1)
    set en [max [expr {$top(MN1) + $height(MN1) + [rule act_space] + $centre(MN1E)}] \
                [expr {$top(MN2) + $height(MN2) + [rule act_space] + $centre(MN2E)}]]
    foreach name {MN1E MN2E} { set top($name) [expr {$en - $centre($name)}] }
    set vcn [max [expr {$top(MN1E) + $height(MN1E) + [rule act_space] + $centre(MN1S)}] \
                 [expr {$top(MN2E) + $height(MN2E) + [rule act_space] + $centre(MN2S)}]]
    foreach name {MN1S MN2S} { set top($name) [expr {$vcn - $centre($name)}] }
    set ptap_top [expr {[max [+ $top(MN1S) $height(MN1S)] [+ $top(MN2S) $height(MN2S)]] + [rule act_space]}]
    set height_all [snap_up [expr {$ptap_top + $tap + [rule psd_tap]}]]

    # Place the devices
    set placed {}
    dict for {name side} $column {
        set item [dict get $shape $name]
        set x [expr {$side eq "a" ? $column_a : $column_b}]
        lassign [place_top $item $x [expr {$height_all - $top($name)}]] px py
        box values $px $py $px $py
        getcell [dict get $item cell] 270
        foreach key {pc low high diff} {
            dict set placed $name $key [rotate $item [dict get $item $key] $px $py]
        }
        dict set placed $name column $x
    }

    # Rails and taps
    set act_cont [rule act_cont]
    set well_y [expr {$height_all - $well}]
    paint_box nwell 0 $well_y $width $height_all
    set ntap_top [expr {$height_all - $tap_top}]
    set ntap_bottom [expr {$ntap_top - $tap}]
    paint_box nsd [rule nw_tap] $ntap_bottom [- $width [rule nw_tap]] $ntap_top
    paint_box nsc [+ [rule nw_tap] $act_cont] [+ $ntap_bottom $act_cont] \
        [- $width [rule nw_tap] $act_cont] [- $ntap_top $act_cont]
    paint_box m1 0 [+ $ntap_bottom $act_cont] $width $height_all
    set vdd_bottom [+ $ntap_bottom $act_cont]

    # The ptap's pSD stops short of the side, so that abutted taps keep pSD.b
    set inset [snap_up [expr {[rule psd_space] / 2.0 + [rule psd_tap]}]]
    set ptap_bottom [rule psd_tap]
    set ptap_upper [+ $ptap_bottom $tap]
    paint_box psd $inset $ptap_bottom [- $width $inset] $ptap_upper
    paint_box psc [+ $inset $act_cont] [+ $ptap_bottom $act_cont] \
        [- $width $inset $act_cont] [- $ptap_upper $act_cont]
    paint_box m1 0 0 $width [- $ptap_upper $act_cont]
    set vss_top [- $ptap_upper $act_cont]

    # Supplies to the starving devices
    foreach name {MP1S MP2S} {
        lassign [dict get $placed $name high] x0 y0 x1 y1
        paint_box m1 $x0 $y0 $x1 $vdd_bottom
    }
    foreach name {MN1S MN2S} {
        lassign [dict get $placed $name low] x0 y0 x1 y1
        paint_box m1 $x0 $vss_top $x1 $y1
    }

    # Series joins
    foreach {upper lower} {MP1S MP1  MP2S MP2  MP1 MN1  MP2 MN2  MN1 MN1E  MN1E MN1S  MN2 MN2E  MN2E MN2S} {
        lassign [dict get $placed $upper low] ux0 uy0 ux1 uy1
        lassign [dict get $placed $lower high] lx0 ly0 lx1 ly1
        set x0 [max $ux0 $lx0]
        set x1 [min $ux1 $lx1]
        if {$x1 - $x0 >= [rule m1_width] - 1e-6} {
            paint_box m1 $x0 $ly0 $x1 $uy1
        } elseif {$x1 > $x0} {
            set x0 [min $ux0 $lx0]
            set x1 [max $ux1 $lx1]
            paint_box m1 $x0 $ly1 $x1 $uy0
        } else {
            error "contacts of $upper and $lower do not overlap"
        }
        dict set bridge $upper $x0
    }

    # Middle track: IN, X and OUT
    set middle [expr {$height_all - $well}]
    set half_stub [expr {[dimension stub] / 2.0}]
    set half_line [expr {[rule m1_width] / 2.0}]
    lassign [dict get $placed MP1 pc] x0 y0 x1 y1
    set in_top [expr {($y0 + $y1) / 2.0}]
    lassign [dict get $placed MN1 pc] x0 y0 x1 y1
    set in_bottom [expr {($y0 + $y1) / 2.0}]
    paint_box m1 [- $column_a $half_line] $in_bottom [+ $column_a $half_line] $in_top
    paint_box m1 0 [- $middle $half_stub] [+ $column_a $half_line] [+ $middle $half_stub]

    lassign [dict get $placed MP2 pc] x0 y0 x1 y1
    set x_top [expr {($y0 + $y1) / 2.0}]
    lassign [dict get $placed MN2 pc] x0 y0 x1 y1
    set x_bottom [expr {($y0 + $y1) / 2.0}]
    paint_box m1 [- $column_b $half_line] $x_bottom [+ $column_b $half_line] $x_top
    paint_box m1 [dict get $bridge MP1] [- $middle $half_stub] [+ $column_b $half_line] [+ $middle $half_stub]
    paint_box m1 [dict get $bridge MP2] [- $middle $half_stub] $width [+ $middle $half_stub]

    # Bias and enable straps
    set half_strap [expr {[dimension strap] / 2.0}]
    set straps [list VCP [snap [- $height_all $vcp]] {MP1S MP2S} \
                     EN  [snap [- $height_all $en]]  {MN1E MN2E} \
                     VCN [snap [- $height_all $vcn]] {MN1S MN2S}]
    foreach {net y names} $straps {
        paint_box m2 0 [- $y $half_strap] $width [+ $y $half_strap]
        foreach name $names {
            gate_via [dict get $placed $name column] [dict get $shape $name shift] $y
        }
    }

    # Flatten, so that implants are drawn over the merged devices
    select top cell
    flatten gdc
    load gdc
    units microns

    # Ports
    set label_at [list \
        IN  [list 0 [- $middle $half_stub] 0.1 [+ $middle $half_stub] m1] \
        OUT [list [- $width 0.1] [- $middle $half_stub] $width [+ $middle $half_stub] m1]]
    foreach {net y names} $straps {
        lappend label_at $net [list 0 [- $y $half_strap] 0.1 [+ $y $half_strap] m2]
    }
    lappend label_at VDD [list 0 $vdd_bottom 0.1 $height_all m1] VSS [list 0 0 0.1 $vss_top m1]
    label_ports $label_at $ports

    # Outline
    fix_outline $width $height_all

    # GDS
    write_gds $output $partial
    puts [format "gdc: %.3f x %.3f um, %.2f um2, written to %s" $width $height_all \
        [expr {$width * $height_all}] $output]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
::layout::main gdc ::gdc::build $::gdc::output $::gdc::partial
