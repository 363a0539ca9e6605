# ----------------------------------------------------------------------------
# drawn.tcl  Drawn and extracted gdc for any size
# ----------------------------------------------------------------------------
namespace eval ::montage::drawn {
    # Port order of the xschem netlist, which the extraction keeps
    variable ports {IN EN VCN VCP VDD VSS OUT}
}

# Draws a cell (gdc at the given sizes, or tbuf) with its generator under
# layout/ in a scratch project under folder, extracts it with signoff, and
# returns the extracted netlist text.
proc ::montage::drawn::extract {kit cell sizes folder} {
    variable ports
    foreach tool {magic signoff} {
        if {[auto_execok $tool] eq ""} {
            ::montage::fail characterise "$tool is not on the PATH; the delay sweep draws and extracts every size"
        }
    }
    set folder [file normalize $folder]
    file delete -force $folder
    set config [join [list \
        {kind = "analog"} \
        {kit  = "ihp-sg13g2"} \
        {[library]} \
        "cells     = \[\"$cell\"\]" \
        {layout    = "build/gds/{cell}.gds"} \
        {schematic = "build/xschem/{cell}.spice"}] \n]
    switch -- $cell {
        gdc {
            set devices [::montage::cellfile::devices $sizes]
            set order $ports
            set entry [dict create cell gdc kit [dict get $kit name] command "montage characterise" td 0 \
                sizes $sizes devices $devices predict {}]
            set extra [list [file join $folder cells gdc.tcl] \
                [::montage::cellfile::format_cell $entry "gdc.tcl  scratch size for the delay sweep"]]
        }
        tbuf {
            set devices [::montage::cellfile::tap_devices]
            set order {A VDD VSS Y}
            set extra [list [file join $folder lib montage cellfile.tcl] \
                [::montage::read_text [file join $::montage::libdir cellfile.tcl]]]
        }
        default { ::montage::fail characterise "no generator for cell '$cell'" }
    }
    ::montage::write_files [concat $extra [list \
        [file join $folder build xschem $cell.spice] "* $cell for the delay sweep\n[::montage::cellfile::subckt $cell $order $devices $kit]\n" \
        [file join $folder signoff cell.toml] $config\n]]
    file mkdir [file join $folder build gds]

    set generator [file join $::montage::root layout $cell.tcl]
    set magicrc [file join $::env(PDK_ROOT) [dict get $kit folder] libs.tech magic [dict get $kit folder].magicrc]
    set here [pwd]
    cd $folder
    set failed [catch {exec magic -dnull -noconsole -rcfile $magicrc $generator </dev/null >& magic.log} message]
    if {!$failed} {
        set failed [catch {exec signoff extract signoff/cell.toml $cell >& extract.log} message]
    }
    cd $here
    set netlist [file join $folder build extracted $cell.spice]
    if {$failed || ![file readable $netlist]} {
        ::montage::fail characterise "drawing or extracting $cell at {$sizes} failed; see $folder: $message"
    }
    return [::montage::read_text $netlist]
}
