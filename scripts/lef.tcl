# LEF view of one cell

# map the table's words to Magic's port class and use
set magic_class {input input output output inout bidirectional}
set magic_use {signal signal power power ground ground clock clock analog analog}

# Magic loads only one file from its command line, so the cell, GDS, pin
# table and output path come in LEF_CELL, LEF_GDS, LEF_PINS and LEF_OUT.
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# read the pin table, one "NAME DIRECTION USE" a line
proc read_pins {path} {
    global magic_class magic_use
    if {[catch {open $path r} channel]} {
        error "cannot read pin table $path"
    }
    set pins {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 3} {
            close $channel
            error "$path:$number: expected NAME DIRECTION USE, got \"$line\""
        }
        lassign $line name direction use
        if {![dict exists $magic_class $direction]} {
            close $channel
            error "$path:$number: unknown direction $direction"
        }
        if {![dict exists $magic_use $use]} {
            close $channel
            error "$path:$number: unknown use $use"
        }
        lappend pins [list $name $direction $use]
    }
    close $channel
    if {[llength $pins] == 0} {
        error "pin table $path is empty"
    }
    return $pins
}

# list the labels of the top cell, one entry per label
proc top_labels {} {
    select top cell
    select area label
    set names {}
    foreach entry [lindex [what -list] 1] {
        if {[lindex $entry 2] eq ""} {
            lappend names [lindex $entry 0]
        }
    }
    select clear
    return $names
}

# Set class, use and index on each label of the pin, so that a pin drawn
# twice (the VSS rails of a double-height cell) goes out as one PIN. Each
# label is read back because Magic reports a bad port command without
# raising an error.
proc set_pin {name direction use index count} {
    global magic_class magic_use
    set class [dict get $magic_class $direction]
    set kind [dict get $magic_use $use]

    for {set occurrence 0} {$occurrence < $count} {incr occurrence} {
        findlabel $name $occurrence
        if {![port exists]} {
            error "label $name is not on a pin shape (8/2 or 10/2)"
        }
        port class $class
        port use $kind
        port index $index
        if {$use eq "power" || $use eq "ground"} {
            port shape abutment
        }

        # read the label back
        if {[port class] ne $class || [port use] ne $kind || [port index] != $index} {
            error "could not set port $name (label $occurrence): [port class] [port use] [port index]"
        }
    }
}

proc write_cell_lef {} {
    set cell [setting LEF_CELL]
    set gds [setting LEF_GDS]
    set out [setting LEF_OUT]
    set pins [read_pins [setting LEF_PINS]]

    # load the layout
    if {![file readable $gds]} {
        error "cannot read $gds"
    }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds has no cell $cell"
    }
    load $cell
    select top cell

    # take the outline from the prBoundary
    if {[catch {property FIXED_BBOX} outline] || [llength $outline] != 4} {
        error "$cell has no prBoundary (189/4)"
    }
    puts "lef.tcl: $cell outline $outline"

    # mark the ports
    set labels [top_labels]
    set names {}
    set index 0
    foreach pin $pins {
        lassign $pin name direction use
        set count [llength [lsearch -all -exact $labels $name]]
        if {$count == 0} {
            error "$cell has no label $name"
        }
        set_pin $name $direction $use [incr index] $count
        lappend names $name
    }
    foreach name [lsort -unique $labels] {
        if {[port $name exists] && [lsearch -exact $names $name] < 0} {
            error "$cell has port $name, which the pin table does not list"
        }
    }

    # set the macro header
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"

    # Write without -hide: each pin then carries the whole metal of its
    # net and every other shape goes out as its own OBS rectangle, so a
    # router reaches a pin anywhere on its metal and can still use the
    # free tracks over the cell. -nomaster keeps GatPoly out of the pins.
    file delete -force $out
    lef write $out -nomaster
    if {![file exists $out]} {
        error "lef write produced no $out"
    }
    puts "lef.tcl: wrote $out"
}

if {[catch write_cell_lef message]} {
    puts stderr "lef.tcl: error: $message"
    exit 1
}
quit -noprompt
