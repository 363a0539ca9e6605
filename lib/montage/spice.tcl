# ----------------------------------------------------------------------------
# spice.tcl  ngspice batch runner and measure parser
# ----------------------------------------------------------------------------
namespace eval ::montage::spice {
    # Text in stdout or stderr that marks a run as failed whatever its exit code.
    variable failure_patterns {
        {\yerror\y}
        {could not find}
        {singular matrix}
        {timestep too small}
        {\yfatal\y}
    }

    variable batches 0
    variable state
}

proc ::montage::spice::default_jobs {} {
    set cores 1
    if {![catch {exec nproc} count] && [string is integer -strict $count]} {
        set cores $count
    }
    return [expr {max(1, $cores - 1)}]
}

# ----------------------------------------------------------------------------
# Batch runner
# ----------------------------------------------------------------------------
proc ::montage::spice::run_batch {rundir jobs args} {
    variable batches
    variable state

    set options [::montage::parse_options run_batch \
        [dict create -jobs [default_jobs] -kit ihp-sg13g2] $args]
    set slots [dict get $options -jobs]
    if {![string is integer -strict $slots] || $slots < 1} {
        ::montage::fail -jobs "'$slots' must be a whole number of at least 1"
    }
    if {[catch {dict size $jobs}]} {
        ::montage::fail run_batch "jobs must be a dict of name and deck text"
    }
    set kit [::montage::kit::get [dict get $options -kit]]
    set spiceinit [file join [file dirname [dict get $kit models]] .spiceinit]
    if {![file readable $spiceinit]} {
        ::montage::fail -kit "no ngspice start-up file at $spiceinit"
    }
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        ::montage::fail run_batch "ngspice is not on the PATH"
    }

    # Job folders
    set rundir [file normalize $rundir]
    set init [::montage::read_text $spiceinit]
    append init "\n* One thread per run; the batch runner provides the parallelism.\nset num_threads=1\n"
    foreach {name deck} $jobs {
        if {![regexp {^[A-Za-z0-9_.-]+$} $name] || $name in {. ..}} {
            ::montage::fail run_batch "job name '$name' is not a plain folder name"
        }
        set folder [file join $rundir $name]
        file delete -force $folder
        file mkdir $folder
        foreach {file text} [list deck.sp $deck .spiceinit $init] {
            set channel [open [file join $folder $file] w]
            puts -nonewline $channel $text
            close $channel
        }
    }

    # Run with at most the given number of ngspice processes alive
    set batch [incr batches]
    set state($batch,running) 0
    set queue [dict keys $jobs]
    set results {}
    set command [list {*}[auto_execok env] OMP_NUM_THREADS=1 PDK=[dict get $kit folder] \
        {*}$ngspice -b deck.sp]
    set here [pwd]
    while {[llength $queue] || $state($batch,running)} {
        while {[llength $queue] && $state($batch,running) < $slots} {
            set queue [lassign $queue name]
            set folder [file join $rundir $name]

            # The child inherits the working directory at the fork, so the
            # change of folder lasts only for the open.
            cd $folder
            set failed [catch {
                open |[list {*}$command 2> [file join $folder stderr.txt] < /dev/null] r
            } channel]
            cd $here
            if {$failed} {
                dict set results $name [dict create status fail exit -1 output "" \
                    reason "ngspice did not start: $channel" folder $folder]
                continue
            }
            fconfigure $channel -blocking 0 -translation auto
            set state($batch,$name) ""
            incr state($batch,running)
            fileevent $channel readable [list ::montage::spice::collect $batch $name $channel]
        }
        if {$state($batch,running)} {
            vwait ::montage::spice::state($batch,running)
        }
        foreach key [array names state $batch,done,*] {
            set name [string range $key [string length $batch,done,] end]
            dict set results $name [judge $rundir $name $state($key) $state($batch,$name)]
            unset state($key) state($batch,$name)
        }
    }
    unset state($batch,running)

    # Results in the order of the jobs
    set ordered {}
    foreach name [dict keys $jobs] {
        dict set ordered $name [dict get $results $name]
    }
    return $ordered
}

proc ::montage::spice::collect {batch name channel} {
    variable state
    append state($batch,$name) [read $channel]
    if {![eof $channel]} { return }

    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set errorcode [dict get $options -errorcode]
        switch -- [lindex $errorcode 0] {
            CHILDSTATUS { set code [lindex $errorcode 2] }
            CHILDKILLED { set code "killed [lindex $errorcode 2]" }
            default     { set code "error $message" }
        }
    }
    set state($batch,done,$name) $code
    incr state($batch,running) -1
}

proc ::montage::spice::judge {rundir name code output} {
    variable failure_patterns
    set folder [file join $rundir $name]
    set channel [open [file join $folder stdout.txt] w]
    puts -nonewline $channel $output
    close $channel
    set errors [::montage::read_text [file join $folder stderr.txt]]

    set result [dict create status ok exit $code output $output reason "" folder $folder]
    if {$code ne "0"} {
        dict set result status fail
        dict set result reason "ngspice exit $code"
    }
    foreach pattern $failure_patterns {
        foreach text [list $output [recovered $errors]] {
            if {[regexp -nocase -line "^.*(?:$pattern).*$" $text line]} {
                dict set result status fail
                dict set result reason [string trim $line]
                return $result
            }
        }
    }
    return $result
}

# ngspice's messages less the singular-matrix warnings of an operating
# point that gmin or source stepping then solved: the warning comes from a
# step that the stepping replaces, and a stepping that does not complete
# stays in the text, as does a singular matrix after the operating point.
proc ::montage::spice::recovered {errors} {
    set kept {}
    set pending {}
    foreach line [split $errors \n] {
        if {[regexp -nocase {singular matrix} $line]} {
            lappend pending $line
            continue
        }
        if {[llength $pending] && [regexp -nocase {(gmin|source) stepping completed} $line]} {
            set pending {}
        }
        lappend kept $line
    }
    return [join [concat $kept $pending] \n]
}

# ----------------------------------------------------------------------------
# Measure parser
# ----------------------------------------------------------------------------
# Lines of the form "name = value", as .meas and print write them; .meas may
# add targ= and trig= (or from= and to=) figures after the value.
proc ::montage::spice::measures {text} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest]} {
            continue
        }
        set name [string tolower $name]

        # ngspice closes a batch run with its memory use (Stack = 0 bytes.).
        if {[regexp "^\\s*$number\\s+(?:bytes|kB|MB)\\.?\\s*$" $rest]} {
            continue
        }
        if {![regexp "^\\s*($number)((?:\\s+(?:targ|trig|from|to|at)\\s*=\\s*$number)*)\\s*$" \
                $rest -> value]} {
            ::montage::fail measures "cannot read measure line '[string trim $line]'"
        }
        if {[dict exists $values $name]} {
            ::montage::fail measures "measure '$name' appears twice"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# Values of the named measures, each of which must be present.
proc ::montage::spice::require {text names} {
    set values [measures $text]
    set found {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $values $key]} {
            ::montage::fail measures "measure '$name' is missing"
        }
        dict set found $name [dict get $values $key]
    }
    return $found
}
