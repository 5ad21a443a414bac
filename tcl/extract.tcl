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
    if {[dict exists $::renamed $node]} {
        return [dict get $::renamed $node]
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

# pin labels
# a kit pin often carries several labels of its name. extresist names a node
# after each, and ext2spice merges every node named after a port, which
# shorted the resistors between them. the first label of a pin in the .mag
# keeps its name and port; the others become PIN.labelN, N its place among
# the pin's labels, in a copy of the .mag that magic extracts
set lines [split [string trimright [read_text $mag] \n] \n]
set section ""
set labels {}
set pins [dict create]
for {set index 0} {$index < [llength $lines]} {incr index} {
    set line [lindex $lines $index]
    if {[regexp {^<< (\S+) >>$} $line -> section] || $section ne "labels"} {
        continue
    }
    if {[regexp {^[fr]label .* (\S+)$} $line -> name]} {
        set port [string match "port *" [lindex $lines [expr {$index + 1}]]]
        lappend labels [list $index $name $port]
        if {$port} {
            dict set pins $name 1
        }
    } elseif {![string match "port *" $line] || ![regexp {^[fr]label } [lindex $lines [expr {$index - 1}]]]} {
        fail "$mag has a line that is no label in its labels: $line"
    }
}
set renamed [dict create]
set seen [dict create]
set dropped {}
foreach entry $labels {
    lassign $entry index name port
    if {![dict exists $pins $name]} {
        continue
    }
    dict incr seen $name
    set place [dict get $seen $name]
    if {$place == 1 && !$port} {
        fail "the first label of pin $name in $mag carries no port"
    }
    if {$place > 1} {
        set label $name.label$place
        dict set renamed $label $name
        lset lines $index [regsub {\S+$} [lindex $lines $index] $label]
        if {$port} {
            lappend dropped [expr {$index + 1}]
        }
    }
}
set copied {}
for {set index 0} {$index < [llength $lines]} {incr index} {
    if {$index ni $dropped} {
        lappend copied [lindex $lines $index]
    }
}
set layout [file join $folder $cell.mag]
if {[file normalize $layout] eq [file normalize $mag]} {
    fail "the run folder holds the kit layout $mag"
}
write_text $layout "[join $copied \n]\n"

# extraction
set ext [file join $folder $cell.ext]
set network [file join $folder $cell.res.ext]
set spice [file join $folder $cell.spice]
file delete -force $ext $network $spice
if {[catch {
    load $layout
    select top cell
    extract path $folder
    extract all
} message]} {
    fail "extraction of $cell failed: $message"
}
require_file $ext "extract all"

# node names
# magic names a node after the first label in its list, and it named the
# substrate of dfxtp_1 after the renamed VNB.label2 and placed it nowhere,
# which crashed extresist. such a node is given its pin's name and the
# position of the pin's port, as magic writes a node named after a port
set text [read_text $ext]
set lines {}
set swaps {}
foreach line [split [string trimright $text \n] \n] {
    if {[regexp {^(node|substrate) "([^"]+)" } $line -> kind name] && [dict exists $renamed $name]} {
        set pin [dict get $renamed $name]
        if {![regexp -line "^port \"[string map {. \\.} $pin]\" \\S+ (\\S+) (\\S+) \\S+ \\S+ (\\S+)\$" \
                $text -> x y type]} {
            fail "$ext names a node after label $name, and pin $pin has no port"
        }
        set fields [lreplace [regexp -all -inline {\S+} $line] 1 1 "\"$pin\""]
        set line [join [lreplace $fields 4 6 $x $y $type] " "]
        lappend swaps "\"$name\"" "\"$pin\"" "\"$pin\"" "\"$name\""
    }
    lappend lines $line
}
if {$swaps ne {}} {
    set swapped {}
    foreach line $lines {
        if {![regexp {^(port|node|substrate) } $line]} {
            set line [string map $swaps $line]
        }
        lappend swapped $line
    }
    set text "[join $swapped \n]\n"
    write_text $ext $text
}

# nets and capacitance
# the .ext as magic wrote it, names set as above, is kept beside OUT, since
# the check step holds the netlist's capacitance to its figures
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
# ext2spice merges nodes of one name, which is right only where they stand at
# one point (inv_1 has two Y nodes at the port's corner)
set killed {}
set anchor [dict create]
set exact [dict create]
set share [dict create]
set points [dict create]
set neighbours [dict create]
set lines {}
foreach line [split [string trimright [read_text $network] \n] \n] {
    if {[regexp {^killnode "([^"]+)"$} $line -> name]} {
        lappend killed $name
    } elseif {[regexp {^resist "([^"]+)" "([^"]+)" (\S+)$} $line -> first second value]} {
        if {$first eq $second} {
            fail "$network has a resistor from $first to itself, which ext2spice shorts: $line"
        }
        dict lappend neighbours $first [list $second $value]
        dict lappend neighbours $second [list $first $value]
    } elseif {[regexp {^rnode "([^"]+)" (\S+) (\S+) (.*)$} $line -> node resistance capacitance rest]} {
        set point [lrange $rest 0 1]
        if {[dict exists $points $node] && [dict get $points $node] ne $point} {
            fail "$network has nodes named $node at [dict get $points $node] and $point, which ext2spice merges"
        }
        dict set points $node $point
        set name [net_of $node]
        if {$name eq ""} {
            fail "$network has node $node of no net in $ext"
        }
        if {$name eq $substrate} {
            set line "rnode \"$node\" $resistance 0 $rest"
        } else {
            add share $node $capacitance
            if {![dict exists $anchor $name] || $capacitance > [lindex [dict get $anchor $name] 1]} {
                dict set anchor $name [list $node $capacitance]
            }
        }
    }
    lappend lines $line
}

# negative node capacitance
# extresist gives a few nodes a negative share of their net's substrate
# capacitance (a sign slip in its tile areas), which the port node absorbed
# while labels were merged into it. such a share goes across the node's
# smallest resistor, and on while the receiving node stays negative, so that
# every net keeps its total
foreach node [dict keys $share] {
    set path [list $node]
    set total [dict get $share $node]
    while {$total < 0} {
        set next ""
        foreach member $path {
            foreach pair [expr {[dict exists $neighbours $member] ? [dict get $neighbours $member] : {}}] {
                lassign $pair other value
                if {$other ni $path && ($next eq "" || $value < $least)} {
                    set next $other
                    set least $value
                }
            }
        }
        if {$next eq ""} {
            fail "$network gives net [net_of $node] [format %.3f $total] aF to the substrate"
        }
        foreach member $path {
            dict set share $member 0.0
        }
        lappend path $next
        set total [expr {$total + [dict get $share $next]}]
        dict set share $next $total
    }
}
set written {}
set rewritten {}
foreach line $lines {
    if {[regexp {^rnode "([^"]+)" (\S+) (\S+) (.*)$} $line -> node resistance capacitance rest]
            && [dict exists $share $node]} {
        set capacitance [expr {$node in $written ? 0 : [dict get $share $node]}]
        lappend written $node
        set line "rnode \"$node\" $resistance $capacitance $rest"
    }
    lappend rewritten $line
}
set lines $rewritten
dict for {node capacitance} $share {
    add exact [lsort [list $node $substrate]] $capacitance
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
# the equiv line of a renamed label is dropped, since ext2spice would merge
# the label's node into the port again
set lines {}
set dropped {}
foreach line $bare {
    if {[regexp {^equiv "([^"]+)" "([^"]+)"$} $line -> first second]} {
        set label [expr {[dict exists $renamed $first] ? $first : $second}]
        if {[dict exists $renamed $label]} {
            if {[net_of [expr {$label eq $first ? $second : $first}]] ne [dict get $renamed $label]} {
                fail "$ext joins label $label to another net than its pin: $line"
            }
            lappend dropped $label
            continue
        }
    }
    if {[regexp {^node "([^"]+)" } $line -> name] && $name ni $killed
            && ![dict exists $anchor $name] && [dict get $ground $name] != 0} {
        regsub {^(node "[^"]+" \S+) 0 } $line "\\1 [dict get $ground $name] " line
        add exact [lsort [list $name $substrate]] [dict get $ground $name]
    }
    lappend lines $line
}
if {[lsort $dropped] ne [lsort [dict keys $renamed]]} {
    fail "$ext joins [llength $dropped] renamed labels to their pins, not the [dict size $renamed] renamed"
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
