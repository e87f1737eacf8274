# Milestone one (issue 6): the specification table as fixed by the hand
# analysis (make hand BLOCK=adc). tests/test_milestone.tcl holds spec/rows.tcl
# to it: a limit may differ from this only with its -given set to the
# value here and a written -why; no row here may disappear.
# row {kits} {min} {max}
adc_dnl {sky130 sg13g2} -1 1
adc_kickback {sky130 sg13g2} {} 0.5
adc_missing {sky130 sg13g2} {} 0
adc_offset {sky130 sg13g2} -1 1
adc_power {sky130 sg13g2} {} 2.19e-3
adc_rate {sky130 sg13g2} 6.25e6 {}
adc_sndr {sky130 sg13g2} 62 {}
adc_sndr_slow {sky130 sg13g2} 62 {}
adc_sndr_under {sky130 sg13g2} 62 {}
cmp_noise {sky130 sg13g2} {} 0.43
cmp_offset_sigma {sky130 sg13g2} {} 5
cmp_offset_trimmed {sky130 sg13g2} -0.5 0.5
cmp_power {sky130 sg13g2} {} 0.9e-3
cmp_tdec {sky130 sg13g2} {} 4.15e-9
dac_power {sky130 sg13g2} {} 0.4e-3
dac_settle {sky130 sg13g2} {} 0.5
latch_drc_klayout {sky130 sg13g2} {} 0
latch_drc_magic {sky130 sg13g2} {} 0
latch_energy sky130 {} 100e-15
latch_energy_sg13g2 sg13g2 {} 50e-15
latch_lvs {sky130 sg13g2} {} 0
latch_offset_mean {sky130 sg13g2} -2e-3 2e-3
latch_offset_sigma {sky130 sg13g2} {} 10e-3
latch_pex_floor {sky130 sg13g2} 0.05 {}
latch_pex_match {sky130 sg13g2} {} 0.05
latch_reset {sky130 sg13g2} {} 1e-9
latch_ring {sky130 sg13g2} {} 0
latch_sense {sky130 sg13g2} 0.9 {}
latch_tdec {sky130 sg13g2} {} 1.5e-9
logic_power {sky130 sg13g2} {} 0.3e-3
pch_residual {sky130 sg13g2} {} 480
rdac_power {sky130 sg13g2} {} 0.1e-3
sample_hd {sky130 sg13g2} {} -76
sample_power {sky130 sg13g2} {} 0.1e-3
