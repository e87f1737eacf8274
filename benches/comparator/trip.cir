* comparator trip-point circuit -- @TITLE@
* Driven by benches/comparator/driver.tcl (ngspice in pipe mode): one
* decision a transient run, the inputs and trim code set by alter. The
* inputs are Vcm +- x/2, x the differential input: plain voltage sources
* whose PWL the driver sets (alter @vp[pwl]): a constant for one decision,
* the staircase for the Monte Carlo's ramp. (With the inputs as controlled
* sources, KLU stalled on a decision of SG13G2's extraction.) The clock
* rises at @T0@ s and every @TPER@ s after; a decision is read @TREADB@ s
* before the end of its evaluation.
@MODELS@
.include @DUT@
.options num_threads=1 noopiter @SOLVER@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vss vss 0 0
Ib vdd ibias dc @IBIAS@
Vclk clk 0 pulse(0 @VDD@ @T0@ @TRF@ @TRF@ @THIGH@ @TPER@)
Vp inp 0 dc @VCM@ pwl(0 @VCM@)
Vn inn 0 dc @VCM@ pwl(0 @VCM@)
@TRIMS@
@INST@
Cl1 dout 0 @CLOAD@
Cl2 doutb 0 @CLOAD@
.end
