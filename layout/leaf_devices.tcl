# Devices that Magic extracts from a cell of ours, run under Magic with the .mag and a work folder

namespace eval leaf_devices {}

# Magic leaves its whole command line in argv; the layout and the folder
# are the words after this script.
proc leaf_devices::arguments {} {
    global argv
    set script [file tail [info script]]
    set position [lsearch -exact [lmap word $argv {file tail $word}] $script]
    if {$position < 0} {
        error "cannot find $script on the Magic command line"
    }
    set words [lrange $argv $position+1 end]
    if {[llength $words] != 2} {
        error "expected a .mag file and a work folder after the script, got [llength $words]: $words"
    }
    return $words
}

# A layout that Magic would half read is refused before it is loaded
proc leaf_devices::check_file {layout} {
    if {[file extension $layout] ne ".mag"} {
        error "$layout: not a .mag file"
    }
    if {![file isfile $layout] || ![file readable $layout]} {
        error "$layout: no such readable file"
    }
    set channel [open $layout r]
    set lines [lmap line [split [read $channel] \n] {string trim $line}]
    close $channel
    set lines [lsearch -all -inline -not -exact $lines ""]
    if {[lindex $lines 0] ne "magic"} {
        error "$layout: not a Magic layout (first line is not \"magic\")"
    }
    if {[lsearch -exact $lines "tech [tech name]"] < 0} {
        error "$layout: not drawn in [tech name]"
    }
    set keywords {magic tech magscale timestamp << rect use array transform box rlabel flabel port string}
    set number 0
    foreach line $lines {
        incr number
        if {[lindex [split $line] 0] ni $keywords} {
            error "$layout: garbled line $number: [string range $line 0 59]"
        }
    }
    if {[lindex $lines end] ne "<< end >>"} {
        error "$layout: truncated (no closing \"<< end >>\")"
    }
}

# Flat netlist of the cell, written into the work folder
proc leaf_devices::netlist_of {layout folder} {
    set cell [file rootname [file tail $layout]]
    file mkdir $folder
    addpath layout/leaf
    load [file rootname $layout] -silent
    if {[cellname list self] ne $cell} {
        error "Magic did not load $layout as cell $cell"
    }
    select top cell
    extract path $folder
    extract all
    ext2spice hierarchy off
    ext2spice cthresh infinite
    ext2spice format ngspice
    set netlist [file join $folder $cell.spice]
    file delete $netlist
    ext2spice -p $folder -o $netlist $cell
    if {![file exists $netlist]} {
        error "ext2spice wrote no netlist for $cell"
    }
    return $netlist
}

# One line a device: model, W and L in um, then drain, gate, source and body
proc leaf_devices::devices {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set devices {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![regexp -nocase {^[xm]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_\S+)\s} $line -> drain gate source body model]} {
            continue
        }
        if {![regexp {\sw=(\S+)} $line -> w] || ![regexp {\sl=(\S+)} $line -> l]} {
            error "no w= or l= in device line: $line"
        }
        lappend devices [list $model $w $l $drain $gate $source $body]
    }
    if {![llength $devices]} {
        error "Magic extracted no devices from [file tail $netlist]"
    }
    return $devices
}

# An error escaping a Magic script still exits 0, so nothing may escape
if {[catch {
    lassign [leaf_devices::arguments] layout folder
    leaf_devices::check_file $layout
    set devices [leaf_devices::devices [leaf_devices::netlist_of $layout $folder]]
    foreach device $devices {
        puts "device $device"
    }
    puts "devices [llength $devices]"
} message]} {
    puts "leaf_devices: $message"
    exit 1
}
exit 0
