# spec/unmet.tcl -- THE unmet list: every binding row not met yet and every
# block, cell, view and planted fault of spec/blocks.tcl not built yet. CI
# prints it. A row missing and not listed fails the check, and so does an
# item neither built nor listed; a listed row that is met, or a listed item
# that is built, fails too, until it is taken off. No release is cut while
# it holds an entry.

# The SKY130 latch's energy: out of reach after the analysis and three
# recorded attempts (report "SKY130 latch: energy per decision against
# 50 fJ", sections Analysis and Attempts).
spec::unmet latch_energy sky130 "out of reach after the analysis and three recorded attempts (report: SKY130 latch, energy per decision against 50 fJ): shipped design 93.8 fJ at pex ff; best with every other row met 81.8 fJ (attempt 1, internal-node resets removed, not adopted); 50 fJ at 1.98 V allows 12.8 fF switched in all, and the 5 fF load, the winning output's dip and crowbar (20-22 fJ) and the input pair the offset limit protects use it up before wiring"

foreach kit {sky130 sg13g2} {
    # ---- rows ----
    foreach row {adc_rate adc_missing adc_dnl adc_sndr adc_offset adc_kickback adc_power} {
        spec::unmet $row $kit "the ADC's transistor view is not built yet: these rows gate it after extraction and trim (its behavioural view runs: make BLOCK=adc beh)"
    }
    foreach row {dac_settle dac_power rdac_power} {
        spec::unmet $row $kit "block budget from milestone one; the DAC's settling and power need its R-DAC and bottom-plate drivers (issue 17; the C-DAC alone is built, issue 14)"
    }
    foreach row {pch_residual sample_hd sample_power} {
        spec::unmet $row $kit "block budget from milestone one; the sampler is not built yet"
    }
    spec::unmet logic_power $kit "block budget from milestone one; the SAR logic's layout is not built yet (its power is measured after place and route)"

    # ---- blocks, cells and views not built ----
    foreach v {schematic layout symbol lef veriloga datasheet} {
        spec::unbuilt view:adc/$v $kit "the ADC's transistor view and hand-over views follow its blocks"
    }
    foreach v {schematic layout datasheet} {
        spec::unbuilt view:sampler/$v $kit "the sampler is not built yet"
        spec::unbuilt view:dac/$v $kit "the whole DAC (C-DAC, R-DAC and bottom-plate drivers) is not built yet: its C-DAC is (issue 14, BLOCK=cdac), the rest is issue 17"
    }
    foreach c {rbig fastcharge bootstrap} { spec::unbuilt cell:sampler/$c $kit "the sampler is not built yet" }
    spec::unbuilt cell:dac/rdac $kit "the resistive DAC is not built yet (issue 17)"
    spec::unbuilt cell:dac/bpdrv $kit "the bottom-plate drivers are not built yet (issue 17)"
    spec::unbuilt view:sar/layout $kit "the SAR logic is synthesised and timed (make synth) but not placed and routed"
    foreach b {adc_driver ia} {
        foreach v {schematic layout datasheet} { spec::unbuilt view:$b/$v $kit "next release, after the ADC" }
    }
    foreach v {rtl datasheet} { spec::unbuilt view:matched_filter/$v $kit "next release, after the ADC driver and the IA" }

    # ---- planted faults not built ----
    spec::unbuilt fault:rbig_shorted $kit "needs the sampler"
}

# Cases of the project's own that fail, kept in as listed misses.
# The C-DAC's MSB drawn 2.02 um (its fault's companion just inside the
# calibration range, tests/test_cdac.tcl): on SKY130 the extracted MSB is
# +36.2 LSB against the lower bits, the SAR measures it to 0.1 LSB
# (2084.31), yet the converter's DNL after calibration is +1.014 LSB: code
# 3108 is 1.94 LSB wide, reached by the last word with b7 = 0 and by the
# first with b7 = 1, whose corrected sums (fractional calibrated weights)
# both round to 3108. With the array's ratios but no top-plate
# attenuation the same MSB gives +0.21 LSB. The correction's rounding is
# the SAR logic's (issue 15).
spec::missed_case cdac_msb_inside sky130 "MSB +36.2 LSB (inside the 64 LSB range): DNL after calibration +1.014 LSB (a code 1.94 LSB wide where two corrected words round alike), against +-1; the SAR's correction, issue 15 (test cdac_msb_inside_sky130, make BLOCK=cdac postsim FORM=short PEXCORNERS=nominal on the patched copy)"

