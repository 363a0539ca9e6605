# ----------------------------------------------------------------------------
# util.tcl  Errors, numbers, options and file output
# ----------------------------------------------------------------------------
namespace eval ::montage {}

proc ::montage::fail {argument reason} {
    return -code error -errorcode [list MONTAGE $argument] "$argument: $reason"
}

# ----------------------------------------------------------------------------
# Engineering numbers
# ----------------------------------------------------------------------------
# SPICE suffixes, with the unit letter allowed after them (312.5ps, 1.2V).
proc ::montage::parse_number {argument text} {
    set suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?([a-z]*)$} \
            $lower -> mantissa suffix unit]} {
        fail $argument "'$text' is not a number"
    }
    if {$unit ni {"" s v a f hz}} {
        fail $argument "'$text' has an unknown unit '$unit'"
    }
    set scale 1.0
    if {$suffix ne ""} { set scale [dict get $suffixes $suffix] }
    return [expr {double($mantissa) * $scale}]
}

proc ::montage::parse_positive {argument text} {
    set value [parse_number $argument $text]
    if {$value <= 0} { fail $argument "'$text' must be positive" }
    return $value
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------
# Returns a dict of the given options over the defaults; every option named
# must be known, and each takes one value.
proc ::montage::parse_options {command defaults arguments} {
    set options $defaults
    if {[llength $arguments] % 2} {
        fail $command "options come in pairs; got '[join $arguments { }]'"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            fail $command "unknown option '$name'; known: [join [dict keys $defaults] {, }]"
        }
        dict set options $name $value
    }
    return $options
}

# ----------------------------------------------------------------------------
# File output
# ----------------------------------------------------------------------------
# Every file of a command is written only once all of them are ready, each
# through a temporary name, so a failed command leaves nothing behind.
proc ::montage::write_files {files} {
    set staged {}
    foreach {path text} $files {
        file mkdir [file dirname $path]
        set temporary $path.tmp[pid]
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        lappend staged $temporary $path
    }
    foreach {temporary path} $staged {
        file rename -force $temporary $path
    }
}

# Text of a file written as a Tcl dict under a comment header, without its
# comment lines, ready to parse as a dict without evaluating it
proc ::montage::uncommented {text} {
    set body {}
    foreach line [split $text \n] {
        if {[string match {#*} [string trimleft $line]]} { continue }
        append body $line \n
    }
    return $body
}

proc ::montage::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::montage::format_si {value unit {digits 4}} {
    if {$value == 0} { return "0 $unit" }
    foreach {scale prefix} {1e12 T 1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {abs($value) >= $scale * 0.9995} { break }
    }
    return "[format %.${digits}g [expr {$value / $scale}]] $prefix$unit"
}

# Row of a corner in a prediction table written by size cell or size dll,
# as a dict of column and value. who names the command in the messages, and
# missing is what to say when the file is absent.
proc ::montage::prediction_row {who path corner missing} {
    if {![file readable $path]} {
        fail $who $missing
    }
    set header {}
    foreach line [split [read_text $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [split $line ,]
        if {$header eq ""} { set header $fields; continue }
        if {[llength $fields] != [llength $header]} {
            fail $who "'$path' has a row of [llength $fields] fields against [llength $header] columns"
        }
        if {[lindex $fields 0] ne $corner} { continue }
        set row {}
        foreach key $header value $fields { dict set row $key $value }
        return $row
    }
    fail $who "'$path' has no row for corner $corner"
}

