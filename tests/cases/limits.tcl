# Every row of the specification with its kits, kind and limits as they
# stand after the outside review's repair (issue 13): limits in SI units.
# tests/test_spec.tcl holds spec/rows.tcl to this table both ways: a row
# whose kits, kind or limit differ, a row missing from the table, or a line
# here without its row fails. A limit never changes; a new row of a later
# issue adds its line here with the block it gates.
# row {kits} kind {min} {max}
adc_dnl {sky130 sg13g2} binding -1 1
adc_kickback {sky130 sg13g2} binding {} 0.5
adc_missing {sky130 sg13g2} binding {} 0
adc_offset {sky130 sg13g2} binding -1 1
adc_power {sky130 sg13g2} binding {} 2.19e-3
adc_rate {sky130 sg13g2} binding 6.25e6 {}
adc_sndr {sky130 sg13g2} binding 62 {}
adc_sndr_slow {sky130 sg13g2} stretch 62 {}
adc_sndr_under {sky130 sg13g2} stretch 62 {}
cmp_drc_klayout {sky130 sg13g2} binding {} 0
cmp_drc_magic {sky130 sg13g2} binding {} 0
cmp_kickback {sky130 sg13g2} binding {} 0.1
cmp_lvs {sky130 sg13g2} binding {} 0
cmp_noise {sky130 sg13g2} binding {} 0.43
cmp_offset_sigma {sky130 sg13g2} binding {} 5
cmp_offset_trimmed {sky130 sg13g2} binding -0.5 0.5
cmp_pex_floor {sky130 sg13g2} binding 0.1 {}
cmp_pex_match {sky130 sg13g2} binding {} 0.05
cmp_power {sky130 sg13g2} binding {} 0.9e-3
cmp_recovery {sky130 sg13g2} binding 0.9 {}
cmp_ring {sky130 sg13g2} binding {} 0
cmp_sense {sky130 sg13g2} binding 0.9 {}
cmp_tdec {sky130 sg13g2} binding {} 3.46e-9
cmp_trim_cover {sky130 sg13g2} binding 1 {}
cmp_trim_step_max {sky130 sg13g2} binding {} 1.5
cmp_trim_step_min {sky130 sg13g2} binding 0.5 {}
dac_power {sky130 sg13g2} binding {} 0.4e-3
dac_settle {sky130 sg13g2} binding {} 0.5
latch_drc_klayout {sky130 sg13g2} binding {} 0
latch_drc_magic {sky130 sg13g2} binding {} 0
latch_energy {sky130 sg13g2} binding {} 50e-15
latch_lvs {sky130 sg13g2} binding {} 0
latch_offset_mean {sky130 sg13g2} binding -2e-3 2e-3
latch_offset_sigma {sky130 sg13g2} binding {} 10e-3
latch_pex_floor {sky130 sg13g2} binding 0.1 {}
latch_pex_match {sky130 sg13g2} binding {} 0.05
latch_reset {sky130 sg13g2} binding {} 1e-9
latch_ring {sky130 sg13g2} binding {} 0
latch_sense {sky130 sg13g2} binding 0.9 {}
latch_tdec {sky130 sg13g2} binding {} 1.5e-9
logic_power {sky130 sg13g2} binding {} 0.3e-3
pch_residual {sky130 sg13g2} binding {} 480
rdac_power {sky130 sg13g2} binding {} 0.1e-3
sample_hd {sky130 sg13g2} binding {} -76
sample_power {sky130 sg13g2} binding {} 0.1e-3
cdac_cal_err_max {sky130 sg13g2} binding {} 64
cdac_cal_err_min {sky130 sg13g2} binding -64 {}
cdac_uncal_err_max {sky130 sg13g2} binding {} 0.5
cdac_uncal_err_min {sky130 sg13g2} binding -0.5 {}
cdac_top_ratio {sky130 sg13g2} binding {} 0.059
cdac_dnl {sky130 sg13g2} binding -1 1
cdac_missing {sky130 sg13g2} binding {} 0
cdac_mc_dnl_sigma {sky130 sg13g2} binding {} 0.1667
cdac_mc_hand_ratio {sky130 sg13g2} binding 0.707 1.414
cdac_mc_msb_sigma {sky130 sg13g2} binding {} 21.3
cdac_drc_magic {sky130 sg13g2} binding {} 0
cdac_drc_klayout {sky130 sg13g2} binding {} 0
cdac_lvs {sky130 sg13g2} binding {} 0
cdac_pex_match {sky130 sg13g2} binding {} 0.05
