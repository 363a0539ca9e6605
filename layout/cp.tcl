# ----------------------------------------------------------------------------
# cp.tcl  Magic generator of the charge pump
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cp.tcl </dev/null

source [file join [file dirname [info script]] common.tcl]

namespace eval ::cp {
    namespace path {::tcl::mathop ::tcl::mathfunc ::layout}

    variable library [file join [file dirname [info script]] .. lib montage]
    variable output  build/gds/cp.gds
    variable partial build/gds/cp_partial.gds
    variable ports   {UP UPB DN DNB RESETB VCP VCTRL VDD VSS}

    # Device rows, left to right. Matched pairs stand side by side. The
    # NMOS devices of `end` stand right of both rows, as high as they allow.
    variable rows {
        pmos {MPUPX MPUP MPUPD MPSRC MPREF MPREFS MPBIAS MPRST1 MPRST2 MPOA MPLA MPLB MPOB}
        nmos {MNDNX MNDN MNDND MNSNK MNREF MNREFS MNM MNO MNBIAS MNTAIL MNINP MNINM MNGRD}
    }
    variable end {MNHOLD}

    # The two gates of a switch pair must couple equally onto the source or
    # sink drain, or every pulse leaves charge on VCTRL. The drains take the
    # outermost tracks, and each dummy stands level with its switch, with
    # its gate via in its lane like the switch's.
    variable outer    {src high snk low}
    variable switches {MPUP MPUPD MPUPX MNDN MNDND MNDNX}
    variable level    {MPUPX MPUP MNDNX MNDN}

    # Layout rules in um
    set ::layout::rule {
        grid        0.005
        act_space   0.21
        act_cont    0.07
        cont        0.16
        gate_cont   0.11
        m1_space    0.18
        m1_width    0.16
        m1_wide     0.22
        m1_area     0.09
        nw_act      0.31
        nw_tap      0.24
        psd_nact    0.18
        psd_pact    0.18
        psd_gate    0.30
        psd_tap     0.03
        via         0.20
        via_end     0.045
        metal_space 0.21
        metal_width 0.20
        metal_area  0.144
    }

    # Cell dimensions in um
    set ::layout::size {
        finger      2.00
        edge        0.31
        tap         0.30
        column      0.26
        track_step  0.05
        passes      400
        choices     6
    }
}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
proc ::cp::read_devices {} {
    variable library
    foreach file {util.tcl cellfile.tcl cp.tcl} {
        set path [file join $library $file]
        if {![file readable $path]} {
            error "cannot read $path"
        }
        source $path
    }
    set devices [::montage::cp::devices]
    variable rows
    variable end
    set placed [concat {*}[dict values $rows] $end]
    foreach name [dict keys $devices] {
        if {$name ni $placed} {
            error "device $name has no place in the rows"
        }
    }
    dict for {model names} [dict merge $rows [list end $end]] {
        if {$model eq "end"} { set model nmos }
        foreach name $names {
            if {![dict exists $devices $name]} {
                error "device $name is not in the pump"
            }
            set info [dict get $devices $name]
            if {[dict get $info model] ne $model} {
                error "device $name is [dict get $info model], its row holds $model"
            }
            foreach key {w l} least {0.15 0.13} {
                set value [dict get $info $key]
                if {![string is double -strict $value] || $value < $least - 1e-9} {
                    error "device $name has $key '$value', below $least um or not a number"
                }
            }
            if {abs([dict get $info l] / 0.01 - round([dict get $info l] / 0.01)) > 1e-6} {
                error "device $name has L = [dict get $info l] um, off the 10 nm grid"
            }
        }
    }
    return $devices
}

# Fewest fingers that keep each finger within the row height and on the
# 10 nm grid, which the kit's generator needs to centre the device.
proc ::cp::fingers {width limit} {
    for {set count 1} {$count <= 16} {incr count} {
        set finger [expr {$width / $count}]
        if {$finger > $limit + 1e-6} { continue }
        if {abs($finger / 0.01 - round($finger / 0.01)) < 1e-6 && $finger >= 0.15 - 1e-9} {
            return $count
        }
    }
    error "W = $width um folds into no fingers of at most $limit um on the 10 nm grid"
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Shapes of a generated device in its own coordinates. The gate contacts
# lie on top of an NMOS and under a PMOS, facing the middle of the cell.
proc ::cp::generate {model width length count} {
    set top [expr {$model eq "nmos"}]
    set finger [format %.3f [expr {$width / $count}]]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$model w $finger l $length nf $count m 1 \
        topc $top botc [expr {!$top}] guard 0 viasrc 0 viadrn 0 viagate 0 doports 0]
    load $cell
    set type [string index $model 0]
    select top cell
    set shape [dict create cell $cell bounds [box values] fingers $count]
    return [dict merge $shape [layer_boxes [list active ${type}diff,${type}dc,${type}fet pc pc \
        poly poly,${type}fet]]]
}

# Heights of a generated device's parts: its active, and the reach of its
# gate strip with the via pad and of its poly beyond the active
proc ::cp::measure {shape model pad} {
    lassign [dict get $shape active] ax0 ay0 ax1 ay1
    lassign [dict get $shape pc] x0 py0 x1 py1
    lassign [dict get $shape poly] x0 qy0 x1 qy1
    if {$model eq "nmos"} {
        set lift [max [- $py0 $ay1] [- [rule m1_space] [rule act_cont]]]
        set poly [- $ay0 $qy0]
    } else {
        set lift [max [- $ay0 $py1] [- [rule m1_space] [rule act_cont]]]
        set poly [- $qy1 $ay1]
    }
    return [list [- $ay1 $ay0] [- $ax1 $ax0] $lift [+ $lift $pad] $poly]
}

# Place a device with the lower left of its active on (x, y) and return
# its diffusion columns, gate centres and extents in the parent.
proc ::cp::place {shape x y} {
    lassign [dict get $shape bounds] bx0 by0 bx1 by1
    lassign [dict get $shape active] ax0 ay0 ax1 ay1
    set dx [snap [- $x $ax0]]
    set dy [snap [- $y $ay0]]
    box values [+ $bx0 $dx] [+ $by0 $dy] [+ $bx0 $dx] [+ $by0 $dy]
    getcell [dict get $shape cell]
    set count [dict get $shape fingers]
    set inset [expr {[rule act_cont] + [rule cont] / 2.0}]
    set pitch [expr {($ax1 - $ax0 - 2 * $inset) / $count}]
    set first [expr {$ax0 + $dx + $inset}]
    set columns {}
    set gates {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend columns [snap [expr {$first + $i * $pitch}]]
        if {$i < $count} { lappend gates [snap [expr {$first + ($i + 0.5) * $pitch}]] }
    }
    lassign [dict get $shape pc] px0 py0 px1 py1
    lassign [dict get $shape poly] qx0 qy0 qx1 qy1
    return [dict create \
        active [list [+ $ax0 $dx] [+ $ay0 $dy] [+ $ax1 $dx] [+ $ay1 $dy]] \
        pc [list [+ $py0 $dy] [+ $py1 $dy]] poly [list [+ $qy0 $dy] [+ $qy1 $dy]] \
        columns $columns gates $gates]
}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# Every terminal is lifted by Via1 to a vertical Metal2 stub, and the stubs
# of a net meet on a horizontal Metal3 track. A track is taken at the
# nearest height at which neither it nor its stubs come within the metal
# spacing of another net's.
proc ::cp::clash {rect others {own {}}} {
    lassign $rect x0 y0 x1 y1
    set gap [- [rule metal_space] 1e-6]
    foreach other $others {
        lassign $other ox0 oy0 ox1 oy1
        if {$x0 < $ox1 + $gap && $ox0 < $x1 + $gap && $y0 < $oy1 + $gap && $oy0 < $y1 + $gap} {
            return 1
        }
    }

    # Shapes of the same net must touch or keep the spacing
    foreach other $own {
        lassign $other ox0 oy0 ox1 oy1
        set near [expr {$x0 < $ox1 + $gap && $ox0 < $x1 + $gap && $y0 < $oy1 + $gap && $oy0 < $y1 + $gap}]
        set touch [expr {$x0 <= $ox1 && $ox0 <= $x1 && $y0 <= $oy1 && $oy0 <= $y1}]
        if {$near && !$touch} {
            return 1
        }
    }
    return 0
}

# Metal rectangle along one axis around a via span, stretched about its
# middle to the least area
proc ::cp::strip {across from to vertical} {
    set half [/ [rule metal_width] 2.0]
    set reach [+ [/ [rule via] 2.0] [rule via_end]]
    set low [- [min $from $to] $reach]
    set high [+ [max $from $to] $reach]
    set least [/ [rule metal_area] [rule metal_width]]
    if {$high - $low < $least} {
        variable bounds
        set ceiling [lindex $bounds [expr {$vertical ? 1 : 0}]]
        set middle [/ [+ $low $high] 2.0]
        set middle [min [max $middle [/ $least 2.0]] [- $ceiling [/ $least 2.0]]]
        set low [- $middle [/ $least 2.0]]
        set high [+ $middle [/ $least 2.0]]
    }
    set low [snap_down $low]
    set high [snap_up $high]
    if {$vertical} {
        return [list [snap [- $across $half]] $low [snap [+ $across $half]] $high]
    }
    return [list $low [snap [- $across $half]] $high [snap [+ $across $half]]]
}

# Tracks of one group of terminals, nearest first: each as its height,
# stubs, vias and the x of the stubs. A via is {x access track strip},
# where strip is the gate strip that a gate via stands on.
proc ::cp::tracks_for {terminals tracks metal2 metal3 own limit skip {prefer ""}} {
    set xs {}
    foreach terminal $terminals {
        lappend xs {*}[lindex $terminal 1]
    }
    set centre [expr {([min {*}$xs] + [max {*}$xs]) / 2.0}]

    set ranked {}
    foreach y $tracks {
        set cost 0.0
        foreach terminal $terminals {
            lassign $terminal kind options low high
            set cost [+ $cost [max 0 [- $low $y] [- $y $high]]]
        }
        switch -- $prefer {
            high { set cost [- $y] }
            low  { set cost $y }
        }
        lappend ranked [list $cost $y]
    }
    set results {}
    foreach candidate [lsort -real -index 0 $ranked] {
        set y [lindex $candidate 1]
        set stubs {}
        set vias {}
        set reached {}
        set failed 0
        foreach terminal $terminals {
            lassign $terminal kind options low high
            set access [snap [min [max $y $low] $high]]
            set found 0
            foreach x [lsort -real -command [list ::cp::closer $centre] $options] {
                set rect [strip $x $access $y 1]
                if {![clash $rect $metal2 [concat $own $stubs]]} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                set failed 1
                break
            }
            lappend stubs $rect
            lappend vias [list $x $access $y [lindex $terminal 4]]
            lappend reached $x
        }
        if {$failed} { continue }
        if {[clash [strip $y [min {*}$reached] [max {*}$reached] 0] $metal3]} { continue }
        if {rand() < $skip} { continue }
        lappend results [list $y $stubs $vias $reached]
        if {[llength $results] >= $limit} { break }
    }
    return $results
}

# Route a net on one track, or else on a lower and an upper track, for the
# terminals below and above the middle of the cell, joined by a Metal2
# bridge wherever one fits. Returns the stubs and bridges, the vias and the
# tracks.
proc ::cp::route {net terminals tracks metal2 metal3 middle skip} {
    variable outer
    set prefer [expr {[dict exists $outer $net] ? [dict get $outer $net] : ""}]
    set single [tracks_for $terminals $tracks $metal2 $metal3 {} 1 $skip $prefer]
    if {[llength $single]} {
        lassign [lindex $single 0] y stubs vias reached
        return [list $stubs $vias [list [strip $y [min {*}$reached] [max {*}$reached] 0]]]
    }

    set lower {}
    set upper {}
    foreach terminal $terminals {
        lassign $terminal kind options low high
        if {($low + $high) / 2.0 < $middle} {
            lappend lower $terminal
        } else {
            lappend upper $terminal
        }
    }
    if {![llength $lower] || ![llength $upper]} {
        error "net $net finds no free track"
    }
    set step [dimension track_step]
    set space [rule metal_space]
    foreach below [tracks_for $lower $tracks $metal2 $metal3 {} [dimension choices] $skip] {
        lassign $below y0 stubs0 vias0 reached0
        foreach above [tracks_for $upper $tracks $metal2 $metal3 $stubs0 [dimension choices] $skip] {
            lassign $above y1 stubs1 vias1 reached1
            if {abs($y1 - $y0) < [rule metal_width] + $space} { continue }
            set from [min [min {*}$reached0] [min {*}$reached1]]
            set to [max [max {*}$reached0] [max {*}$reached1]]
            set middle_x [/ [+ $from $to] 2.0]
            set options {}
            for {set x $from} {$x <= $to + 1e-6} {set x [+ $x $step]} {
                lappend options [snap $x]
            }
            set own [concat $stubs0 $stubs1]
            foreach x [lsort -real -command [list ::cp::closer $middle_x] $options] {
                set bridge [strip $x $y0 $y1 1]
                if {[clash $bridge $metal2 $own]} { continue }
                set track0 [strip $y0 [min $x {*}$reached0] [max $x {*}$reached0] 0]
                set track1 [strip $y1 [min $x {*}$reached1] [max $x {*}$reached1] 0]
                if {[clash $track0 $metal3] || [clash $track1 $metal3]} { continue }
                return [list [concat $own [list $bridge]] \
                    [concat $vias0 $vias1 [list [list $x {} $y0] [list $x {} $y1]]] [list $track0 $track1]]
            }
        }
    }
    error "net $net finds no free track"
}

proc ::cp::closer {centre a b} {
    set da [abs [- $a $centre]]
    set db [abs [- $b $centre]]
    return [expr {$da < $db ? -1 : ($da > $db ? 1 : 0)}]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
proc ::cp::build {} {
    variable rows
    variable switches
    variable level
    variable end
    variable ports
    variable output
    variable partial

    set devices [read_devices]
    set half_via [/ [rule via] 2.0]
    set pad [+ [rule via] [* 2 [rule via_end]]]
    set half_column [/ [dimension column] 2.0]
    set edge [dimension edge]

    # Devices of the rows
    load cp_parts -silent
    dict for {model names} $rows {
        foreach name $names {
            set info [dict get $devices $name]
            set count [fingers [dict get $info w] [dimension finger]]
            set shape($name) [generate $model [dict get $info w] [dict get $info l] $count]
            lassign [measure $shape($name) $model $pad] tall($name) long($name) lift($name) \
                gate_reach($name) poly_reach($name)
        }
    }
    set nmos [dict get $rows nmos]
    set pmos [dict get $rows pmos]

    # Rows, from the VSS edge up. The tap strips keep their pSD clear of
    # the gate ends and the actives (pSD.i, pSD.j).
    set tap [dimension tap]
    set margin [rule psd_tap]
    set vss_top [+ $margin $tap $margin]
    set n_base 0.0
    foreach name $nmos {
        set n_base [max $n_base [+ $vss_top [rule psd_nact]] [+ $vss_top [rule psd_gate] $poly_reach($name)]]
    }

    # Room for a Metal1 strap between the columns and a rail
    set strap [expr {[rule m1_wide] + [rule m1_width] + [rule m1_space] - [rule act_cont]}]
    set n_base [snap_up [max $n_base [+ $vss_top $strap]]]
    set n_top 0.0
    set n_pads 0.0
    foreach name $nmos {
        set n_top [max $n_top [+ $n_base $tall($name)]]
        set n_pads [max $n_pads [+ $n_base $tall($name) $gate_reach($name)]]
    }
    set well [snap_up [+ $n_top [rule nw_act]]]
    set p_top 0.0
    foreach name $pmos {
        set bottom [max [+ $well [rule nw_act]] [+ $n_pads [rule m1_space] $gate_reach($name)]]
        set p_top [max $p_top [+ $bottom $tall($name)]]
    }
    set p_top [snap_up $p_top]
    set p_poly 0.0
    foreach name $pmos {
        set p_poly [max $p_poly $poly_reach($name)]
    }
    set ntap_bottom [snap_up [+ [max [+ $p_top [rule psd_pact]] [+ $p_top $p_poly [rule psd_gate]] \
        [+ $p_top $strap]] $margin]]
    set ntap_top [+ $ntap_bottom $tap]
    set height [snap_up [+ $ntap_top [rule nw_tap]]]
    set vdd_bottom [- $ntap_bottom $margin]

    # Devices at the end, folded to the height under the VDD rail
    set room [- $vdd_bottom [rule m1_space] [max {*}[lmap name $nmos {set gate_reach($name)}]] $n_base]
    foreach name $end {
        set info [dict get $devices $name]
        set count [fingers [dict get $info w] [snap_down $room]]
        set shape($name) [generate nmos [dict get $info w] [dict get $info l] $count]
        lassign [measure $shape($name) nmos $pad] tall($name) long($name) lift($name) \
            gate_reach($name) poly_reach($name)
        if {$n_base + $tall($name) + $gate_reach($name) > $vdd_bottom - [rule m1_space] + 1e-6} {
            error "device $name does not fit under the VDD rail"
        }
    }
    load cp_parts
    units microns
    box values 0 0 0 0

    # Devices in their rows, one active spacing apart. A short gate lies
    # too close to its diffusion columns for a stub of its own, so the
    # device gets a lane on its right, where its gate via can stand clear.
    set lane [snap_up [expr {[rule metal_width] + [rule metal_space] - [rule act_cont] - [rule cont] / 2.0 + \
        $pad / 2.0 + [rule m1_space]}]]
    foreach {model names} [list pmos $pmos nmos $nmos end $end] {
        if {$model eq "end"} {
            set x [max $x [+ $well_right [rule nw_act]]]
        } else {
            set x $edge
        }
        foreach name $names {
            if {[dict exists $level $name]} {
                set twin [dict get $level $name]
            } else {
                set twin $name
            }
            if {$model eq "pmos"} {
                set y [- $p_top $tall($twin)]
            } else {
                set y [+ $n_base [- $tall($twin) $tall($name)]]
            }
            set placed($name) [place $shape($name) $x $y]
            set gate_end($name) [- [+ $x $long($name)] [/ $pad 2.0]]
            set length [dict get $devices $name l]
            if {($length + 2 * [rule gate_cont] + [rule cont]) / 2.0 < [rule metal_width] + [rule metal_space]} {
                set gate_end($name) [+ $x $long($name) $lane [- [rule m1_space]] [- [/ $pad 2.0]]]
                set x [+ $x $long($name) $lane]
            } else {
                set x [+ $x $long($name) [rule act_space]]
            }
            set right [lindex [dict get $placed($name) active] 2]
        }
        if {$model eq "pmos"} {
            set well_right [snap_up [+ $right [rule nw_act]]]
        }
    }
    set width [snap_up [+ [- $x [rule act_space]] $edge]]
    if {![llength $end]} {
        set well_right $width
    }
    variable bounds [list $width $height]

    # Wells, tap strips and rails
    paint_box nwell 0 $well $well_right $height
    paint_box m1 0 0 $width $vss_top
    paint_box psd $margin $margin [- $width $margin] [+ $margin $tap]
    paint_box psc [+ $margin [rule act_cont]] [- $vss_top $margin [rule act_cont] [rule cont]] \
        [- $width $margin [rule act_cont]] [- $vss_top $margin [rule act_cont]]
    set inset [rule nw_tap]
    paint_box m1 0 $vdd_bottom $width $height
    paint_box nsd $inset $ntap_bottom [- $well_right $inset] $ntap_top
    paint_box nsc [+ $inset [rule act_cont]] [+ $ntap_bottom [rule act_cont]] \
        [- $well_right $inset [rule act_cont]] [+ $ntap_bottom [rule act_cont] [rule cont]]

    # Terminals. Supply columns run in Metal1 to their rail, the others are
    # stretched away from the gates to hold a Via1 and the Metal1 area.
    set least_column [max [+ [rule via] [* 2 [rule via_end]]] [/ [rule m1_area] [dimension column]]]
    set least_column [snap_up $least_column]
    set terminals [dict create]
    foreach name [concat $nmos $pmos $end] {
        set info [dict get $devices $name]
        set n_type [expr {[dict get $info model] eq "nmos"}]
        set supply [expr {$n_type ? "VSS" : "VDD"}]
        set even [dict get $info s]
        set odd [dict get $info d]
        if {$odd eq $supply && $even ne $supply} {
            lassign [list $odd $even] even odd
        }
        foreach net [list $even $odd] {
            if {$net in {VDD VSS} && $net ne $supply} {
                error "device $name has a diffusion on $net"
            }
        }
        lassign [dict get $placed($name) active] ax0 ay0 ax1 ay1
        set low [+ $ay0 [rule act_cont]]
        set high [- $ay1 [rule act_cont]]

        # A diffusion net without a supply beside it is strapped in Metal1
        # beyond the active, away from the gates, and lifted once.
        set columns [dict get $placed($name) columns]
        set strapped ""
        if {$even ne $supply && $odd ne $supply && ($odd eq $even || $high - $low >= $least_column)} {
            set strapped $even
            set members {}
            foreach column $columns {
                if {$even eq $odd || [llength $members] * 2 == [lsearch $columns $column]} {
                    lappend members $column
                }
            }
            if {$n_type} {
                set strap_high [snap_down [- $low [rule m1_space]]]
                set strap_low [- $strap_high [rule m1_width]]
                set reach_low $strap_low
                set reach_high $high
            } else {
                set strap_low [snap_up [+ $high [rule m1_space]]]
                set strap_high [+ $strap_low [rule m1_width]]
                set reach_low $low
                set reach_high $strap_high
            }
            foreach column $members {
                paint_box m1 [- $column $half_column] $reach_low [+ $column $half_column] $reach_high
            }
            paint_box m1 [lindex $members 0] $strap_low [lindex $members end] $strap_high
            set reach [+ $half_via [rule via_end]]
            dict lappend terminals $even [list column $members \
                [snap_up [+ $reach_low $reach]] [snap_down [- $reach_high $reach]]]
        }

        set index 0
        foreach column $columns {
            set net [expr {$index % 2 ? $odd : $even}]
            incr index
            if {$net eq $strapped} { continue }
            set x0 [- $column $half_column]
            set x1 [+ $column $half_column]
            if {$net eq $supply} {
                if {$n_type} {
                    paint_box m1 $x0 [- $vss_top 0.01] $x1 $high
                } else {
                    paint_box m1 $x0 $low $x1 [+ $vdd_bottom 0.01]
                }
                continue
            }
            set column_low $low
            set column_high $high
            if {$high - $low < $least_column} {
                if {$n_type} {
                    set column_low [snap_down [- $high $least_column]]
                } else {
                    set column_high [snap_up [+ $low $least_column]]
                }
                paint_box m1 $x0 $column_low $x1 $column_high
            }
            set reach [+ $half_via [rule via_end]]
            dict lappend terminals $net [list column [list $column] \
                [snap_up [+ $column_low $reach]] [snap_down [- $column_high $reach]]]
        }

        # Gate contacts joined in Metal1, with a Via1 pad beyond them. On a
        # dogbone device the contacts lie nearer the diffusion columns, so
        # the strip is lifted to the Metal1 spacing and still overlaps them.
        lassign [dict get $placed($name) pc] py0 py1
        set strip_height [max [- $py1 $py0] [rule m1_width]]
        if {$n_type} {
            set py0 [+ $ay1 $lift($name)]
            set py1 [+ $py0 $strip_height]
            set pad_y [+ $py0 [/ $pad 2.0]]
        } else {
            set py1 [- $ay0 $lift($name)]
            set py0 [- $py1 $strip_height]
            set pad_y [- $py1 [/ $pad 2.0]]
        }
        set options {}
        set step [dimension track_step]
        for {set x [snap_down $gate_end($name)]} {$x >= $ax0 + $pad / 2.0 - 1e-6} {set x [- $x $step]} {
            set options [linsert $options 0 [snap $x]]
        }
        set strip [list [lindex $options 0] $py0 [lindex $options end] $py1]
        if {$name in $switches} {
            set options [lrange $options end end]
        }
        dict lappend terminals [dict get $info g] [list gate $options $pad_y $pad_y $strip]
    }

    # Supplies on gates reach their rail through a Via1 on the rail
    foreach {net rail_y} [list VSS [/ $vss_top 2.0] VDD [/ [+ $vdd_bottom $height] 2.0]] {
        if {![dict exists $terminals $net]} { continue }
        set options {}
        foreach terminal [dict get $terminals $net] {
            set x [lindex $terminal 1 0]
            for {set k 0} {$k <= 40} {incr k} {
                foreach sign {1 -1} {
                    set candidate [snap [+ $x [* $sign $k [dimension track_step]]]]
                    if {$candidate > $edge && $candidate < $width - $edge} {
                        lappend options $candidate
                    }
                }
            }
        }
        dict lappend terminals $net [list rail [lsort -unique -real $options] $rail_y $rail_y]
    }

    # Tracks, nets with the most terminals first
    set tracks {}
    set step [dimension track_step]
    for {set y [+ $pad 0.0]} {$y < $height - $pad} {set y [+ $y $step]} {
        lappend tracks [snap $y]
    }
    set order [lmap entry [lsort -integer -decreasing -index 0 \
        [lmap net [dict keys $terminals] {list [llength [dict get $terminals $net]] $net}]] {lindex $entry 1}]

    # A net that finds no track is moved to the front and all are routed
    # again. After the first passes the others are shuffled and some free
    # tracks are passed over at random, from a fixed seed, so that a build
    # is repeatable.
    set middle $well
    expr {srand(1)}
    set skip 0.0
    for {set pass 1} {1} {incr pass} {
        array unset routed
        set metal2 {}
        set metal3 {}
        set stuck ""
        foreach net $order {
            if {[catch {route $net [dict get $terminals $net] $tracks $metal2 $metal3 $middle $skip} result]} {
                set stuck $net
                break
            }
            lassign $result stubs vias lines
            lappend metal2 {*}$stubs
            lappend metal3 {*}$lines
            set routed($net) $result
        }
        if {$stuck eq ""} { break }
        if {$pass >= [dimension passes]} {
            error "net $stuck finds no free track"
        }
        set rest [lsearch -all -inline -not -exact $order $stuck]
        if {$pass > [llength $order]} {
            set rest [lmap entry [lsort -real -index 0 [lmap net $rest {list [expr {rand()}] $net}]] {lindex $entry 1}]
            set skip 0.3
        }
        set order [linsert $rest 0 $stuck]
    }

    # Paint the routes, with a Metal1 pad under each gate via
    set half_pad [/ $pad 2.0]
    foreach net [array names routed] {
        lassign $routed($net) stubs vias lines
        foreach rect $stubs {
            box values {*}$rect
            paint m2
        }
        foreach rect $lines {
            box values {*}$rect
            paint m3
        }
        foreach via $vias {
            lassign $via x access y strip
            paint_square via2 $x $y [rule via]
            if {$access eq ""} { continue }
            paint_square via1 $x $access [rule via]
            if {$strip ne ""} {
                paint_box m1 {*}$strip
                paint_box m1 [- $x $half_pad] [- $access $half_pad] [+ $x $half_pad] [+ $access $half_pad]
            }
        }
    }

    # Flatten, so that implants are drawn over the merged devices
    select top cell
    flatten cp
    load cp
    units microns

    # Ports: signals at the left end of their tracks, supplies on the rails
    set label_at [dict create]
    foreach net $ports {
        if {$net eq "VSS"} {
            dict set label_at $net [list 0 0 0.2 $vss_top m1]
        } elseif {$net eq "VDD"} {
            dict set label_at $net [list 0 $vdd_bottom 0.2 $height m1]
        } else {
            if {![info exists routed($net)]} {
                error "port $net has no terminal"
            }
            lassign [lindex $routed($net) 2 0] x0 y0 x1 y1
            dict set label_at $net [list $x0 $y0 [+ $x0 0.2] $y1 m3]
        }
    }
    label_ports $label_at $ports

    # Outline
    fix_outline $width $height

    # GDS
    write_gds $output $partial
    puts [format "cp: %.3f x %.3f um, %.2f um2, written to %s" $width $height \
        [expr {$width * $height}] $output]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
::layout::main cp ::cp::build $::cp::output $::cp::partial
