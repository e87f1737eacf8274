# Hand analysis: it runs on the schematic's sizes and prints each spec
# row's estimate beside its limit. The reference flow
# "main" runs it once a kit (make hand after make signoff, into the same
# run folder: tests/run.tcl) and keeps its printed table as hand-<kit>.txt
# there; these tests read that table and the files beside it.

# The printed hand analysis of a kit's latch, from the reference flow.
proc hand_printed {kit} {
    set f [file join $::mainbuild hand-$kit.txt]
    expect {[file exists $f]} "the reference flow's hand analysis $f"
    set out [flow::slurp $f]
    expect {[regexp "(?n)^$kit latch: hand analysis$" $out]} "a $kit latch hand analysis in $f:\n$out"
    return $out
}

test hand_analysis_prints_limits -needs main {
    set out [hand_printed sky130]
    foreach row {latch_energy latch_offset_sigma} {
        expect {[regexp "(?n)^$row\\s+\\S+ \\S+\\s+[string map {. \\. ( \\( ) \\)} [spec::limit_text $row]]\\s" $out]} "$row printed beside its limit [spec::limit_text $row]:\n$out"
    }
    expect {![regexp {(?n)^revised:} $out]} "no revision printed:\n$out"
    expect {[regexp {latch_offset_sigma\s+[0-9.]+ mV} $out]} "an offset estimate:\n$out"
}

# The energy estimate names its floor at ff, 1.98 V (the load alone and
# the node capacitances), a number below the printed estimate.
test hand_energy_floor_printed -needs main {
    set out [hand_printed sky130]
    expect {[regexp {(?n)^latch_energy\s+([0-9.]+) fJ .*\mff 1\.98 V: floor, load alone ([0-9.]+) fJ} $out -> est load]} "an ff energy floor:\n$out"
    expect {$load > 0 && $load < $est} "load alone $load fJ below the estimate $est fJ"
}

# The offset estimate (issue 5, item g): each cross-coupled pair's Pelgrom
# term is divided by a divider measured by a series gate source
# (benches/latch/xsens.*), and every Pelgrom term carries the model's W/L
# factor. Both kits.
proc hand_offset_basis {kit} {
    set out [hand_printed $kit]
    expect {[regexp {(?n)^latch_offset_sigma\s+\S+ mV.*$} $out line]} "an offset row on $kit:\n$out"
    return $line
}

test hand_cross_divider_measured -needs main {
    foreach kit {sky130 sg13g2} {
        set line [hand_offset_basis $kit]
        expect {[regexp {cross NMOS [^;]*/ divider ([0-9.]+) measured} $line -> d3]} "an NMOS divider on $kit: $line"
        expect {$d3 > 3 && $d3 < 30} "NMOS divider $d3 on $kit between 3 and 30"
        expect {[regexp {cross PMOS [^;]*/ divider ([0-9.]+) measured} $line -> d5]} "a PMOS divider on $kit: $line"
        # The printed figure is the one the bench wrote.
        set r [flow::read_results [file join $::mainbuild $kit latch hand xsens results.tcl]]
        expect {abs([dict get $r divider_M3] - $d3) < 0.01 && abs([dict get $r divider_M5] - $d5) < 0.01} \
            "printed dividers $d3 $d5 as measured on $kit: $r"
        # Plus and minus source move the trip point opposite ways.
        expect {[dict get $r trip_plus_M3] * [dict get $r trip_minus_M3] < 0} "M3 trip points of opposite sign on $kit: $r"
    }
}

test hand_avt_factor_applied -needs main {
    foreach kit {sky130 sg13g2} {
        set line [hand_offset_basis $kit]
        set flow::opt [dict create kit $kit block latch build $::mainbuild]
        kit::load $kit
        set sz [dict create]
        foreach dev [flow::devices [file join $::mainbuild $kit latch netlist latch_lvs.spice]] {
            dict set sz [dict get $dev dev] [list [dict get $dev w] [dict get $dev l]]
        }
        set nsum 0.0
        foreach {what dev type} {{input pair} M1 nmos {cross NMOS} M3 nmos {cross PMOS} M5 pmos} {
            expect {[regexp "$what (\[0-9.\]+) mV \\($dev " $line -> printed]} "a $what term on $kit: $line"
            lassign [dict get $sz $dev] w l
            set f [kit::avt_factor $type $w $l]
            set want [expr {sqrt(2)*[kit::get avt_$type]*$f/sqrt($w*$l)*1e3}]
            expect {abs($printed - $want) <= 0.002} "$what term $printed mV = sqrt(2)*avt*$f/sqrt($w*$l) = $want mV on $kit"
            if {$type eq "nmos"} { set nsum [expr {$nsum + abs($f - 1)}] }
        }
        # SKY130's nfet model scales the Pelgrom term well above 1 at these sizes.
        if {$kit eq "sky130"} { expect {$nsum > 0.5} "the sky130 NMOS factors differ from 1" }
    }
}
