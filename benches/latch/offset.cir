* latch offset circuit -- @TITLE@
* Sourced by a control file once a mismatch sample (mc_source, one seed a
* sample). Inputs: a slow differential ramp, or DC values set by alter.
@MODELS@
.include @DUT@
.options num_threads=1
.temp @TEMP@
.param vdd=@VDD@ vcm=@VCM@ tclk=@TCLK@ trf=@TRF@ span=@SPAN@ ncyc=@NCYC@
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {tclk/2} {trf} {trf} {tclk/2-trf} {tclk})
@INPUTS@
@INST@
Cp outp 0 @CLOAD@
Cn outn 0 @CLOAD@
.end
