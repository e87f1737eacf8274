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
set trim_why "one trim unit cannot hold every step within 0.5..1.5 over the corners, the codes and both views: the step follows the latch input pair's overdrive (largest at the fast corner, smallest at the slow one) and shrinks by about a quarter toward codes +-15, and the extraction's wiring on lp/ln cuts it further; a larger unit would push the typical corner's steps past 1 LSB, and the search's residual past 0.5 LSB. It needs a trim whose step does not follow the corner"
set pex_ss "extracted at ss (1.62 V, 85 C) the latch clock comes 2.0 ns after clk and the latch and the SR latch need 2.2 ns more (lp/ln carry 18 fF of wiring beside 52 fF of devices): 4.2 ns against 3.46"
spec::unmet cmp_tdec           sky130 "$pex_ss"
spec::unmet cmp_recovery       sky130 "extracted at ss: after a full-scale input the first stage's common mode sits 0.18 V off its steady value when the latch fires (its common-mode loop, the load gates' 1 pF, has not settled in 0.7 ns), and stages 2 and 3 turn that into a few mV of difference (tt and ff recover)"
spec::unmet cmp_trim_step_min  sky130 "$trim_why (0.48 on the schematic at tt and ff toward codes +-15, 0.42 extracted at tt; extracted at ff and ss the steps of positive codes alternate between 0.02 and 1.6: the trip points of those codes move with the decision's history)"
spec::unmet cmp_trim_step_max  sky130 "$trim_why (extracted ff 1.64, ss 1.67: see cmp_trim_step_min)"
spec::unmet cmp_trim_cover     sky130 "the extraction's steps at tt are three quarters of the schematic's (0.42 to 0.64 LSB) and its offsets spread wider (sigma 3.85 LSB, mean 1.5 LSB): the trim reaches 0.59 of mean + 3 sigma there, 0.99 on the schematic; a larger unit would push the schematic's steps at tt past 1 LSB, where the search's residual (0.48 LSB now) passes 0.5"
spec::unmet cmp_offset_trimmed sky130 "extracted, three of the 30 samples lie beyond the trim's reach (they end at code -15): worst residual 1.87 LSB; the schematic's worst is 0.48 (see cmp_trim_cover)"
unset trim_why pex_ss
