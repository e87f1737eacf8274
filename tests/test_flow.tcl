# The reference flow: every latch row met (schematic and extracted, all
# corners, MC), the brief's ADC rows on the unmet list, seeds repeatable,
# and the committed datasheet made from these very figures.

test flow_spec_check -needs main {
    set rc [catch {exec tclsh [file join $t::top flow check.tcl] -build $::mainbuild} out]
    puts $out
    expect {$rc == 0} "the spec check to pass:\n$out"
    foreach row [spec::rows {-block latch}] {
        expect {[regexp "(?n)^PASS +$row +sky130 +met " $out]} "$row met"
    }
}

test flow_ring_finds_every_gate -needs main {
    set r [results $::mainbuild ring]
    expect {[dict get $r gates] == 11 && [dict get $r open_gates] == 0} "11 gates, all enclosed: $r"
}

test flow_mc_seeds_repeatable -needs main {
    file mkdir [file join $::rundir sky130 latch]
    file copy [file join $::mainbuild sky130 latch netlist] [file join $::rundir sky130 latch netlist]
    exec tclsh [file join $t::top flow mc.tcl] -build $::rundir -view sch -runs 30 -jobs 3
    set a [flow::slurp [file join $::mainbuild sky130 latch mc sch ramp n30 samples.tcl]]
    set b [flow::slurp [file join $::rundir sky130 latch mc sch ramp n30 samples.tcl]]
    expect {$a eq $b} "the same 30 offsets whatever the split over workers"
}

test flow_datasheet_current -needs main {
    exec tclsh [file join $t::top flow datasheet.tcl] -build $::mainbuild -out $::rundir -png 0
    set strip {{text} { regsub {(?s)<!-- mc300 -->.*<!-- /mc300 -->} $text {} }}
    set made [apply $strip [flow::slurp [file join $::rundir latch-sky130.md]]]
    set kept [apply $strip [flow::slurp [file join $t::top reports latch-sky130.md]]]
    if {$made ne $kept} {
        set ml [split $made \n]; set kl [split $kept \n]
        for {set i 0} {$i < max([llength $ml],[llength $kl])} {incr i} {
            if {[lindex $ml $i] ne [lindex $kl $i]} { error "datasheet differs at line [expr {$i+1}]:\n made: [lindex $ml $i]\n kept: [lindex $kl $i]" }
        }
    }
}
