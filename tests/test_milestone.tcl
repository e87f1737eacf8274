# Milestone one (issue 6): the table is fixed. Every limit stays as the
# committed fixture has it, unless the row carries the fixture's value as
# -given and a written reason; no row of the fixture disappears. The hand
# analysis prints the table on both kits, confirms each ADC row, and the
# block budgets in the spec are the ones it derives.

proc milestone_rows {} {
    set rows {}
    foreach line [split [flow::slurp [file join $t::top tests cases milestone1_limits.tcl]] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lappend rows $line
    }
    return $rows
}

test spec_milestone_limits {
    set n 0
    foreach r [milestone_rows] {
        lassign $r row kits lo hi
        expect {[dict exists $spec::rows $row]} "milestone row $row still in the table"
        expect {[spec::get $row -kits] eq $kits} "$row on $kits"
        set same [expr {[spec::get $row -min] eq $lo && [spec::get $row -max] eq $hi}]
        if {!$same} {
            set g [dict merge {-min {} -max {}} [spec::get $row -given]]
            expect {[dict get $g -min] eq $lo && [dict get $g -max] eq $hi && [string length [spec::get $row -why]] > 40} \
                "$row changed from {$lo $hi} to {[spec::get $row -min] [spec::get $row -max]} without -given {$lo $hi} and a reason"
        }
        incr n
    }
    expect {$n >= 30} "the fixture holds the table ($n rows)"
}

# The fixture test catches a changed limit: a copy of the table with one
# limit moved fails it.
test spec_milestone_catches_a_change {
    set row adc_sndr
    set saved [dict get $spec::rows $row]
    dict set spec::rows $row -min 61
    set caught [catch {
        foreach r [milestone_rows] {
            lassign $r name kits lo hi
            if {$name ne $row} continue
            if {[spec::get $name -min] ne $lo} { error "changed" }
        }
    }]
    dict set spec::rows $row $saved
    expect {$caught} "a moved limit is noticed"
}

foreach kit [kits] {
    test hand_adc_table_$kit [string map [list @KIT@ $kit] {
        use_kit @KIT@
        set out [make_ok $::rundir KIT=@KIT@ BLOCK=adc hand]
        foreach item {full_scale lsb mim_density mim_mismatch res_sheet ktc_budget unit_cap array_cap dnl_uncal dnl_cal
                      cal_range cycle_time dac_tau rdac_string r_sample_max hd_tg hd_bootstrap cmp_noise trim rbig
                      pch_residual kickback driver_gbw p_dac p_comparator adc_power fom_schreier} {
            expect {[regexp "(?n)^$item\\s+\\S" $out]} "item $item printed on @KIT@"
        }
        # Every brief row confirmed, with an estimate that its limit accepts.
        foreach row {adc_rate adc_dnl adc_missing adc_sndr adc_offset adc_kickback adc_power} {
            expect {[regexp "(?n)^$row\\s.*confirmed" $out]} "$row confirmed on @KIT@"
        }
        set table [flow::read_results [file join $::rundir @KIT@ adc hand table.tcl]]
        foreach row {adc_rate adc_dnl adc_sndr adc_offset adc_power} {
            expect {[spec::judge $row [lindex [dict get $table $row] 0]] eq "pass"} "$row estimate inside its limit on @KIT@"
        }
        # The block budgets in the spec are the hand analysis' own, rounded
        # at most 5 % (the power rows are budgets above the estimates).
        foreach row {cmp_noise cmp_offset_sigma cmp_offset_trimmed cmp_tdec dac_settle pch_residual sample_hd} {
            set est [lindex [dict get $table $row] 0]
            set lim [expr {[spec::get $row -max] ne "" ? [spec::get $row -max] : [spec::get $row -min]}]
            expect {abs($est - $lim) <= 0.05*abs($lim)} "$row: spec $lim, hand @KIT@ $est"
        }
        foreach row {cmp_power dac_power rdac_power logic_power sample_power} {
            expect {[spec::judge $row [lindex [dict get $table $row] 0]] eq "pass"} "$row estimate inside its budget on @KIT@"
        }
        # The behavioural parameter file is written from the same figures.
        set beh [flow::read_results [file join $::rundir @KIT@ adc hand beh.tcl]]
        expect {[llength [dict get $beh weights]] == 13 && [dict get $beh vref] == [kit::get vdd]} "beh.tcl written on @KIT@: $beh"
    }]
}

# The one revision milestone one made (cmp_tdec) is printed with its first
# figure and reason by the hand analysis that set it.
test hand_adc_prints_revision {
    set out [make_ok $::rundir BLOCK=adc hand]
    foreach row [dict keys $spec::rows] {
        if {[spec::get $row -given] eq "" || [string first hand/adc.tcl [spec::get $row -source]] < 0} continue
        expect {[string first "revised: $row [spec::given_text $row] -> [spec::limit_text $row]" $out] >= 0} "$row revision printed:\n$out"
    }
}
