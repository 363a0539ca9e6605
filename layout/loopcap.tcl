# ----------------------------------------------------------------------------
# loopcap.tcl  Magic generator of the loop capacitor strip
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/loopcap.tcl </dev/null

source [file join [file dirname [info script]] common.tcl]

namespace eval ::loopcap {
    namespace path {::tcl::mathop ::tcl::mathfunc ::layout}

    variable units_file lib/montage/loopcap.tcl
    variable output     build/gds/loopcap.gds
    variable partial    build/gds/loopcap_partial.gds

    # Layout rules in um
    set ::layout::rule {
        grid        0.005
        cont        0.16
        act_cont    0.07
        plate_cont  0.20
        label       0.20
    }
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# A closed band of the given width whose outer edge is the box x0 y0 x1 y1
proc ::loopcap::paint_ring {layer x0 y0 x1 y1 width} {
    paint_box $layer $x0 $y0 $x1 [+ $y0 $width]
    paint_box $layer $x0 [- $y1 $width] $x1 $y1
    paint_box $layer $x0 $y0 [+ $x0 $width] $y1
    paint_box $layer [- $x1 $width] $y0 $x1 $y1
}

proc ::loopcap::bounds_of {layers} {
    select top cell
    select clear
    select area $layers
    set bounds [select bbox]
    select clear
    return $bounds
}

# ----------------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------------
# One cap_cmim from the kit's generator, without guard ring or ports. The
# generator reports its errors on stderr only, so the MIM it drew is measured.
proc ::loopcap::generate {w l} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx 1 ny 1 guard 0 doports 0]
    load $cell
    units microns
    select top cell
    set bounds [box values]
    set mim [bounds_of mimcap]
    if {[llength $mim] != 4} {
        error "the kit's generator drew no MIM for w $w l $l"
    }
    lassign $mim x0 y0 x1 y1
    if {abs($x1 - $x0 - $w) > 1e-3 || abs($y1 - $y0 - $l) > 1e-3} {
        error "the kit's generator drew a MIM of [- $x1 $x0] x [- $y1 $y0] um, not $w x $l um"
    }
    return [dict create cell $cell bounds $bounds mim $mim]
}

# ----------------------------------------------------------------------------
# Strip
# ----------------------------------------------------------------------------
proc ::loopcap::build {} {
    variable units_file
    variable output
    variable partial

    if {![file readable $units_file]} {
        error "cannot read $units_file"
    }
    source $units_file
    set capacitance [::montage::loopcap::design_capacitance]
    set height $::montage::loopcap::strip_height
    set units [::montage::loopcap::units $capacitance $height]
    dict with units {}
    set width [dict get [::montage::loopcap::outline $units $height] width]
    lassign [::montage::loopcap::margins] side edge
    set space [::montage::loopcap::frame unit_space]
    set implant [::montage::loopcap::frame implant]
    set ring [::montage::loopcap::frame ring]

    set unit [generate $w $l]
    lassign [dict get $unit bounds] bx0 by0
    lassign [dict get $unit mim] mx0 my0

    load loopcap
    units microns
    box values 0 0 0 0

    # Units, rows centred in the height
    set stack [expr {$rows * $l + ($rows - 1) * $space}]
    set bottom [snap [expr {($height - $stack) / 2.0}]]
    set index 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$side + $column * ($w + $space)}]
            set y [expr {$bottom + $row * ($l + $space)}]
            set at_x [snap [+ $bx0 [- $x $mx0]]]
            set at_y [snap [+ $by0 [- $y $my0]]]
            box values $at_x $at_y $at_x $at_y
            getcell [dict get $unit cell]
            identify XC[incr index]
        }
    }
    if {$index != $count} {
        error "placed $index units, $count wanted"
    }

    # Bottom plates: one Metal5 sheet over the whole strip
    paint_box m5 0 0 $width $height

    # Top plates: one TopMetal1 sheet over the contacts of every unit
    set plate [rule plate_cont]
    set top_x0 [+ $side $plate]
    set top_x1 [- $width $side $plate]
    set top_y0 [+ $bottom $plate]
    set top_y1 [- [+ $bottom $stack] $plate]
    paint_box m6 $top_x0 $top_y0 $top_x1 $top_y1

    # Substrate ring
    set x0 $implant
    set y0 $implant
    set x1 [- $width $implant]
    set y1 [- $height $implant]
    paint_ring psd $x0 $y0 $x1 $y1 $ring
    paint_ring m1 $x0 $y0 $x1 $y1 $ring
    set inset [rule act_cont]
    paint_ring psc [+ $x0 $inset] [+ $y0 $inset] [- $x1 $inset] [- $y1 $inset] [rule cont]

    # VSS from the ring up to the bottom plates, at both ends
    foreach left [list $x0 [- $x1 $ring]] {
        foreach layer {via1 via2 via3 via4} {
            paint_box $layer $left [+ $y0 $ring] [+ $left $ring] [- $y1 $ring]
        }
    }

    # Ports
    set label [rule label]
    set middle [expr {($top_y0 + $top_y1) / 2.0}]
    set label_at [list \
        VCTRL [list $top_x0 [- $middle [/ $label 2.0]] [+ $top_x0 $label] [+ $middle [/ $label 2.0]] m6] \
        VSS   [list $side $y0 [+ $side $label] [+ $y0 $ring] m1]]
    label_ports $label_at

    # Outline
    fix_outline $width $height strip

    # GDS
    write_gds $output $partial
    puts [format "loopcap: %d x cap_cmim %.2f x %.2f um (%d x %d), %.4g pF at cap_typ" \
        $count $w $l $columns $rows [expr {[::montage::loopcap::capacitance $units] * 1e12}]]
    puts [format "loopcap: %.3f x %.3f um, %.2f um2, written to %s" $width $height \
        [expr {$width * $height}] $output]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
::layout::main loopcap ::loopcap::build $::loopcap::output $::loopcap::partial
