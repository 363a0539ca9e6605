# ----------------------------------------------------------------------------
# layout.tcl  montage layout: generators, layout rule check and signoff
# ----------------------------------------------------------------------------
namespace eval ::montage::layout {
    # Tools the layout of the locked line needs, each found on PATH
    variable tools {make tclsh xschem magic openroad signoff}
}

# Runs the project's generators and the layout rule check through make,
# then signoff on the configuration, and returns signoff's last line. A
# missing tool fails before anything runs; a failed build or a signoff run
# that fails ends the command with an error that quotes it.
proc ::montage::layout::run {what args} {
    variable tools
    if {$what ne "dll"} {
        ::montage::fail layout "unknown target '$what'; expected dll"
    }
    set options [::montage::parse_options "layout dll" {-jobs 0 -config signoff/dll.toml} $args]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 0} {
        ::montage::fail layout "-jobs must be a whole number, not '$jobs'"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            ::montage::fail layout "missing tool: $tool is not on PATH"
        }
    }
    if {[auto_execok $python] eq ""} {
        ::montage::fail layout "missing tool: no Python at $python (set PYTHON_EXE)"
    }
    set config [dict get $options -config]
    set root $::montage::root
    if {![file readable [file join $root $config]]} {
        ::montage::fail layout "no signoff configuration $config"
    }
    set make_jobs [expr {$jobs > 0 ? [list JOBS=$jobs] : {}}]
    set here [pwd]
    cd $root
    try {
        if {[catch {exec make netlist layout rules PYTHON_EXE=$python {*}$make_jobs >@ stdout 2>@ stderr}]} {
            ::montage::fail layout "the generators or the layout rule check failed; see the make output above"
        }
        set command [list signoff run $config]
        if {$jobs > 0} { lappend command -j $jobs }
        set status [catch {exec {*}$command 2>@1} output]
    } finally {
        cd $here
    }
    regsub {\n?child process exited abnormally$} $output {} output
    set lines [split [string trimright $output] \n]
    set last [lindex $lines end]
    if {![regexp {^SIGNOFF (PASS|OPEN|FAIL|PARTIAL|ERROR)} $last -> verdict]} {
        ::montage::fail layout "signoff printed no verdict; its last line is '$last'"
    }
    if {$status || $verdict in {FAIL ERROR}} {
        ::montage::fail layout $last
    }
    return $last
}
