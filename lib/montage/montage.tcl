# ----------------------------------------------------------------------------
# montage.tcl  Delay-line sizing tool, command ensemble
# ----------------------------------------------------------------------------
package require Tcl 8.6

namespace eval ::montage {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable libdir [file dirname [file normalize [info script]]]
}

foreach part {util kit model fit optimise spice characterise cellfile drawn loopcap sizecell sizedll schematic checkcell accuracy cp pfd guard dll layout tap} {
    source [file join $::montage::libdir $part.tcl]
}

# ----------------------------------------------------------------------------
# Command dispatch
# ----------------------------------------------------------------------------
proc ::montage::size {what args} {
    switch -- $what {
        cell    { return [size_cell {*}$args] }
        dll     { return [size_dll {*}$args] }
        default { fail size "unknown target '$what'; expected cell or dll" }
    }
}

proc ::montage::check {what args} {
    switch -- $what {
        cell    { return [check_cell {*}$args] }
        cp      { return [check_cp {*}$args] }
        default { fail check "unknown target '$what'; expected cell or cp" }
    }
}

proc ::montage::layout {what args} {
    return [layout::run $what {*}$args]
}

proc ::montage::bench {what args} {
    return [schematic::write_cells $what {*}$args]
}

namespace eval ::montage {
    namespace export size characterise bench check layout
    namespace ensemble create -command ::montage -map {
        size         ::montage::size
        layout       ::montage::layout
        characterise ::montage::characterise
        bench        ::montage::bench
        check        ::montage::check
    }
}

package provide montage 0.1
