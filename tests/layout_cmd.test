# ----------------------------------------------------------------------------
# layout_cmd.test  montage layout dll with stand-in tools
# ----------------------------------------------------------------------------
# The stand-ins in tests/cases/fake_tools build nothing; signoff's stand-in
# prints the verdict named by FAKE_SIGNOFF and make's fails when FAKE_MAKE
# says so. Only tclsh is taken from the machine.
source [file join [file dirname [info script]] common.tcl]

set fake    [file join $test_root tests cases fake_tools]
set montage [file join $test_root bin montage]
set tclsh   [info nameofexecutable]
set scratch [file join $test_root build tests layout_cmd]
file delete -force $scratch
file mkdir [file join $scratch bin]
file link -symbolic [file join $scratch bin tclsh] $tclsh

# Exit status and output of montage with the given PATH and settings
proc run_layout {path settings args} {
    set names {PATH PYTHON_EXE FAKE_SIGNOFF FAKE_MAKE}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} { dict set saved $name $::env($name) }
    }
    try {
        set ::env(PATH) $path
        set ::env(PYTHON_EXE) [file join $::fake python3]
        unset -nocomplain ::env(FAKE_SIGNOFF) ::env(FAKE_MAKE)
        foreach {name value} $settings { set ::env($name) $value }
        set status [catch {exec $::tclsh $::montage layout {*}$args 2>@1} output]
    } finally {
        foreach name $names {
            if {[dict exists $saved $name]} { set ::env($name) [dict get $saved $name] } else { unset -nocomplain ::env($name) }
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

set tools "$fake:[file join $scratch bin]"

test layout_cmd-1.1 {signoff open: the command passes and prints signoff's last line} -body {
    run_layout $tools {FAKE_SIGNOFF open} dll
} -result {0 {SIGNOFF OPEN dll (not signed off): 4 passed; open: spec}}

test layout_cmd-1.2 {signoff pass: the command passes} -body {
    run_layout $tools {FAKE_SIGNOFF pass} dll -jobs 2
} -result {0 {SIGNOFF PASS dll}}

test layout_cmd-1.3 {signoff fail: the command fails with signoff's last line} -body {
    run_layout $tools {FAKE_SIGNOFF fail} dll
} -result {1 {montage: layout: SIGNOFF FAIL dll (not signed off): 3 passed; failed: drc}}

test layout_cmd-1.4 {signoff with no verdict line fails} -body {
    run_layout $tools {FAKE_SIGNOFF garbled} dll
} -result {1 {montage: layout: signoff printed no verdict; its last line is 'no verdict here'}}

test layout_cmd-1.5 {a failed build fails before signoff} -body {
    run_layout $tools {FAKE_MAKE fail FAKE_SIGNOFF pass} dll
} -result {1 {montage: layout: the generators or the layout rule check failed; see the make output above}}

test layout_cmd-2.1 {a missing tool is named} -body {
    run_layout [file join $scratch bin] {} dll
} -result {1 {montage: layout: missing tool: make is not on PATH}}

test layout_cmd-2.2 {a missing Python is named} -body {
    run_layout $tools {PYTHON_EXE /nonexistent/python3} dll
} -result {1 {montage: layout: missing tool: no Python at /nonexistent/python3 (set PYTHON_EXE)}}

test layout_cmd-2.3 {an unknown target fails} -body {
    run_layout $tools {} vcdl
} -result {1 {montage: layout: unknown target 'vcdl'; expected dll}}

test layout_cmd-2.4 {a garbled job count fails} -body {
    run_layout $tools {} dll -jobs many
} -result {1 {montage: layout: -jobs must be a whole number, not 'many'}}

file delete -force $scratch
cleanupTests
