# The specification table holds the brief's rows for both kits and the
# latch rows of issues 2 and 5 with their stated values; every row keeps
# the limit of the committed table (tests/cases/limits.tcl) and no row can
# carry a revised one; benches and checker use the spec's corners, R/C and
# extraction pairs and limits.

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
        latch_tdec {{} 1.5e-9} latch_sense {0.9 {}} latch_reset {{} 1e-9} latch_energy {{} 50e-15}
        latch_offset_mean {-2e-3 2e-3} latch_offset_sigma {{} 10e-3} latch_pex_floor {0.1 {}}
        latch_pex_match {{} 0.05} cmp_pex_floor {0.1 {}}
    }
    dict for {row lim} $want {
        expect {[row_limit $row] eq $lim} "$row limit $lim, have [row_limit $row]"
    }
    foreach row {latch_tdec latch_sense latch_reset latch_energy latch_offset_mean latch_offset_sigma
                 latch_drc_magic latch_drc_klayout latch_lvs latch_ring latch_pex_match latch_pex_floor} {
        expect {[spec::get $row -kits] eq {sky130 sg13g2}} "$row on both kits"
    }
}

# The committed table of limits, row by row: {row kits kind min max}.
proc fixed_limits {} {
    set rows {}
    foreach line [split [flow::slurp [file join $t::top tests cases limits.tcl]] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[llength $line] != 5} { error "limits.tcl: not {row kits kind min max}: $line" }
        lappend rows $line
    }
    return $rows
}
# Every difference between the spec's rows and the table, as text.
proc limit_differences {table} {
    set bad {}
    set seen {}
    foreach r $table {
        lassign $r row kits kind lo hi
        lappend seen $row
        if {![dict exists $spec::rows $row]} { lappend bad "$row: in the table, not in the spec"; continue }
        foreach {k want} [list -kits $kits -kind $kind -min $lo -max $hi] {
            set have [spec::get $row $k]
            set same [expr {$k in {-min -max} && $have ne "" && $want ne ""
                            ? [string is double -strict $have] && $have == $want : $have eq $want}]
            if {!$same} { lappend bad "$row $k: spec {$have}, table {$want}" }
        }
    }
    foreach row [dict keys $spec::rows] {
        if {$row ni $seen} { lappend bad "$row: in the spec, not in the table" }
    }
    return $bad
}

test spec_limits_fixed {
    set bad [limit_differences [fixed_limits]]
    expect {![llength $bad]} "the spec to hold the committed limits: [join $bad {; }]"
    expect {[llength [fixed_limits]] == [dict size $spec::rows] && [dict size $spec::rows] >= 40} "every row in the table"
}

# The comparison catches each kind of change: a limit moved either way on
# either side, a side added, kits or kind changed, a row dropped or added.
test spec_limits_catch_each_change {
    set table [fixed_limits]
    set saved $spec::rows
    set cases [list \
        {adc_sndr -min 61.99} {adc_sndr -min 62.01} {latch_energy -max 50.1e-15} {latch_energy -max 49.9e-15} \
        {latch_pex_floor -min 0.0999} {cmp_pex_floor -min 0.05} {cmp_tdec -max 4.15e-9} {adc_dnl -max 1.001} \
        {adc_dnl -min -1.001} {adc_rate -max 1e9} {adc_power -min 0} {latch_energy -kits sky130} {adc_sndr_slow -kind binding}]
    foreach c $cases {
        lassign $c row key v
        set spec::rows $saved
        dict set spec::rows $row $key $v
        expect {[llength [limit_differences $table]] == 1} "$row $key $v noticed: [limit_differences $table]"
    }
    set spec::rows $saved
    dict unset spec::rows latch_sense
    expect {[llength [limit_differences $table]] == 1} "a dropped row noticed"
    set spec::rows $saved
    dict set spec::rows latch_new [dict get $saved latch_sense]
    expect {[llength [limit_differences $table]] == 1} "a row without its line noticed"
    set spec::rows $saved
    expect {![llength [limit_differences $table]]} "the table itself passes"
}

# A row takes no option for a revised limit: -given and -why are refused
# like any unknown option.
test spec_no_revision_option {
    foreach opt {-given -why -revised} {
        set rc [catch {spec::row test_row -kits sky130 -block latch -figure x -bench b -unit fJ -max 1 $opt {-max 2}} err]
        expect {$rc == 1 && [string match "*unknown option $opt*" $err]} "$opt refused: $err"
    }
    expect {![dict exists $spec::rows test_row]} "no row made"
    foreach row [dict keys $spec::rows] {
        expect {![dict exists [dict get $spec::rows $row] -given] && ![dict exists [dict get $spec::rows $row] -why]} "$row carries no revision"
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

# Every block, cell, view and planted fault of spec/blocks.tcl is built or
# stands in the unmet list, never both; every row gates a block of the
# table; and the brief's blocks and proof faults are all in it.
test spec_items_built_or_listed {
    source [file join $t::top flow check.tcl]
    lassign [check::items] fails lines
    puts [join [lsearch -all -inline -not $lines UNBUILT*] \n]
    expect {$fails == 0} "every item built or listed:\n[join [lsearch -all -inline $lines FAIL*] \n]"
    foreach row [dict keys $spec::rows] {
        expect {[dict exists $spec::blocks [spec::get $row -block]]} "$row's block [spec::get $row -block] in spec/blocks.tcl"
    }
    foreach b {adc sampler dac comparator latch sar adc_driver ia matched_filter} {
        expect {[dict exists $spec::blocks $b]} "block $b in the table"
    }
    foreach v {symbol lef veriloga datasheet layout} {
        expect {$v in [dict get $spec::blocks adc -views]} "the ADC's $v view in the table"
    }
    foreach f {msb_missized rbig_shorted input_halved dac_net_opened mim_spacing_cut ring_deleted beh_bit_swap} {
        expect {[dict exists $spec::faults $f]} "the brief's planted fault $f in the table"
    }
}

# The item check catches each kind of slip, one item at a time, on either
# kit: an unbuilt item taken off the list, a built one left on it, a fault
# whose test is gone, a list entry naming nothing, a new block with no view
# built and none listed.
test spec_items_catch_each_slip {
    source [file join $t::top flow check.tcl]
    set tests [check::test_names]
    set saved [list $spec::unbuilt $spec::blocks]
    proc restore {} { lassign $::saved spec::unbuilt spec::blocks }
    lassign [check::items {} $tests] f0
    expect {$f0 == 0} "the tree passes"
    foreach kit {sky130 sg13g2} {
        restore; dict unset spec::unbuilt [list view:sampler/layout $kit]
        lassign [check::items {} $tests] f lines
        expect {$f == 1 && [llength [lsearch -all $lines "FAIL*view:sampler/layout*$kit*neither built*"]] == 1} "$kit: an unbuilt view off the list fails:\n[join [lsearch -all -inline $lines FAIL*] \n]"
        restore; spec::unbuilt view:latch/layout $kit "test"
        lassign [check::items {} $tests] f lines
        expect {$f == 1 && [llength [lsearch -all $lines "FAIL*view:latch/layout*$kit*still in the unmet list"]] == 1} "$kit: a built view on the list fails"
        restore
        lassign [check::items {} [lsearch -all -inline -not -exact $tests fault_cmp_ring_deleted_$kit]] f lines
        expect {$f == 1 && [llength [lsearch -all $lines "FAIL*fault:ring_deleted*$kit*"]] == 1} "$kit: a fault without its test fails"
        restore; spec::unbuilt view:nothing/schematic $kit "test"
        lassign [check::items {} $tests] f lines
        expect {$f == 1} "$kit: an entry naming no item fails"
    }
    restore; spec::block newblock -kits sg13g2 -views {schematic}
    lassign [check::items {} $tests] f lines
    expect {$f == 1 && [llength [lsearch -all $lines "FAIL*view:newblock/schematic*sg13g2*"]] == 1} "a new block neither built nor listed fails"
    restore
}
