# ----------------------------------------------------------------------------
# loopcap.tcl  Loop capacitor units and strip outline
# ----------------------------------------------------------------------------
namespace eval ::montage::loopcap {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable default_capacitance 1.75e-12
    variable strip_height        9.16

    # cap_cmim of the kit at cap_typ (capacitors_mod.lib, cornerCAP.lib):
    # CJ per um2 and CJSW per um of edge, counted on all four edges
    variable kit {
        carea   1.5e-15
        cperi   40e-18
        min     2.00
        max     30.00
        step    0.01
    }

    # Strip frame in um. The units are centred on their origin by the kit's
    # generator, so W and L step by 10 nm to keep every edge on the 5 nm grid.
    # Via4 keeps 0.81 um from a MIM (Magic's MIM.i), which sets the margin
    # at the ends where the VSS via stacks stand on the ring.
    variable frame {
        implant         0.03
        ring            0.30
        plate_margin    0.60
        unit_space      0.60
        via_clearance   0.81
    }
}

# Typical capacitance chosen by montage size dll in design/dll.tcl, read
# as text so that the layout generator can use it without the package. The
# default stands until a loop has been sized.
proc ::montage::loopcap::design_capacitance {{path design/dll.tcl}} {
    variable default_capacitance
    if {![file exists $path]} { return $default_capacitance }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^capacitance\s+([0-9.eE+-]+)\s*$} $text -> value] || ![string is double -strict $value]} {
        fail "'$path' has no numeric capacitance line"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Frame
# ----------------------------------------------------------------------------
proc ::montage::loopcap::frame {key} {
    variable frame
    return [dict get $frame $key]
}

proc ::montage::loopcap::kit {key} {
    variable kit
    return [dict get $kit $key]
}

# Margin from the strip outline to the nearest MIM, at the ends (x) and
# along the long sides (y)
proc ::montage::loopcap::margins {} {
    set ring [+ [frame implant] [frame ring]]
    set side [+ $ring [frame via_clearance]]
    set edge [max [frame plate_margin] $ring]
    return [list $side $edge]
}

proc ::montage::loopcap::fail {reason} {
    return -code error -errorcode {MONTAGE loopcap} "loopcap: $reason"
}

# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------
# One unit in F, with w and l in um, as the kit's model computes it
proc ::montage::loopcap::unit_capacitance {w l} {
    return [expr {[kit carea] * $w * $l + 2.0 * [kit cperi] * ($w + $l)}]
}

proc ::montage::loopcap::capacitance {units} {
    return [expr {[dict get $units count] *
                  [unit_capacitance [dict get $units w] [dict get $units l]]}]
}

# Outline of the strip in um for a given height
proc ::montage::loopcap::outline {units height} {
    lassign [margins] side edge
    set columns [dict get $units columns]
    set width [expr {2 * $side + $columns * [dict get $units w] + ($columns - 1) * [frame unit_space]}]
    return [dict create width [format %.3f $width] height [format %.3f $height] \
        area [format %.3f [expr {$width * $height}]]]
}

# ----------------------------------------------------------------------------
# Unit choice
# ----------------------------------------------------------------------------
# Identical cap_cmim units in rows and columns within a strip of the given
# height (ring included), reaching the capacitance with the least width
proc ::montage::loopcap::units {capacitance height} {
    if {![string is double -strict $capacitance] || $capacitance <= 0} {
        fail "capacitance '$capacitance' is not a positive number of F"
    }
    if {![string is double -strict $height] || $height <= 0} {
        fail "height '$height' is not a positive number of um"
    }
    lassign [margins] side edge
    set space [frame unit_space]
    set step [kit step]
    set low [kit min]
    set high [kit max]
    set carea [kit carea]
    set cperi [kit cperi]

    set best {}
    for {set rows 1} {1} {incr rows} {
        set room [expr {($height - 2 * $edge - ($rows - 1) * $space) / $rows}]
        set l [expr {min(floor($room / $step + 1e-6) * $step, $high)}]
        if {$l < $low - 1e-9} { break }

        # Fewer columns than this cannot reach the capacitance
        set largest [unit_capacitance $high $l]
        set first [expr {max(1, int(ceil($capacitance / ($rows * $largest) - 1e-9)))}]
        for {set columns $first} {1} {incr columns} {
            set count [* $rows $columns]
            set share [expr {$capacitance / $count}]
            set w [expr {($share - 2 * $cperi * $l) / ($carea * $l + 2 * $cperi)}]
            set w [expr {max(ceil($w / $step - 1e-6) * $step, $low)}]
            if {$w > $high + 1e-9} { continue }
            set width [expr {2 * $side + $columns * $w + ($columns - 1) * $space}]
            set candidate [dict create count $count w [format %.2f $w] l [format %.2f $l] \
                columns $columns rows $rows]
            if {$best eq {} || $width < $best_width - 1e-9 ||
                (abs($width - $best_width) < 1e-9 && $count < [dict get $best count])} {
                set best $candidate
                set best_width $width
            }

            # Past the smallest unit, more columns only widen the strip
            if {$w <= $low + 1e-9} { break }
        }
    }
    if {$best eq {}} {
        fail "a strip $height um high holds no cap_cmim of $low um"
    }
    return $best
}
