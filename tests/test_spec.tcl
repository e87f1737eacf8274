# The specification table holds the brief's rows for both kits and the
# latch rows of issue 2 with their stated values; revisions stay within a
# factor of 2 and carry a reason; benches and checker use the spec's
# corners, R/C and extraction pairs and limits.

proc row_limit {row} { list [spec::get $row -min] [spec::get $row -max] }

test spec_brief_rows {
    set want {
        adc_rate     {6.25e6 {}}   adc_missing {{} 0}    adc_dnl    {-1 1}
        adc_sndr     {62 {}}       adc_offset  {-1 1}    adc_kickback {{} 0.5}
        adc_power    {{} 2.19e-3}
    }
    dict for {row lim} $want {
        expect {[dict exists $spec::rows $row]} "brief row $row"
        expect {[spec::get $row -kits] eq {sky130 sg13g2}} "$row on both kits"
        expect {[spec::get $row -kind] eq "binding"} "$row binding"
        lassign $lim lo hi; lassign [row_limit $row] glo ghi
        expect {($lo eq "" ? $glo eq "" : $glo == $lo) && ($hi eq "" ? $ghi eq "" : $ghi == $hi)} "$row limit $lim, have [row_limit $row]"
        expect {[spec::get $row -given] eq ""} "$row not revised"
    }
    foreach row {adc_sndr_under adc_sndr_slow} {
        expect {[spec::get $row -kind] eq "stretch"} "$row stretch"
        expect {![spec::is_unmet $row sky130]} "stretch row $row not on the unmet list"
    }
    foreach row [dict keys $want] { foreach kit {sky130 sg13g2} {
        expect {[spec::is_unmet $row $kit]} "unbuilt ADC row $row/$kit on the unmet list"
    } }
}

test spec_latch_rows {
    set want {
        latch_tdec {{} 1.5e-9} latch_sense {0.9 {}} latch_reset {{} 1e-9}
        latch_offset_mean {-2e-3 2e-3} latch_offset_sigma {{} 10e-3}
    }
    dict for {row lim} $want {
        expect {[row_limit $row] eq $lim} "$row limit $lim, have [row_limit $row]"
        expect {[spec::get $row -given] eq ""} "$row not revised"
    }
    expect {[dict get [spec::get latch_energy -given] -max] == 50e-15} "energy given as 50 fJ"
    foreach row [spec::rows {-block latch}] {
        expect {![spec::is_unmet $row sky130]} "latch row $row not on the unmet list"
    }
}

test spec_revisions_within_factor_2 {
    foreach row [dict keys $spec::rows] {
        set g [spec::get $row -given]
        set why [spec::get $row -why]
        if {$g eq ""} { expect {$why eq ""} "$row: a reason only with a revision"; continue }
        expect {[string length $why] > 40} "$row: a written reason"
        foreach side {-min -max} {
            if {![dict exists $g $side]} continue
            set old [dict get $g $side]; set new [spec::get $row $side]
            if {[spec::get $row -unit] eq "dB"} {
                expect {abs($new - $old) <= 6} "$row $side within 6 dB"
            } else {
                expect {$old != 0 && $new/$old <= 2.0 && $new/$old >= 0.5} "$row $side within a factor of 2 ($old -> $new)"
            }
        }
    }
}

# The corner table, as the issue states it.
test spec_corner_table {
    set want {
        tt {-fet tt -res nom  -cap nom  -temp 27  -vdd 1.80 -rc nom}
        ss {-fet ss -res high -cap high -temp 85  -vdd 1.62 -rc max}
        ff {-fet ff -res low  -cap low  -temp -40 -vdd 1.98 -rc min}
    }
    dict for {c w} $want {
        set have [spec::corner_of sky130 $c]
        dict for {k v} $w { expect {[dict get $have $k] == $v || [dict get $have $k] eq $v} "$c $k = $v" }
    }
    expect {[spec::pvt_corners sky130] eq {tt ss ff}} "three PVT corners"
    expect {[dict get [spec::corner_of sky130 mc] -fet] eq "tt"} "MC at tt"
}

# What the benches actually simulate and extract with, read back from the
# files the flow wrote in the reference run, against the corner table.
test spec_pairs_used_by_benches -needs main {
    use_kit
    set sim [file join $::mainbuild sky130 latch sim]
    foreach view {sch pex} {
        foreach c [spec::pvt_corners sky130] {
            set deck [flow::slurp [file join $sim $view $c decide.cir]]
            set cd [spec::corner_of sky130 $c]
            foreach {k file} [list -fet parameters_fet_ -res parameters_res_ -cap parameters_cap_] {
                set n [regexp -all "${file}[dict get $cd $k]\\.spice" $deck]
                expect {$n == 1} "$view/$c deck includes ${file}[dict get $cd $k]"
                expect {[regexp -all "${file}\[a-z\]+\\.spice" $deck] == 1} "$view/$c deck includes one ${file}*"
            }
            expect {[regexp "(?n)^\\.temp [dict get $cd -temp]$" $deck]} "$view/$c at [dict get $cd -temp] C"
            expect {[regexp "vdd=[dict get $cd -vdd] " $deck]} "$view/$c at [dict get $cd -vdd] V"
            expect {[regexp "MC_MM_SWITCH=0 " $deck]} "$view/$c without mismatch"
            if {$view eq "pex"} {
                set rc [dict get $cd -rc]
                expect {[string match "*pex/$rc/latch.spice*" $deck]} "$view/$c simulates the $rc extraction"
                set log [flow::slurp [file join $::mainbuild sky130 latch pex $rc extract.log]]
                expect {[string first "Extraction style is now \"[kit::extract_style $rc]\"" $log] >= 0} \
                    "$rc netlist extracted with Magic style [kit::extract_style $rc]"
            }
        }
    }
    set mc [flow::slurp [lindex [glob [file join $::mainbuild sky130 latch mc sch ramp n30 w*]] 0 ]/offset.cir]
    expect {[regexp "MC_MM_SWITCH=1 " $mc]} "MC with mismatch on"
    expect {[regexp {parameters_fet_tt\.spice} $mc]} "MC at tt"
}

# The bench conditions stated by the issue.
test spec_bench_conditions {
    use_kit
    source [file join $t::top benches latch bench.tcl]
    expect {[bench::c vid] == 0.88e-3} "+-0.88 mV (1 LSB) input"
    expect {[bench::c cload] == 5e-15} "5 fF on each output"
    expect {[bench::c vcm] == 0.9} "0.9 V common mode"
    expect {[bench::c vid] > 0.999*2*[kit::get vdd]/4096 && [bench::c vid] < 1.001*2*[kit::get vdd]/4096 + 1e-6} \
        "1 LSB of 12 bits over a 2 VDD differential span"
}
