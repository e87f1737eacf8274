* comparator trip-point circuit -- @TITLE@
* Driven by benches/comparator/driver.tcl (ngspice in pipe mode): one
* decision a transient run, the inputs and trim code set by alter. Inputs
* are Vcm +- (v(a) + v(on)*v(r))/2: v(a) a DC differential input, v(r) a
* staircase for the Monte Carlo's ramp (switched in by v(on) = 1). The
* clock rises at @T0@ s and every @TPER@ s after; a decision is read
* @TREADB@ s before the end of its evaluation.
@MODELS@
.include @DUT@
.options num_threads=1 noopiter @SOLVER@
.temp @TEMP@
Vdd vdd 0 @VDD@
Vss vss 0 0
Ib vdd ibias dc @IBIAS@
Vclk clk 0 pulse(0 @VDD@ @T0@ @TRF@ @TRF@ @THIGH@ @TPER@)
Va a 0 dc 0
Von on 0 dc 0
Vr r 0 pwl(@RAMP@)
Bp inp 0 V = @VCM@ + v(a)/2 + v(on)*v(r)/2
Bn inn 0 V = @VCM@ - v(a)/2 - v(on)*v(r)/2
@TRIMS@
@INST@
Cl1 dout 0 @CLOAD@
Cl2 doutb 0 @CLOAD@
.end
