set script nets.tcl
set outputs {OUT GEOMETRY}
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl steps.tcl]

# inputs
foreach name {NET OUT GEOMETRY} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "environment variable $name is not set"
    }
}
set net $env(NET)
set out $env(OUT)
set geometry $env(GEOMETRY)
set folder [pwd]

if {$net ni {net_short net_branch net_long}} {
    fail "unknown net $net"
}
file delete -force $out $geometry

# design rules
set tech [read_text [tech filename]]
set start [string first "\ndrc\n" $tech]
set end [string first "\nend\n" $tech $start]
if {$start < 0 || $end < 0} {
    fail "no drc section in [tech filename]"
}
set drc [string range $tech $start $end]
if {![regexp -line {^\s*scalefactor\s+(\d+)} $drc -> drc_scale]} {
    fail "no scalefactor in the drc section of [tech filename]"
}

# drc units
set grid [expr {round([cif scale out] * 1000)}]
lassign [tech lambda] lambda_divisor lambda_units
set lambda_nm [expr {$grid * $lambda_units / $lambda_divisor}]

# rule lookup by drc line
proc rule {line} {
    regsub -all {[][*+?{}()|\\.^$]} $line {\\&} pattern
    regsub -all {\s+} $pattern {\s+} pattern
    set pattern "^\\s*[string map {# (\\d+)} $pattern](\\s|\$)"
    if {![regexp -line $pattern $::drc -> value]} {
        fail "no rule \"$line\" in the drc section of [tech filename]"
    }
    return $value
}

proc distance {line} {
    return [expr {[rule $line] * $::lambda_nm / $::drc_scale}]
}

proc area {line} {
    return [expr {[rule $line] * $::lambda_nm ** 2 / $::drc_scale ** 2}]
}

# widths, areas and cuts
set width(locali) [distance {width *li #}]
set width(metal1) [distance {width *m1,rm1 #}]
set width(metal2) [distance {width allm2,m2fill #}]
set least_area(locali) [area {area allli,*obsli # 170}]
set least_area(metal1) [area {area allm1,*obsm1 # 140}]
set cut(mcon) [distance {width mcon/m1 #}]
set cut(via1) [distance {width v1/m1 #}]

# cut surround, across and along
set surround(mcon,locali) {0 0}
set surround(mcon,metal1) [list [distance {surround mcon/m1 *met1 # absence_illegal}] \
    [distance {surround mcon/m1 *met1 # directional}]]
set surround(via1,metal1) [list 0 [distance {surround v1/m1 *m1,rm1 # directional}]]
set surround(via1,metal2) [list 0 [distance {surround v1/m2 *m2,rm2 # directional}]]

# both layers of a stack share one pad. the upper pad joins the wire, so only
# the lower pad must reach its minimum area on its own
proc pad {contact lower upper} {
    set size $::cut($contact)
    set across $size
    set along $size
    foreach layer [list $lower $upper] {
        lassign $::surround($contact,$layer) across_surround along_surround
        set across [expr {max($across, $size + 2 * $across_surround, $::width($layer))}]
        set along [expr {max($along, $size + 2 * $along_surround, $::width($layer))}]
    }
    while {$along * $across < $::least_area($lower)} {
        incr along [expr {2 * $::grid}]
    }
    return [list $across $along]
}

# drawing
proc um {nm} {
    return [string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]]um [um [expr {min($y0, $y1)}]]um \
        [um [expr {max($x0, $x1)}]]um [um [expr {max($y0, $y1)}]]um
    paint $layer
}

# axis-parallel bars
proc bar {layer from to width} {
    lassign $from x0 y0
    lassign $to x1 y1
    if {$y0 == $y1} {
        set bottom [expr {$y0 - $width / 2}]
        rect $layer $x0 $bottom $x1 [expr {$bottom + $width}]
    } else {
        set left [expr {$x0 - $width / 2}]
        rect $layer $left $y0 [expr {$left + $width}] $y1
    }
}

proc step {point direction length} {
    lassign $point x y
    lassign $direction dx dy
    return [list [expr {$x + $dx * $length}] [expr {$y + $dy * $length}]]
}

proc pin {name index point layer role} {
    if {[string first . $name] >= 0} {
        error "pin name $name holds a dot, as joint names do"
    }
    lassign $point x y
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    label $name c $layer
    port make $index
    lappend ::pins $name
    lappend ::pin_records "pin $name $name $role"
}

proc wire {from to layer length width} {
    lappend ::records "wire $from $to $layer [um $length] [um $width]"
}

# straight run in pieces
# extresist keeps a node inside a straight wire only where a label stands. a
# notch on one or both sides, a jog or a stub at a joint were each merged
# into one resistor with the rest of the wire, so every joint carries a label.
# joint names hold a dot, which no pin name does
proc straight {start end from direction length layer width} {
    set count [expr {($length + $::piece - 1) / $::piece}]
    set node $start
    set done 0
    for {set index 1} {$index <= $count} {incr index} {
        set reach [expr {$length * $index / $count / $::grid * $::grid}]
        if {$index == $count} {
            set reach $length
        }
        if {$reach - $done > $::piece} {
            error "a piece of [um [expr {$reach - $done}]] um is longer than [um $::piece] um"
        }
        bar $layer [step $from $direction $done] [step $from $direction $reach] $width
        incr ::pieces
        if {$index == $count} {
            set joint $end
        } else {
            set joint $::net.j[expr {[llength $::joints] + 1}]
            lassign [step $from $direction $reach] x y
            box values [um $x]um [um $y]um [um $x]um [um $y]um
            label $joint c $layer
            lappend ::joints $joint
        }
        wire $node $joint $layer [expr {$reach - $done}] $width
        set node $joint
        set done $reach
    }
}

# via stack at a wire end
proc stack {name index role inner direction contact lower upper} {
    lassign [pad $contact $lower $upper] across along
    set half [expr {$along / 2}]
    set outer [step $inner $direction $along]
    set centre [step $inner $direction $half]
    set size $::cut($contact)
    bar $lower $inner $outer $across
    bar $upper $inner $outer $across
    bar $contact [step $centre $direction [expr {-$size / 2}]] \
        [step $centre $direction [expr {$size - $size / 2}]] $size
    pin $name $index $outer $lower $role

    # each pad is written as two halves split at the cut, since extresist
    # puts in series only the half towards the pin or the wire
    set low ${name}_$::short($lower)
    set high ${name}_$::short($upper)
    wire $name $low $lower $half $across
    wire $low ${low}_stub $lower [expr {$along - $half}] $across
    lappend ::records "via $low $high $contact 1"
    wire $high ${high}_stub $upper $half $across
    wire $high ${name}_wire $upper [expr {$along - $half}] $across
}

# layers in node names
set short(locali) li
set short(metal1) m1
set short(metal2) m2
set pins {}
set pin_records {}
set records {}
set joints {}
set pieces 0

# the three nets
if {[catch {
    drc off
    cellname rename (UNNAMED) $net
    switch $net {
        net_short {
            set length 20000
            set piece 5000
            set least 4
            straight drv load {0 0} {1 0} $length metal1 $width(metal1)
            pin drv 1 {0 0} metal1 driver
            pin load 2 [list $length 0] metal1 load
        }
        net_branch {
            set trunk 200000
            set branch 80000
            set tap 20000
            set piece 20000
            set least 14
            set top [expr {$width(metal2) - $width(metal2) / 2}]
            straight drv_wire tap {0 0} {1 0} $tap metal2 $width(metal2)
            straight tap load_trunk_wire [list $tap 0] {1 0} [expr {$trunk - $tap}] metal2 $width(metal2)
            straight tap load_branch_wire [list $tap $top] {0 1} $branch metal2 $width(metal2)
            stack drv 1 driver {0 0} {-1 0} via1 metal1 metal2
            stack load_trunk 2 load [list $trunk 0] {1 0} via1 metal1 metal2
            stack load_branch 3 load [list $tap [expr {$top + $branch}]] {0 1} via1 metal1 metal2
        }
        net_long {
            set length 1500000
            set piece 50000
            set least 30
            straight drv_wire load_wire {0 0} {1 0} $length metal1 $width(metal1)
            stack drv 1 driver {0 0} {-1 0} mcon locali metal1
            stack load 2 load [list $length 0] {1 0} mcon locali metal1
        }
    }
} message]} {
    fail "drawing of $net failed: $message"
}
if {[cellname list self] ne $net} {
    fail "the drawn cell is [cellname list self], not $net"
}
if {$pieces < $least} {
    fail "$net is drawn in $pieces pieces, fewer than its $least sections"
}

# design rule check
if {[catch {
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
} message]} {
    fail "drc of $net failed: $message"
}
if {$errors != 0} {
    box grow c 1um
    fail "$net has $errors drc errors: [drc listall why]"
}
drc off

# extraction
# name the substrate 0 so that the capacitors end on spice ground; the
# magicrc's VSUBS would be a floating node local to the subcircuit
set SUB 0
set ext [file join $folder $net.ext]
file delete -force $ext [file join $folder $net.res.ext]
if {[catch {
    extract path $folder
    extract all
} message]} {
    fail "extraction of $net failed: $message"
}
require_file $ext "extract all"

# node and substrate
# the .ext as magic wrote it is kept beside OUT for the check step
set text [read_text $ext]
write_text [file rootname $out].ext $text
set nodes [regexp -all -inline -line {^node "([^"]+)" \S+ (\S+) } $text]
if {[llength $nodes] != 3} {
    fail "$net extracted as [expr {[llength $nodes] / 3}] nodes, not one"
}
lassign $nodes -> node capacitance
if {$node ni $pins} {
    fail "$ext names the net $node, not after a pin"
}
if {![regexp -line {^substrate "([^"]+)"} $text -> substrate]} {
    fail "$ext has no substrate node"
}

# resistance network
# move the substrate capacitance into a cap line while extresist runs, since
# extresist reads only cap lines and would leave it lumped on one pin
regsub -line {^(node "[^"]+" \S+) \S+ } $text {\1 0 } bare
write_text $ext "${bare}cap \"$node\" \"$substrate\" $capacitance\n"

# the other pins are aliases of the node, and extresist crashes on an alias
# port, so it is held to the node itself
if {[catch {
    extresist include $node
    extresist all
} message]} {
    fail "resistance extraction of $net failed: $message"
}
require_file [file join $folder $net.res.ext] "extresist"

# joint labels
# magic joins every label to the net by an equiv line, and ext2spice merges the
# nodes those lines join, which shorted all sections of a wire but one. the
# joint lines are dropped, together with the cap line, which is left out so
# that ext2spice counts the capacitance once
set lines {}
set dropped {}
foreach line [split [string trimright $bare \n] \n] {
    if {[regexp {^equiv "([^"]+)" "([^"]+)"$} $line -> first second]} {
        set joint [lsearch -inline -exact $joints $first]
        if {$joint eq ""} {
            set joint [lsearch -inline -exact $joints $second]
        }
        if {$joint ne ""} {
            lappend dropped $joint
            continue
        }
    }
    lappend lines $line
}
if {[lsort $dropped] ne [lsort $joints]} {
    fail "$ext joins [llength $dropped] joint labels to the net, not the [llength $joints] drawn"
}
write_text $ext "[join $lines \n]\n"

# netlist
if {[catch {
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $out
} message]} {
    fail "ext2spice of $net failed: $message"
}
require_file $out "ext2spice"

set netlist [read_text $out]
if {![regexp -line "^\\.subckt $net (.*)\$" $netlist -> ports]} {
    fail "$out has no subcircuit $net"
}
if {[regexp -all -inline {\S+} $ports] ne $pins} {
    fail "$out has ports $ports, not $pins"
}

# pins
set terminals {}
foreach line [split $netlist \n] {
    if {[string match R* $line]} {
        lappend terminals [lindex $line 1] [lindex $line 2]
    }
}
foreach name $pins {
    if {$name ni $terminals} {
        fail "pin $name is no resistor terminal in $out"
    }
}

# geometry
write_text $geometry "[join [list "net $net" "sections $least" {*}$pin_records {*}$records] \n]\n"

quit -noprompt
