# the kit's sky130A setup, with the kit CDL's device names equated to the
# names that magic writes
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# cdl model, extracted model
set device_names {
    nfet_01v8               sky130_fd_pr__nfet_01v8
    special_nfet_01v8       sky130_fd_pr__special_nfet_01v8
    pfet_01v8_hvt           sky130_fd_pr__pfet_01v8_hvt
    special_pfet_01v8_hvt   sky130_fd_pr__special_pfet_01v8_hvt
}

# the CDL's M cards are read as four-pin black boxes (lvs.tcl declares
# them), so they take the same rules as the kit gives the extracted devices.
# a card with m=4 is read as four devices and merged again in parallel
foreach {cdl extracted} $device_names {
    foreach circuit {1 2} {
        if {[lsearch [cells list -all -circuit$circuit] $cdl] < 0} {
            continue
        }
        set class "-circuit$circuit $cdl"
        permute $class 1 3
        property $class parallel enable
        property $class parallel {l critical}
        property $class parallel {w add}
        property $class tolerance {w 0.01} {l 0.01}
        property $class delete as ad ps pd mult sa sb sd nf nrd nrs area perim topography
    }
    if {[lsearch [cells list -all -circuit1] $extracted] >= 0 &&
        [lsearch [cells list -all -circuit2] $cdl] >= 0} {
        equate classes "-circuit1 $extracted" "-circuit2 $cdl"
    }
}
