# magic does not stop on a failed command, so every step is checked here and
# a failure removes OUT and leaves magic with exit status 1
proc fail {message} {
    puts stderr "extract.tcl: $message"
    if {[info exists ::env(OUT)] && $::env(OUT) ne ""} {
        file delete -force $::env(OUT)
    }
    exit 1
}

proc require_file {path step} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$step wrote no $path"
    }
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
if {[catch {
    load $mag
    select top cell
    extract path $folder
    extract all
} message]} {
    fail "extraction of $cell failed: $message"
}
require_file [file join $folder $cell.ext] "extract all"

# resistance network
if {[catch {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
} message]} {
    fail "resistance extraction of $cell failed: $message"
}
require_file [file join $folder $cell.res.ext] "extresist"

# netlist
if {[catch {
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $out
} message]} {
    fail "ext2spice of $cell failed: $message"
}
require_file $out "ext2spice"

set handle [open $out r]
set netlist [read $handle]
close $handle
set found 0
foreach {line name} [regexp -all -inline -line {^\.subckt\s+(\S+)} $netlist] {
    if {$name eq $cell} {
        set found 1
    }
}
if {!$found} {
    fail "$out has no subcircuit $cell"
}

quit -noprompt
