set script extract.tcl
set outputs {OUT}
source [file join [file dirname [file normalize [info script]]] steps.tcl]

proc add {variable key value} {
    upvar 1 $variable table
    set sum [expr {[dict exists $table $key] ? [dict get $table $key] : 0.0}]
    dict set table $key [expr {$sum + $value}]
}

# net of a netlist node
# extresist names the nodes of a network NET.tN and NET.nN and drops the
# trailing # of a generated net name. a whole name that is a net comes
# first, since a port name may itself hold a dot
proc net_of {node} {
    if {[dict exists $::ground $node]} {
        return $node
    }
    if {[regexp {^(.+)\.[tn][0-9]+$} $node -> base]} {
        foreach name [list $base "$base#"] {
            if {[dict exists $::ground $name]} {
                return $name
            }
        }
    }
    return ""
}

# inputs
foreach name {CELL MAG OUT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "environment variable $name is not set"
    }
}
set cell $env(CELL)
set mag $env(MAG)
set out $env(OUT)
set folder [pwd]

if {![file readable $mag]} {
    fail "cannot read layout $mag"
}
if {[file rootname [file tail $mag]] ne $cell} {
    fail "layout $mag does not hold cell $cell"
}
file delete -force $out

# extraction
set ext [file join $folder $cell.ext]
set network [file join $folder $cell.res.ext]
set spice [file join $folder $cell.spice]
file delete -force $ext $network $spice
if {[catch {
    load $mag
    select top cell
    extract path $folder
    extract all
} message]} {
    fail "extraction of $cell failed: $message"
}
require_file $ext "extract all"

# nets and capacitance
# the .ext as magic wrote it is kept beside OUT, since the check step holds
# the netlist's capacitance to its figures
set text [read_text $ext]
write_text [file rootname $out].ext $text
if {![regexp -line {^substrate "([^"]+)"} $text -> substrate]} {
    fail "$ext has no substrate node"
}
set ground [dict create $substrate 0]
set bare {}
set spread {}
set coupling {}
foreach line [split [string trimright $text \n] \n] {
    if {[regexp {^node "([^"]+)" (\S+) (\S+) (.*)$} $line -> name resistance capacitance rest]} {
        dict set ground $name $capacitance
        lappend bare "node \"$name\" $resistance 0 $rest"
        if {$capacitance != 0} {
            lappend spread "cap \"$name\" \"$substrate\" $capacitance"
        }
    } elseif {[regexp {^cap "([^"]+)" "([^"]+)" (\S+)$} $line -> first second capacitance]} {
        if {$substrate in [list $first $second]} {
            lappend spread $line
        } else {
            lappend coupling [list $first $second $capacitance]
        }
    } else {
        lappend bare $line
    }
}

# resistance network
# extresist ignores the node-line capacitance and adds every cap line to both
# of its nodes (magic issue 550), which spreads coupling as substrate
# capacitance. it is given the substrate capacitance alone as cap lines, and
# what that heaps on the substrate's own nodes is cleared below
write_text $ext "[join [concat $bare $spread] \n]\n"
if {[catch {
    extresist tolerance 10
    extresist all
} message]} {
    fail "resistance extraction of $cell failed: $message"
}
require_file $network "extresist"

# network nodes
set killed {}
set anchor [dict create]
set exact [dict create]
set lines {}
foreach line [split [string trimright [read_text $network] \n] \n] {
    if {[regexp {^killnode "([^"]+)"$} $line -> name]} {
        lappend killed $name
    } elseif {[regexp {^rnode "([^"]+)" (\S+) (\S+) (.*)$} $line -> node resistance capacitance rest]} {
        set name [net_of $node]
        if {$name eq ""} {
            fail "$network has node $node of no net in $ext"
        }
        if {$name eq $substrate} {
            set line "rnode \"$node\" $resistance 0 $rest"
        } else {
            add exact [lsort [list $node $substrate]] $capacitance
            if {![dict exists $anchor $name] || $capacitance > [lindex [dict get $anchor $name] 1]} {
                dict set anchor $name [list $node $capacitance]
            }
        }
    }
    lappend lines $line
}

# coupling capacitors
# they go at the end of the .res.ext so that they may name its nodes.
# ext2spice drops a capacitor on a net that extresist killed, so such a net's
# capacitors go to the node holding most of its substrate capacitance
foreach capacitor $coupling {
    lassign $capacitor first second capacitance
    foreach end {first second} {
        set name [set $end]
        if {$name in $killed} {
            if {![dict exists $anchor $name]} {
                fail "$network kills net $name but gives it no nodes"
            }
            set $end [lindex [dict get $anchor $name] 0]
        }
    }
    lappend lines "cap \"$first\" \"$second\" $capacitance"
    add exact [lsort [list $first $second]] $capacitance
}
write_text $network "[join $lines \n]\n"

# nets extresist left alone
set lines {}
foreach line $bare {
    if {[regexp {^node "([^"]+)" } $line -> name] && $name ni $killed
            && ![dict exists $anchor $name] && [dict get $ground $name] != 0} {
        regsub {^(node "[^"]+" \S+) 0 } $line "\\1 [dict get $ground $name] " line
        add exact [lsort [list $name $substrate]] [dict get $ground $name]
    }
    lappend lines $line
}
write_text $ext "[join $lines \n]\n"

# netlist
if {[catch {
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $spice
} message]} {
    fail "ext2spice of $cell failed: $message"
}
require_file $spice "ext2spice"

set netlist [read_text $spice]
set found 0
foreach {line name} [regexp -all -inline -line {^\.subckt\s+(\S+)} $netlist] {
    if {$name eq $cell} {
        set found 1
    }
}
if {!$found} {
    fail "$spice has no subcircuit $cell"
}

# capacitor values
# ext2spice prints capacitors to 0.01 aF and those under 1 aF as 0, which
# loses several aF on a fine network. each value is checked against the
# figure magic was given and then written again in full
set suffixes {a 1e-18 f 1e-15 p 1e-12 n 1e-9}
set terminals {}
foreach line [split $netlist \n] {
    if {[string match {[RX]*} $line]} {
        lappend terminals {*}[lrange [regexp -all -inline {\S+} $line] 1 end]
    }
}
set lines {}
foreach line [split $netlist \n] {
    if {[string match C* $line]} {
        lassign [regexp -all -inline {\S+} $line] card first second printed
        if {![regexp {^([-+.0-9eE]+)([afpn]?)$} $printed -> value suffix]} {
            fail "unreadable capacitor in $spice: $line"
        }
        set printed [expr {$value * ($suffix eq "" ? 1 : [dict get $suffixes $suffix]) * 1e18}]
        set pair [lsort [list $first $second]]
        if {![dict exists $exact $pair]} {
            fail "$spice has capacitor $line that magic was not given"
        }
        set capacitance [dict get $exact $pair]
        if {$printed == 0 ? abs($capacitance) >= 1
                : abs($printed - $capacitance) > 0.01 + 1e-4 * abs($capacitance)} {
            fail "$spice has capacitor $line against $capacitance aF given"
        }
        set line "$card $first $second [format %.6g [expr {$capacitance * 1e-18}]]"
        foreach node [list $first $second] {
            if {[net_of $node] eq ""} {
                fail "$spice has capacitor $line on node $node of no net"
            }
            if {$node ni $terminals} {
                fail "$spice has capacitor $line on floating node $node"
            }
        }
    }
    lappend lines $line
}

write_text $out [join $lines \n]
require_file $out "the netlist rewrite"

quit -noprompt
