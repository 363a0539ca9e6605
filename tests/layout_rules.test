# ----------------------------------------------------------------------------
# layout_rules.test  Layout rule check on patched copies of vcdl and loopcap
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set python  [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set kit     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $kit ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set rules   [file join $test_root tools layout_rules.py]
set cases   [file join $test_root tests cases]
set scratch [file join $test_root build tests layout_rules]

# ----------------------------------------------------------------------------
# Generator copies
# ----------------------------------------------------------------------------
proc magic_run {folder script} {
    set here [pwd]
    cd $folder
    try {
        exec magic -dnull -noconsole -rcfile $::magicrc $script </dev/null >& [file rootname [file tail $script]].log
    } on error {message} {
        error "magic failed on $script in $folder, see its log"
    } finally {
        cd $here
    }
}

proc copy_project {folder} {
    file delete -force $folder
    file mkdir [file join $folder build gds] [file join $folder lib montage]
    file copy [file join $::test_root layout] [file join $::test_root cells] $folder
    file copy [file join $::test_root lib montage cellfile.tcl] [file join $folder lib montage]
}

# gdc and tbuf are drawn once and shared by every copy of the line
proc subcells {} {
    set folder [file join $::scratch base]
    if {![file exists [file join $folder build gds tbuf.gds]]} {
        copy_project $folder
        magic_run $folder layout/gdc.tcl
        magic_run $folder layout/tbuf.tcl
    }
    return [file join $folder build gds]
}

# A copy of the line, patched when a patch is given; returns its GDS
proc line_copy {name {patch {}}} {
    set gds [subcells]
    set folder [file join $::scratch $name]
    copy_project $folder
    foreach cell {gdc tbuf} {
        file copy [file join $gds $cell.gds] [file join $folder build gds]
    }
    if {$patch ne ""} {
        exec patch -p1 --batch --forward -s -d $folder -i $patch
    }
    magic_run $folder layout/vcdl.tcl
    return [file join $folder build gds vcdl.gds]
}

# ----------------------------------------------------------------------------
# Check runs
# ----------------------------------------------------------------------------
# Exit status and output of the check
proc layout_rules {args} {
    if {![catch {exec $::python $::rules {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind pid status
    if {$kind ne "CHILDSTATUS"} {
        error "layout_rules.py did not run: $output"
    }

    # exec appends its own line on a non-zero exit
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# Exit status, last line and the violation lines
proc verdict {result} {
    lassign $result status output
    set lines [split [string trim $output] \n]
    return [list $status [lindex $lines end] [lsearch -all -inline -glob $lines {violation: *}]]
}

proc first_error {result} {
    lassign $result status output
    set lines [split [string trim $output] \n]
    return [list $status [lindex $lines end] [lsearch -inline -glob $lines {error: *}]]
}

# ----------------------------------------------------------------------------
# Row and dummies
# ----------------------------------------------------------------------------
test layout_rules-1.1 {clean copy of the line passes and counts its cells} -body {
    set result [layout_rules [line_copy clean]]
    list {*}[verdict $result] [regexp -line {^row: 18 gdc found, 18 wanted$} [lindex $result 1]] \
        [regexp -line {^tbuf: 1 input stage, 17 under the row, 17 wanted$} [lindex $result 1]]
} -result {0 {layout rules: pass} {} 1 1}

test layout_rules-1.2 {missing front dummy is named} -body {
    verdict [layout_rules [line_copy no_front [file join $cases layout_rules_no_front.patch]]]
} -match glob -result {1 {layout rules: fail} {{violation: row: 17 gdc found, 18 wanted} {violation: front dummy missing: the first gdc carries TAP1, not TAP0} *}}

test layout_rules-1.3 {missing end dummy, the planted fault no_dummy, is named} -body {
    verdict [layout_rules [line_copy no_end [file join $test_root tests faults no_dummy.patch]]]
} -result {1 {layout rules: fail} {{violation: row: 17 gdc found, 18 wanted} {violation: end dummy missing: the last gdc carries TAP16} {violation: tbuf: 1 under gdc 17, 0 wanted}}}

test layout_rules-1.4 {first gdc one grid step above the row} -body {
    verdict [layout_rules [line_copy off_row [file join $cases layout_rules_off_row.patch]]]
} -result {1 {layout rules: fail} {{violation: row: gdc 1 at y 0.005 um, the row is at y 0.000 um}}}

# The pitch follows the sized cell, so the expected steps are worked out
# from the outline that the sizer predicts for cells/gdc.tcl.
test layout_rules-1.5 {middle gdc one grid step off its pitch} -body {
    set pitch [lindex [montage::sizecell::cell_outline \
        [dict get [montage::cellfile::read [file join $test_root cells gdc.tcl]] sizes]] 0]
    set expected [list 1 {layout rules: fail} [list \
        [format "violation: row: step from gdc 9 to gdc 10 is %.3f um, the gdc width is %.3f um" [expr {$pitch + 0.005}] $pitch] \
        [format "violation: row: step from gdc 10 to gdc 11 is %.3f um, the gdc width is %.3f um" [expr {$pitch - 0.005}] $pitch]]]
    expr {[verdict [layout_rules [line_copy off_pitch [file join $cases layout_rules_off_pitch.patch]]]] eq $expected}
} -result 1

test layout_rules-1.6 {last gdc flipped in its place} -body {
    verdict [layout_rules [line_copy flipped [file join $cases layout_rules_flipped.patch]]]
} -result {1 {layout rules: fail} {{violation: row: gdc 18 has orientation m90 *1, the row has r0 *1}}}

# ----------------------------------------------------------------------------
# Unknown cells and layers
# ----------------------------------------------------------------------------
test layout_rules-2.1 {instance of a kit device the line does not use} -body {
    verdict [layout_rules [line_copy stray_cell [file join $cases layout_rules_stray_cell.patch]]]
} -match glob -result {1 {layout rules: fail} {{violation: instance of unknown cell sg13_hv_nmos_?????? at (*) um}}}

test layout_rules-2.2 {top-level shape on a device layer} -body {
    verdict [layout_rules [line_copy stray_layer [file join $cases layout_rules_stray_layer.patch]]]
} -result {1 {layout rules: fail} {{violation: 1 shape on layer 1/0, which the check cannot classify}}}

# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------
test layout_rules-3.1 {missing GDS fails} -body {
    first_error [layout_rules [file join $scratch none vcdl.gds]]
} -match glob -result {1 {layout rules: fail} {error: no GDS file */none/vcdl.gds}}

test layout_rules-3.2 {truncated GDS fails} -setup {
    set clean [file join $scratch clean build gds vcdl.gds]
    set garbled [file join $scratch garbled vcdl.gds]
    file mkdir [file dirname $garbled]
    set source [open $clean rb]
    set target [open $garbled wb]
    puts -nonewline $target [read $source [expr {[file size $clean] / 2}]]
    close $source
    close $target
} -body {
    first_error [layout_rules $garbled]
} -match glob -result {1 {layout rules: fail} {error: cannot read */garbled/vcdl.gds: *}}

test layout_rules-3.3 {text file in place of a GDS fails} -setup {
    set garbled [file join $scratch garbled text.gds]
    file mkdir [file dirname $garbled]
    set target [open $garbled w]
    puts $target "vcdl 18 gdc"
    close $target
} -body {
    first_error [layout_rules $garbled --cell vcdl]
} -match glob -result {1 {layout rules: fail} {error: */garbled/text.gds is not a GDS file (no HEADER record)}}

test layout_rules-3.4 {GDS without the top cell fails} -body {
    first_error [layout_rules [file join $scratch base build gds gdc.gds] --cell vcdl]
} -match glob -result {1 {layout rules: fail} {error: */gdc.gds holds no cell vcdl}}

test layout_rules-3.5 {cell without a rule set fails} -body {
    first_error [layout_rules [file join $scratch base build gds gdc.gds]]
} -result {1 {layout rules: fail} {error: there are no layout rules for cell gdc}}

test layout_rules-3.6 {no GDS named fails} -body {
    lassign [layout_rules] status output
    list $status [lindex [split [string trim $output] \n] end]
} -result {1 {layout rules: fail}}

# The rule set is replaced by one that raises, as a bug in a rule would
test layout_rules-3.7 {exception inside a rule set fails} -body {
    set script {
import sys
sys.path.insert(0, sys.argv[1])
import layout_rules
layout_rules.DelayLine.check = lambda self: 1 / 0
sys.argv = ["layout_rules.py", sys.argv[2]]
sys.exit(layout_rules.main())
}
    set gds [file join $scratch clean build gds vcdl.gds]
    set status [catch {exec $python -c $script [file dirname $rules] $gds 2>@1} output options]
    lassign [dict get $options -errorcode] kind pid code
    regsub {\n?child process exited abnormally$} $output {} output
    list $kind $code $output
} -result {CHILDSTATUS 1 {error: the check stopped on ZeroDivisionError: division by zero
layout rules: fail}}

# ----------------------------------------------------------------------------
# Guard ring of loopcap
# ----------------------------------------------------------------------------
# A copy of the loop capacitor strip, patched when a patch is given
proc loopcap_copy {name {patch {}}} {
    set folder [file join $::scratch loopcap $name]
    file delete -force $folder
    file mkdir [file join $folder build gds] [file join $folder lib montage]
    file copy [file join $::test_root layout] $folder
    file copy [file join $::test_root lib montage loopcap.tcl] [file join $folder lib montage]
    if {$patch ne ""} {
        exec patch -p1 --batch --forward -s -d $folder -i [file join $::cases layout_rules_loopcap_$patch.patch]
    }
    magic_run $folder layout/loopcap.tcl
    return [file join $folder build gds loopcap.gds]
}

test layout_rules-4.1 {clean copy of the strip passes with every MIM in the ring} -body {
    set result [layout_rules [loopcap_copy clean]]
    list {*}[verdict $result] [regexp -line {^ring: 5 of 5 MIM shapes inside$} [lindex $result 1]]
} -result {0 {layout rules: pass} {} 1}

test layout_rules-4.2 {ring with one gap} -body {
    verdict [layout_rules [loopcap_copy gap gap]]
} -result {1 {layout rules: fail} {{violation: substrate ring open: no p+ tap with contacts closes a hole (pieces at (0.030, 0.030; 150.000, 9.130) um)}}}

test layout_rules-4.3 {ring missing} -body {
    verdict [layout_rules [loopcap_copy no_ring no_ring]]
} -result {1 {layout rules: fail} {{violation: substrate ring missing: no p+ Activ with contacts}}}

test layout_rules-4.4 {last unit outside a short ring} -body {
    verdict [layout_rules [loopcap_copy short_ring short_ring]]
} -result {1 {layout rules: fail} {{violation: MIM at (119.820, 0.600; 148.890, 8.560) um lies outside the substrate ring}}}

test layout_rules-4.5 {top-level shape on poly} -body {
    verdict [layout_rules [loopcap_copy stray_layer stray_layer]]
} -result {1 {layout rules: fail} {{violation: 1 shape on layer 5/0, which the check cannot classify}}}

test layout_rules-4.6 {GDS cut short by the generator fails} -body {
    first_error [layout_rules [loopcap_copy truncated truncated]]
} -match glob -result {1 {layout rules: fail} {error: cannot read */truncated/build/gds/loopcap.gds: *}}

test layout_rules-4.7 {missing strip GDS fails} -body {
    first_error [layout_rules [file join $scratch loopcap none loopcap.gds]]
} -match glob -result {1 {layout rules: fail} {error: no GDS file */none/loopcap.gds}}

# ----------------------------------------------------------------------------
# Locked line
# ----------------------------------------------------------------------------
# A locked line assembled from a drawn line and strip by a test script, with
# outline-only stand-ins for the detector and the pump (layout/dll.tcl itself
# is checked on every build by make rules)
proc dll_copy {variant {line clean}} {
    if {![info exists ::dll_parts($line)]} {
        set ::dll_parts($line) [list [line_copy dll_$line [expr {$line eq "clean" ? "" : \
            [file join $::test_root tests faults $line.patch]}]] [loopcap_copy dll]]
    }
    lassign $::dll_parts($line) line_gds cap_gds
    set out [file join $::scratch dll_$variant.gds]
    exec $::python [file join $::cases dll_assembly.py] $line_gds $cap_gds $out $variant
    return $out
}

test layout_rules-5.1 {assembled locked line passes, row, ring and tap wires found} -body {
    set result [layout_rules [dll_copy clean] --cell dll]
    list {*}[verdict $result] [regexp -line {^taps: TAP0 wire 1.000 um, TAP16 wire 1.000 um$} [lindex $result 1]] \
        [regexp -line {^row: 18 gdc found, 18 wanted$} [lindex $result 1]] \
        [regexp -line {^ring: 5 of 5 MIM shapes inside$} [lindex $result 1]]
} -result {0 {layout rules: pass} {} 1 1 1}

test layout_rules-5.2 {strip one grid step below the row} -body {
    verdict [layout_rules [dll_copy cap_low] --cell dll]
} -match glob -result {1 {layout rules: fail} {{violation: loopcap spans y * um, the line's row * um}}}

test layout_rules-5.3 {TAP16 wire longer than TAP0's} -body {
    verdict [layout_rules [dll_copy tap16_long] --cell dll]
} -result {1 {layout rules: fail} {{violation: taps: TAP0 wire is 1.000 um long, TAP16 wire 1.100 um}}}

test layout_rules-5.4 {detector reaching into the row} -body {
    verdict [layout_rules [dll_copy pfd_high] --cell dll]
} -match glob -result {1 {layout rules: fail} {{violation: pfd reaches up to y * um, above the line's bottom at * um}}}

test layout_rules-5.5 {a second pump} -body {
    verdict [layout_rules [dll_copy two_pumps] --cell dll]
} -result {1 {layout rules: fail} {{violation: cp: 2 placed, one wanted}}}

test layout_rules-5.6 {no TAP16 wire or label} -body {
    verdict [layout_rules [dll_copy no_tap16] --cell dll]
} -result {1 {layout rules: fail} {{violation: taps: no label TAP16 at the top level}}}

test layout_rules-5.7 {line without its end dummy inside the locked line, the planted fault no_dummy} -body {
    verdict [layout_rules [dll_copy clean no_dummy] --cell dll]
} -match glob -result {1 {layout rules: fail} {*{violation: end dummy missing: *}*}}

file delete -force $scratch
cleanupTests
