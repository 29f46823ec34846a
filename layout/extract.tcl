# Front-end extraction for simulation, with each array of fingers as one device
#
# Magic's own extraction gives every finger of the arrays as a device of its
# own (658 in the input stage), which makes the whole-channel transients three
# times slower. Here the parallel fingers are merged, and each merged device is
# written as the schematic writes it: total width, ng fingers, and the sum of
# the fingers' junction areas. The wiring capacitance is Magic's, unchanged.
# Usage: magic -dnull -noconsole -rcfile MAGICRC layout/extract.tcl LAYOUTDIR NETLISTDIR

set layout_dir [lindex $argv end-1]
set netlist_dir [lindex $argv end]

# SPICE number with a scale suffix, as Magic writes it
proc spice_value {text} {
    set scales {meg 1e6 g 1e9 t 1e12 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    foreach {suffix scale} $scales {
        if {[string match "*$suffix" $lower]} {
            set mantissa [string range $lower 0 end-[string length $suffix]]
            if {[string is double -strict $mantissa]} {return [expr {$mantissa * $scale}]}
        }
    }
    if {[string is double -strict $lower]} {return $lower}
    error "unreadable value '$text'"
}

# Port order of the schematic's subcircuit
proc schematic_ports {file cell} {
    set handle [open $file]
    set ports {}
    while {[gets $handle line] >= 0} {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
            set ports [lrange $line 2 end]
            break
        }
    }
    close $handle
    if {$ports eq {}} {error "no .subckt $cell in $file"}
    return $ports
}

# One MOS line with M=N becomes one device of N fingers
proc merge_fingers {line} {
    set words [split [regsub -all {\s+} [string trim $line] " "]]
    set count 1
    set kept {}
    set values [dict create]
    foreach word $words {
        if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
            dict set values [string tolower $key] $value
        } else {
            lappend kept $word
        }
    }
    if {[dict exists $values m]} {
        set count [expr {int([spice_value [dict get $values m]])}]
        dict unset values m
    }
    if {![string match "sg13_*mos" [lindex $kept 5]]} {
        if {$count != 1} {error "multiplied device that is no MOS: $line"}
        return $line
    }
    set out $kept
    foreach key {w as ad ps pd} {
        set value [expr {[spice_value [dict get $values $key]] * $count}]
        lappend out [format "%s=%.6g" $key $value]
    }
    lappend out [format "l=%.6g" [spice_value [dict get $values l]]]
    lappend out "ng=$count"
    return [join $out " "]
}

foreach cell {reg_amp input_stage} {
    gds read [file join $layout_dir $cell.gds]
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    cd $layout_dir
    extract do local
    extract all
    ext2spice format ngspice
    ext2spice scale off
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice -o ${cell}_flat.spice

    # Rewrite with the schematic's name and port order
    set ports [schematic_ports [file join $netlist_dir $cell.spice] $cell]
    set input [open ${cell}_flat.spice]
    set lines [split [read $input] "\n"]
    close $input

    # Nets that a device or a port reaches. The resistor bodies' own pieces
    # reach nothing but capacitors, and a node with no DC path stops the
    # operating point at fast_cold, so their capacitors are left out.
    set connected [dict create]
    foreach net $ports {dict set connected $net 1}
    foreach line $lines {
        if {[string match "X*" $line]} {
            set words [regexp -all -inline {\S+} $line]
            foreach word [lrange $words 1 end] {
                if {[string first "=" $word] >= 0} break
                dict set connected $word 1
            }
        }
    }

    set output [open ${cell}_merged.spice w]
    puts $output "* $cell, extracted by layout/extract.tcl: Magic's wiring capacitance, parallel fingers merged"
    set found 0
    set dropped 0
    foreach line $lines {
        switch -glob -- $line {
            ".subckt *" {
                set drawn [lrange $line 2 end]
                if {[lsort $drawn] ne [lsort $ports]} {error "$cell: ports $drawn, schematic $ports"}
                puts $output ".subckt $cell $ports"
                set found 1
            }
            "X*" {puts $output [merge_fingers $line]}
            "C*" {
                if {[dict exists $connected [lindex $line 1]] && [dict exists $connected [lindex $line 2]]} {
                    puts $output $line
                } else {
                    incr dropped
                }
            }
            ".ends*" {puts $output $line}
        }
    }
    close $output
    if {!$found} {error "$cell: no subcircuit in Magic's netlist"}
    puts "$cell: $dropped capacitors to unconnected pieces left out"
}
quit -noprompt
