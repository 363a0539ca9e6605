# ----------------------------------------------------------------------------
# drawn.tcl  Drawn and extracted gdc for any size
# ----------------------------------------------------------------------------
namespace eval ::montage::drawn {
    # Port order of the xschem netlist, which the extraction keeps
    variable ports {IN EN VCN VCP VDD VSS OUT}
}

# Draws gdc at the given sizes with layout/gdc.tcl in a scratch project under
# folder, extracts it with signoff, and returns the extracted netlist text.
proc ::montage::drawn::extract {kit sizes folder} {
    variable ports
    foreach tool {magic signoff} {
        if {[auto_execok $tool] eq ""} {
            ::montage::fail characterise "$tool is not on the PATH; the delay sweep draws and extracts every size"
        }
    }
    set folder [file normalize $folder]
    file delete -force $folder
    set cell [dict create cell gdc kit [dict get $kit name] command "montage characterise" td 0 \
        sizes $sizes devices [::montage::cellfile::devices $sizes] predict {}]
    set config [join {
        {kind = "analog"}
        {kit  = "ihp-sg13g2"}
        {[library]}
        {cells     = ["gdc"]}
        {layout    = "build/gds/{cell}.gds"}
        {schematic = "build/xschem/{cell}.spice"}
    } \n]
    ::montage::write_files [list \
        [file join $folder cells gdc.tcl] [::montage::cellfile::format_cell $cell "gdc.tcl  scratch size for the delay sweep"] \
        [file join $folder build xschem gdc.spice] "* gdc at the sweep size\n[::montage::cellfile::subckt gdc $ports [dict get $cell devices] $kit]\n" \
        [file join $folder signoff cell.toml] $config\n]
    file mkdir [file join $folder build gds]

    set generator [file join $::montage::root layout gdc.tcl]
    set magicrc [file join $::env(PDK_ROOT) [dict get $kit folder] libs.tech magic [dict get $kit folder].magicrc]
    set here [pwd]
    cd $folder
    set drawn [catch {exec magic -dnull -noconsole -rcfile $magicrc $generator </dev/null >& magic.log} message]
    if {!$drawn} {
        set drawn [catch {exec signoff extract signoff/cell.toml gdc >& extract.log} message]
    }
    cd $here
    set netlist [file join $folder build extracted gdc.spice]
    if {$drawn || ![file readable $netlist]} {
        ::montage::fail characterise "drawing or extracting gdc at $sizes failed; see $folder: $message"
    }
    return [::montage::read_text $netlist]
}
