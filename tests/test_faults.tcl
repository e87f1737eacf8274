# Planted faults (issue 2, item 7): each on a copy in its own run folder;
# the test passes only if the gate fails for the planted reason.

# a. One input device halved in width -> the offset row fails.
test fault_a_input_device_halved {
    set sch [schematic_with $::rundir {"name=M1\nW=2\n" "name=M1\nW=1\n"}]
    make_ok $::rundir SCH=$sch mc30
    set r [results $::rundir mc sch ramp n30]
    expect {[spec::judge latch_offset_mean [dict get $r offset_mean]] eq "miss"} "offset mean row to fail: $r"
}

# b. A net opened in the layout -> LVS fails.
test fault_b_net_opened {
    make_ok $::rundir PATCH=[file join $t::top tests cases latch_open_net.tcl] lvs
    set r [results $::rundir lvs]
    expect {[spec::judge latch_lvs [dict get $r mismatches]] eq "miss"} "LVS to fail: $r"
}

# c. A metal spacing cut -> both DRC decks fail.
test fault_c_spacing_cut {
    make_ok $::rundir PATCH=[file join $t::top tests cases latch_spacing_cut.tcl] drc
    set r [results $::rundir drc]
    expect {[spec::judge latch_drc_magic [dict get $r magic_errors]] eq "miss"} "Magic DRC to fail: $r"
    expect {[spec::judge latch_drc_klayout [dict get $r klayout_errors]] eq "miss"} "KLayout DRC to fail: $r"
}

# d. The guard ring deleted -> the ring check fails.
test fault_d_ring_deleted {
    make_ok $::rundir PATCH=[file join $t::top tests cases latch_ring_deleted.tcl] ring
    set r [results $::rundir ring]
    expect {[spec::judge latch_ring [dict get $r open_gates]] eq "miss"} "ring check to fail: $r"
    expect {[dict get $r gates] == 11} "all 11 gates found: $r"
}

# e. outp and outn swapped at the pins -> the sense row fails at every corner.
test fault_e_outputs_swapped {
    # The device-side labels swap; the pins keep their names.
    set text [flow::slurp [file join $t::top xschem sky130 latch.sch]]
    set lines {}
    foreach line [split $text \n] {
        if {[string match {C {lab_pin.sym}*} $line]} {
            set line [string map {lab=outp lab=outn lab=outn lab=outp} $line]
        }
        lappend lines $line
    }
    set sch [file join $::rundir latch.sch]
    flow::spit $sch [join $lines \n]
    make_ok $::rundir SCH=$sch sim
    foreach c {tt ss ff} {
        set r [results $::rundir sim sch $c]
        expect {[spec::judge latch_sense [dict get $r sense]] eq "miss"} "sense row to fail at $c: $r"
    }
}
