* latch decision bench -- @TITLE@
* Four clock periods: +1 LSB in periods 0 and 1, -1 LSB in periods 2 and 3
* (the input changes during reset). Decision and reset times are read in
* periods 0 and 2, the supply energy of a whole period in periods 1 and 3.
@MODELS@
.include @DUT@
.options num_threads=1
.temp @TEMP@
.param vdd=@VDD@ vcm=@VCM@ vid=@VID@ tclk=@TCLK@ trf=@TRF@
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {tclk/2} {trf} {trf} {tclk/2-trf} {tclk})
Vp inp 0 pwl(0 {vcm+vid/2} {2.25*tclk} {vcm+vid/2} {2.25*tclk+trf} {vcm-vid/2})
Vn inn 0 pwl(0 {vcm-vid/2} {2.25*tclk} {vcm-vid/2} {2.25*tclk+trf} {vcm+vid/2})
@INST@
Cp outp 0 @CLOAD@
Cn outn 0 @CLOAD@
* Charge drawn from the supply, integrated by the circuit itself:
* v(qdraw) = Q / 1 pF (the 1 GOhm only gives the node a DC path).
Fq qdraw 0 Vdd 1
Cq qdraw 0 1p
Rq qdraw 0 1G
.control
tran @TSTEP@ @TSTOP@
let vdabs = abs(v(outp) - v(outn))
let vmin = (v(outp) + v(outn) - vdabs) / 2
let vd = v(outp) - v(outn)
let pvdd = -v(vdd) * vdd#branch
meas tran tdec_p trig v(clk) val=@VH@ rise=1 targ vmin val=@VH@ fall=1 td=@TD0@
meas tran tdec_n trig v(clk) val=@VH@ rise=3 targ vmin val=@VH@ fall=1 td=@TD2@
meas tran treset_p trig v(clk) val=@VH@ fall=1 targ vmin val=@V90@ rise=1 td=@TR0@
meas tran treset_n trig v(clk) val=@VH@ fall=3 targ vmin val=@V90@ rise=1 td=@TR2@
meas tran vd_p find vd at=@TE0@
meas tran vd_n find vd at=@TE2@
meas tran e_p integ pvdd from=@C1A@ to=@C1B@
meas tran e_n integ pvdd from=@C3A@ to=@C3B@
meas tran q1a find v(qdraw) at=@C1A@
meas tran q1b find v(qdraw) at=@C1B@
meas tran q3a find v(qdraw) at=@C3A@
meas tran q3b find v(qdraw) at=@C3B@
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(clk) v(outp) v(outn) v(qdraw)
.endc
.end
