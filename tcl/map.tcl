set script map.tcl
set outputs {NETLIST}
source [file join [file dirname [file normalize [info script]]] steps.tcl]

proc main {} {
    global env

    # inputs
    foreach name {LIBERTY DESIGN TOP NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "environment variable $name is not set"
        }
    }
    foreach {name label} {LIBERTY "Liberty library" DESIGN "design"} {
        if {![file isfile $env($name)] || ![file readable $env($name)]} {
            fail "no $label $env($name)"
        }
    }
    file delete -force $env(NETLIST)

    # synthesis and mapping
    yosys read_liberty -lib $env(LIBERTY)
    yosys read_verilog $env(DESIGN)
    yosys synth -top $env(TOP)
    yosys abc -liberty $env(LIBERTY)
    yosys opt_clean
    yosys stat -liberty $env(LIBERTY)

    # -noexpr writes any cell that abc left unmapped as an instance of its
    # internal type, where the map check finds it outside the library
    yosys write_verilog -noattr -noexpr $env(NETLIST)
    require_file $env(NETLIST) write_verilog
}

if {[catch main message]} {
    fail $message
}
