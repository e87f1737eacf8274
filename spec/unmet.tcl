# spec/unmet.tcl -- THE list of binding rows not yet met. CI prints it.
# A row missing and not listed here fails CI; a listed row that now passes
# fails CI too, until it is taken off. No release is cut while it holds a row.

foreach kit {sky130 sg13g2} {
    foreach row {adc_rate adc_missing adc_dnl adc_sndr adc_offset adc_kickback adc_power} {
        spec::unmet $row $kit "the ADC is not built yet: its behavioural view runs (make BLOCK=adc beh), the transistor blocks follow"
    }
    foreach row {dac_settle dac_power rdac_power logic_power pch_residual sample_hd sample_power} {
        spec::unmet $row $kit "block budget from milestone one; its block is not built yet"
    }
}

# The comparator (issue 8): laid out, clean in DRC, LVS and the ring check
# on both kits; these rows are not met yet after extraction (or, where
# said, on the schematic). Figures: reports/comparator-<kit>.md.
set trim_why "one trim unit cannot hold every step within 0.5..1.5 over the corners, the codes and both views: the step follows the latch input pair's overdrive (largest at the fast corner) and shrinks by about a quarter toward codes +-15, and the extraction's wiring on lp/ln cuts it further; it needs a trim whose step does not follow the corner"
spec::unmet cmp_trim_step_min  sg13g2 "$trim_why (wcs: 0.48 on the schematic, 0.42 extracted)"
spec::unmet cmp_trim_step_max  sg13g2 "$trim_why (bcs: 1.52 on the schematic)"
spec::unmet cmp_offset_trimmed sg13g2 "the trim step reaches 1.14 LSB at typ on the schematic: the largest residual after the search over 30 samples is 0.55 LSB (extraction 0.43); a step nearer 0.8 LSB, see cmp_trim_step_min"
spec::unmet cmp_recovery       sg13g2 "extracted, at wcs and bcs the decision after a full-scale input of the other sign follows the old one: preamp1's reset leaves about 1.6 mV on o1 at wcs, and at bcs the vss rail's IR drop across the latch offsets code 0 by -0.48 LSB; larger reset switches cost gain (noise past 0.43 LSB)"
set pex_slow "the extraction decides late: the latch clock comes 2.0 ns after clk at tt (2.8-3.0 ns at ss) and the latch and SR latch need 1.5 ns more with 15 fF of wiring on each latch node, so tt takes 3.59 ns and ss does not decide inside its 4.6 ns evaluation"
spec::unmet cmp_tdec           sky130 "$pex_slow"
spec::unmet cmp_sense          sky130 "$pex_slow (ss)"
spec::unmet cmp_recovery       sky130 "$pex_slow (ss)"
spec::unmet cmp_trim_step_min  sky130 "$trim_why (extracted: 0.39 at tt, 0.45 at ff, none at ss)"
spec::unmet cmp_trim_step_max  sky130 "$trim_why (extracted ss: no decision)"
set pex_mc "the 30-run Monte Carlo on the extraction decides too late for the ramp's 6 ns clock (about 2.9 ns of evaluation against 3.5 ns at tt): its samples saturate"
spec::unmet cmp_offset_sigma   sky130 "$pex_mc (schematic 3.3 LSB)"
spec::unmet cmp_offset_trimmed sky130 "$pex_mc; on the schematic the trim step up to 1.2 LSB leaves a worst residual of 0.54 LSB over 30 samples"
spec::unmet cmp_trim_cover     sky130 "$pex_mc (schematic 1.53)"
unset trim_why pex_slow pex_mc
