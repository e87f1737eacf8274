# Milestone one (issue 6): the hand analysis prints the table on both
# kits, confirms each ADC row, and the block budgets in the spec are the
# ones it derives. (The limits themselves are held to the committed table
# by tests/test_spec.tcl.)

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
