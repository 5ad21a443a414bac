set script lvs.tcl
set outputs {RESULT}
source [file join [file dirname [file normalize [info script]]] steps.tcl]

# lines that a clean read of either netlist may log
set quiet_reads {
    {^Call to undefined subcircuit \S+$}
    {^Creating placeholder cell definition\.$}
    {^Warning:  Property \S+ passed to cell \S+ which does not define a default\.$}
}

proc read_netlist {path label {into ""}} {
    set log [file join [pwd] read.log]
    file delete -force $log
    ::netgen::log file $log
    ::netgen::log start
    if {$into eq ""} {
        set number [readnet spice $path]
    } else {
        set number [readnet spice $path $into]
    }
    ::netgen::log end
    foreach line [split [read_text $log] \n] {
        if {$line eq ""} {
            continue
        }
        set known 0
        foreach pattern $::quiet_reads {
            if {[regexp $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            fail "$label $path: netgen read it with: $line"
        }
    }
    if {$number < 0} {
        fail "$label $path: netgen could not read it"
    }
    return $number
}

# every M card model of a CDL
proc cdl_models {text} {
    set models {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase m* [lindex $words 0]] && [llength $words] >= 6} {
            set model [lindex $words 5]
            if {[lsearch -exact $models $model] < 0} {
                lappend models $model
            }
        }
    }
    return $models
}

proc main {} {
    global env

    # inputs
    foreach name {CELL DEVICES CDL SETUP LOG RESULT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "environment variable $name is not set"
        }
    }
    set cell $env(CELL)
    foreach {name label} {DEVICES "device view" CDL "CDL" SETUP "netgen setup"} {
        if {![file isfile $env($name)] || ![file readable $env($name)]} {
            fail "$cell: no $label $env($name)"
        }
    }
    file delete -force $env(LOG) $env(RESULT)

    set cdl_text [read_text $env(CDL)]
    if {![regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s" $cdl_text]} {
        fail "$cell: no subcircuit $cell in CDL $env(CDL)"
    }
    if {![regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s" [read_text $env(DEVICES)]]} {
        fail "$cell: no subcircuit $cell in device view $env(DEVICES)"
    }

    # netgen reads an M card as a device with named pins and magic's X card as a
    # black box with numbered ones, and equated classes must agree on their pins.
    # each CDL model is therefore declared first as an empty four-pin subcircuit
    set models [cdl_models $cdl_text]
    if {[llength $models] == 0} {
        fail "$cell: no M cards in CDL $env(CDL)"
    }
    set declarations ""
    foreach model $models {
        append declarations ".subckt $model 1 2 3 4\n.ends\n"
    }
    set declared [file join [pwd] cdl_models.sp]
    write_text $declared $declarations

    # compare
    set layout [read_netlist $env(DEVICES) "device view"]
    set schematic [read_netlist $declared "CDL models"]
    read_netlist $env(CDL) "CDL" $schematic
    lvs "$layout $cell" "$schematic $cell" $env(SETUP) $env(LOG)

    if {![file isfile $env(LOG)]} {
        fail "$cell: netgen wrote no $env(LOG)"
    }
    set lines [split [read_text $env(LOG)] \n]
    set final [lsearch -all -inline -regexp $lines {^Final result: }]
    if {[llength $final] == 0} {
        fail "$cell: $env(LOG) holds no final result"
    }
    set verdict [lindex $final end]
    set matched [expr {$verdict eq "Final result: Circuits match uniquely." &&
                       [lsearch -regexp $lines {^Property errors were found\.}] < 0}]
    if {!$matched && ![regexp {^Final result: (Circuits match uniquely\.|Netlists do not match\.|Top level cell failed pin matching\.)$} $verdict]} {
        fail "$cell: unknown netgen result '$verdict' in $env(LOG)"
    }

    # the last comparison, from its summary on, holds netgen's mismatch lines
    set start [lindex [lsearch -all -regexp $lines {^Subcircuit summary:}] end]
    if {$start eq ""} {
        fail "$cell: $env(LOG) holds no subcircuit summary"
    }
    set detail {}
    foreach line [lrange $lines $start end] {
        if {[string trim $line] ne ""} {
            lappend detail $line
        }
    }

    if {$matched} {
        write_text $env(RESULT) "$cell pass\n[join $detail \n]\n"
        puts "$cell: pass"
    } else {
        write_text $env(RESULT) "$cell fail\n[join $detail \n]\n"
        puts "$cell: fail"
        puts [join $detail \n]
    }
}

# netgen -batch ends with status 0 after a tcl error
if {[catch main message]} {
    fail $message
}
exit 0
