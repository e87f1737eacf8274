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
        latch_offset_mean {-2e-3 2e-3} latch_offset_sigma {{} 10e-3} latch_energy_sg13g2 {{} 50e-15}
    }
    dict for {row lim} $want {
        expect {[row_limit $row] eq $lim} "$row limit $lim, have [row_limit $row]"
        expect {[spec::get $row -given] eq ""} "$row not revised"
    }
    foreach row {latch_tdec latch_sense latch_reset latch_offset_mean latch_offset_sigma
                 latch_drc_magic latch_drc_klayout latch_lvs latch_ring latch_pex_match latch_pex_floor} {
        expect {[spec::get $row -kits] eq {sky130 sg13g2}} "$row on both kits"
    }
    expect {[spec::get latch_energy -kits] eq "sky130" && [spec::get latch_energy_sg13g2 -kits] eq "sg13g2"} "one energy row a kit"
    expect {[dict get [spec::get latch_energy -given] -max] == 50e-15} "SKY130 energy given as 50 fJ"
    foreach kit {sky130 sg13g2} {
        foreach row [spec::rows [list -block latch -kits $kit]] {
            expect {![spec::is_unmet $row $kit]} "latch row $row not on the unmet list for $kit"
        }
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

# The corner tables, as the issues state them.
test spec_corner_table {
    set want {
        sky130 {
            tt  {-fet tt -res nom  -cap nom  -temp 27  -vdd 1.80 -rc nom}
            ss  {-fet ss -res high -cap high -temp 85  -vdd 1.62 -rc max}
            ff  {-fet ff -res low  -cap low  -temp -40 -vdd 1.98 -rc min}
        }
        sg13g2 {
            typ {-fet tt -res typ -cap typ -temp 27  -vdd 1.20 -rc nom}
            wcs {-fet ss -res wcs -cap wcs -temp 85  -vdd 1.08 -rc max}
            bcs {-fet ff -res bcs -cap bcs -temp -40 -vdd 1.32 -rc min}
        }
    }
    dict for {kit corners} $want {
        dict for {c w} $corners {
            set have [spec::corner_of $kit $c]
            dict for {k v} $w { expect {[dict get $have $k] == $v || [dict get $have $k] eq $v} "$kit $c $k = $v" }
        }
        expect {[spec::pvt_corners $kit] eq [dict keys $corners]} "three PVT corners on $kit"
        expect {[dict get [spec::corner_of $kit [spec::mc_corner $kit]] -fet] eq "tt"} "MC at tt FETs on $kit"
    }
}

# What the benches actually simulate and extract with, read back from the
# files the flow wrote in the reference run, against the corner tables:
# SKY130 composes parameter files, SG13G2 takes .lib sections.
proc model_patterns {kit cd mismatch} {
    set mm [expr {$mismatch ? "_mismatch" : ""}]
    if {$kit eq "sky130"} {
        return [list parameters_fet_[dict get $cd -fet]\\.spice {parameters_fet_[a-z]+\.spice} \
                     parameters_res_[dict get $cd -res]\\.spice {parameters_res_[a-z]+\.spice} \
                     parameters_cap_[dict get $cd -cap]\\.spice {parameters_cap_[a-z]+\.spice} \
                     "MC_MM_SWITCH=$mismatch " {MC_MM_SWITCH=}]
    }
    return [list "cornerMOSlv\\.lib mos_[dict get $cd -fet]$mm\n" {cornerMOSlv\.lib } \
                 "cornerRES\\.lib res_[dict get $cd -res]$mm\n" {cornerRES\.lib } \
                 "cornerCAP\\.lib cap_[dict get $cd -cap]$mm\n" {cornerCAP\.lib }]
}
test spec_pairs_used_by_benches -needs main {
    foreach kit {sky130 sg13g2} {
        use_kit $kit
        set sim [file join $::mainbuild $kit latch sim]
        foreach view {sch pex} {
            foreach c [spec::pvt_corners $kit] {
                set deck [flow::slurp [file join $sim $view $c decide.cir]]
                set cd [spec::corner_of $kit $c]
                foreach {want any} [model_patterns $kit $cd 0] {
                    expect {[regexp -all $want $deck] == 1} "$kit $view/$c deck loads $want"
                    expect {[regexp -all $any $deck] == 1} "$kit $view/$c deck loads one $any"
                }
                expect {[regexp "(?n)^\\.temp [dict get $cd -temp]$" $deck]} "$view/$c at [dict get $cd -temp] C"
                expect {[regexp "vdd=[dict get $cd -vdd] " $deck]} "$view/$c at [dict get $cd -vdd] V"
                if {$view eq "pex"} {
                    set rc [dict get $cd -rc]
                    expect {[string match "*pex/$rc/latch.spice*" $deck]} "$view/$c simulates the $rc extraction"
                    set log [flow::slurp [file join $::mainbuild $kit latch pex $rc extract.log]]
                    expect {[string first "Extraction style is now \"[kit::extract_style $rc]\"" $log] >= 0} \
                        "$rc netlist extracted with Magic style [kit::extract_style $rc]"
                }
            }
        }
        set mcdeck [flow::slurp [lindex [glob [file join $::mainbuild $kit latch mc sch ramp n30 w*]] 0]/offset.cir]
        foreach {want any} [model_patterns $kit [spec::corner_of $kit [spec::mc_corner $kit]] 1] {
            expect {[regexp -all $want $mcdeck] == 1} "$kit MC deck loads $want"
        }
    }
}

# The bench conditions stated by the issues: 1 LSB of 12 bits over a
# 2*VDD differential span at VDD/2 common mode, 5 fF a side.
test spec_bench_conditions {
    foreach {kit vid vcm} {sky130 0.88e-3 0.9 sg13g2 0.586e-3 0.6} {
        use_kit $kit
        source [file join $t::top benches latch bench.tcl]
        expect {[bench::c vid] == $vid} "+-$vid V (1 LSB) input on $kit"
        expect {[bench::c cload] == 5e-15} "5 fF on each output"
        expect {[bench::c vcm] == $vcm} "$vcm V common mode on $kit"
        set lsb [expr {2*[kit::get vdd]/4096}]
        expect {abs([bench::c vid] - $lsb) < 0.002*$lsb + 1e-6} "1 LSB of 12 bits over a 2 VDD span on $kit"
    }
}
