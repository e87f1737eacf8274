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
