# ----------------------------------------------------------------------------
# common.tcl  Shared set-up of the tcltest suites
# ----------------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*
set test_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $test_root lib]
package require montage

# Scratch files go under build/, never into the tree
file mkdir [file join $test_root build tests]
configure -tmpdir [file join $test_root build tests]

proc near {value expected {relative 1e-3}} {
    return [expr {abs($value - $expected) <= $relative * abs($expected)}]
}

# Error code and message of a failing script
proc failure {script} {
    if {![catch {uplevel 1 $script} message options]} { return "no error" }
    return [list [lindex [dict get $options -errorcode] 0] $message]
}

# A flat synthetic fit: one device and one delay law at every corner and on
# a 2x2 size grid, so interpolation returns the values given.
proc synthetic_fit {device delay {gamma 1.0}} {
    set fit [dict create kit ihp-sg13g2 vctrl_low 0.40 residual_limit 0.05 \
        mismatch {nmos {avt_mv_um 3.9 abeta_pct_um 0.5} pmos {avt_mv_um 2.2 abeta_pct_um 0.33}}]
    foreach corner {tt ss_hot ss_cold ff_cold ff_hot} {
        foreach w {0.3 1.2} {
            foreach l {0.3 0.8} {
                set scaled [dict replace $device beta [expr {[dict get $device beta] * $l / $w}]]
                dict set fit corners $corner nmos [list $w $l] $scaled
                set pscaled [dict replace $device beta [expr {[dict get $device beta] * $l / (2 * $w)}]]
                dict set fit corners $corner pmos [list [expr {2 * $w}] $l] $pscaled
                dict set fit corners $corner delay [list $w $l] $delay
            }
        }
        dict set fit corners $corner gamma [list nmos $gamma pmos $gamma]
    }
    return $fit
}
