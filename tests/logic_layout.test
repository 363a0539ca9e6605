# ----------------------------------------------------------------------------
# logic_layout.test  Logic cell generator on scratch copies
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
source [file join $test_root lib montage pfd.tcl]

set kit     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $kit ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set scratch [file join $test_root build tests logic_layout]

set cells [concat [dict keys $::montage::pfd::cells] logic_fill1 logic_fill2 logic_fill4]
set site  0.48
set row   3.78

# ----------------------------------------------------------------------------
# Generator copies
# ----------------------------------------------------------------------------
proc copy_project {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder layout] [file join $folder cells] [file join $folder lib montage]
    foreach path {layout/common.tcl layout/logic.tcl cells/gdc.tcl
                  lib/montage/util.tcl lib/montage/cellfile.tcl lib/montage/pfd.tcl} {
        file copy [file join $::test_root $path] [file join $folder $path]
    }
    return $folder
}

# Set one size of the copy's cell file
proc resize {folder key value} {
    set path [file join $folder cells gdc.tcl]
    set text [montage::read_text $path]
    if {![regsub -line "^(\\s*$key\\s+)\\S+" $text "\\1$value" text]} {
        error "no size $key in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Exit status and last line of a run, and the library files left behind
proc generate {folder} {
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc layout/logic.tcl </dev/null 2>@1} output options]
    cd $here
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error "magic did not run: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        set status $code
    }
    set left [lsort [glob -nocomplain -tails -directory [file join $folder build logic] *]]
    return [list $status [lindex [split [string trim $output] \n] end] $left]
}

# Stale library files, as an earlier run would have left them
proc stale_outputs {folder} {
    file mkdir [file join $folder build logic]
    foreach name {logic.gds logic.lef} {
        set channel [open [file join $folder build logic $name] w]
        puts $channel stale
        close $channel
    }
}

# ----------------------------------------------------------------------------
# Library readers
# ----------------------------------------------------------------------------
# Structure names of a GDS and the count of cell references in it
proc gds_cells {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set names {}
    set references 0
    set offset 0
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} { break }
        if {$type == 0x06} {
            lappend names [string trimright [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]] \0]
        } elseif {$type == 0x0A || $type == 0x0B} {
            incr references
        }
        incr offset $length
    }
    return [list $names $references]
}

# Macros of a LEF as a dict of name, SIZE, lines, and pins, each pin with
# its direction, use and Metal1 rectangles
proc lef_macros {path} {
    set macros {}
    set macro ""
    set pin ""
    set layer ""
    foreach line [split [montage::read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^MACRO (\S+)} $line -> macro]} {
            dict set macros $macro lines {}
            dict set macros $macro pins {}
        } elseif {$macro eq ""} {
            continue
        } elseif {[regexp {^END (\S+)} $line -> name] && $name eq $macro} {
            set macro ""
        } elseif {[regexp {^PIN (\S+)} $line -> pin]} {
            dict set macros $macro pins $pin {direction {} use {} rects {}}
        } elseif {$pin ne "" && [regexp {^END (\S+)} $line -> name] && $name eq $pin} {
            set pin ""
        } elseif {$pin ne "" && [regexp {^DIRECTION (\S+) ;} $line -> value]} {
            dict set macros $macro pins $pin direction $value
        } elseif {$pin ne "" && [regexp {^USE (\S+) ;} $line -> value]} {
            dict set macros $macro pins $pin use $value
        } elseif {[regexp {^LAYER (\S+) ;} $line -> layer]} {
        } elseif {$pin ne "" && $layer eq "Metal1" && [regexp {^RECT (\S+) (\S+) (\S+) (\S+) ;} $line -> x0 y0 x1 y1]} {
            dict with macros $macro pins $pin {
                lappend rects [list $x0 $y0 $x1 $y1]
            }
        } else {
            dict with macros $macro {
                lappend lines $line
            }
        }
    }
    return $macros
}

# Site columns of a pin's Metal1 that hold a Via1 with its Metal1
# enclosure (0.29 x 0.21 um), centred on the column
proc via_columns {rects width} {
    set columns {}
    for {set k 0} {($k + 0.5) * $::site < $width} {incr k} {
        set x [expr {($k + 0.5) * $::site}]
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$x0 <= $x - 0.145 + 1e-6 && $x1 >= $x + 0.145 - 1e-6 && $y1 - $y0 >= 0.21 - 1e-6} {
                lappend columns $k
                break
            }
        }
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Clean run
# ----------------------------------------------------------------------------
set clean [copy_project clean]
set clean_run [generate $clean]
set gds [file join $clean build logic logic.gds]
set lef [file join $clean build logic logic.lef]

test logic_layout-1.1 {clean copy writes the library and nothing else} -body {
    lassign $clean_run status last left
    list $status $last $left
} -result {0 {logic: 12 cells written to build/logic/logic.gds and build/logic/logic.lef} {logic.gds logic.lef}}

test logic_layout-1.2 {every cell is a top cell of its own in the GDS} -body {
    lassign [gds_cells $gds] names references
    list [expr {[lsort $names] eq [lsort $cells]}] $references
} -result {1 0}

test logic_layout-1.3 {LEF holds the site and one core macro of whole sites per cell} -body {
    set text [montage::read_text $lef]
    set macros [lef_macros $lef]
    set faults {}
    if {![regexp {SITE logic_site\s+CLASS CORE ;\s+SYMMETRY Y ;\s+SIZE 0.480 BY 3.780 ;\s+END logic_site} $text]} {
        lappend faults "no site"
    }
    if {[lsort [dict keys $macros]] ne [lsort $cells]} {
        lappend faults "macros [dict keys $macros]"
    }
    dict for {name macro} $macros {
        set lines [dict get $macro lines]
        foreach wanted {{CLASS CORE ;} {SITE logic_site ;} {SYMMETRY X Y ;}} {
            if {$wanted ni $lines} { lappend faults "$name has no $wanted" }
        }
        set size [lsearch -inline -glob $lines {SIZE *}]
        if {![regexp {^SIZE (\S+) BY (\S+) ;$} $size -> width height] || $height != $row ||
            abs($width / $site - round($width / $site)) > 1e-6} {
            lappend faults "$name has $size"
        }
    }
    set faults
} -result {}

test logic_layout-1.4 {rails are POWER and GROUND across each cell, centred on its edges} -body {
    set faults {}
    dict for {name macro} [lef_macros $lef] {
        regexp {SIZE (\S+) BY} [lsearch -inline -glob [dict get $macro lines] {SIZE *}] -> width
        foreach pin {VDD VSS} use {POWER GROUND} y [list $row 0] {
            set info [dict get $macro pins $pin]
            set rail [list 0.000 [format %.3f [expr {$y - 0.22}]] [format %.3f $width] [format %.3f [expr {$y + 0.22}]]]
            if {[dict get $info use] ne $use || $rail ni [dict get $info rects]} {
                lappend faults "$name $pin"
            }
        }
    }
    set faults
} -result {}

test logic_layout-1.5 {pins follow pfd.tcl, each with a Via1 on a site column} -body {
    set faults {}
    dict for {name macro} [lef_macros $lef] {
        regexp {SIZE (\S+) BY} [lsearch -inline -glob [dict get $macro lines] {SIZE *}] -> width
        set pins [expr {[dict exists $::montage::pfd::cells $name] ? [montage::pfd::cell_ports $name] : {VDD VSS}}]
        if {[dict keys [dict get $macro pins]] ne $pins} {
            lappend faults "$name has pins [dict keys [dict get $macro pins]]"
            continue
        }
        dict for {pin info} [dict get $macro pins] {
            if {$pin in {VDD VSS}} { continue }
            if {![llength [via_columns [dict get $info rects] $width]]} {
                lappend faults "$name $pin has no Via1 on a site column"
            }
            if {$name eq "logic_tg" && $pin in {A Y}} {
                set direction INOUT
            } else {
                set direction [expr {$pin eq "Y" ? "OUTPUT" : "INPUT"}]
            }
            if {[dict get $info direction] ne $direction} {
                lappend faults "$name $pin is [dict get $info direction]"
            }
        }
    }
    set faults
} -result {}

# ----------------------------------------------------------------------------
# Failing inputs
# ----------------------------------------------------------------------------
test logic_layout-2.1 {starving NMOS below the kit minimum fails and removes the old library} -setup {
    set folder [copy_project narrow]
    resize $folder wsn 0.140
    stale_outputs $folder
} -body {
    generate $folder
} -result {1 {logic: pfd: size 'wsn' must be a number of at least 0.15 um, not '0.140'} {}}

test logic_layout-2.2 {starving NMOS off the 5 nm grid fails} -setup {
    set folder [copy_project off_grid]
    resize $folder wsn 0.632
} -body {
    generate $folder
} -result {1 {logic: logic_starve device MNS has w = 0.632 um, off the 0.005 um grid} {}}

test logic_layout-2.3 {missing cell file fails and removes the old library} -setup {
    set folder [copy_project no_cell]
    file delete [file join $folder cells gdc.tcl]
    stale_outputs $folder
} -body {
    generate $folder
} -result {1 {logic: cannot read cells/gdc.tcl} {}}

test logic_layout-2.4 {missing pfd.tcl fails} -setup {
    set folder [copy_project no_pfd]
    file delete [file join $folder lib montage pfd.tcl]
} -body {
    lassign [generate $folder] status last left
    list $status [string match {logic: cannot read */lib/montage/pfd.tcl} $last] $left
} -result {1 1 {}}

file delete -force $scratch
cleanupTests
