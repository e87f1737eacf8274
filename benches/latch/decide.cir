* latch decision bench -- @TITLE@
* Six clock periods, input changed during reset: period 0 +1 LSB and 1
* -1 LSB warm the circuit up; period 2 (+) and period 4 (-) each follow a
* decision of the other sign: their decision and reset times and their
* output swing are read. Periods 3 (+) and 5 (-) repeat the sign before
* them: the energy of each whole period is read there. Both polarities are
* measured in steady state, alike.
* Energy counts the supply and the clock driver: a CMOS driver pays VDD
* times the net charge it pushes into the clk pin while its pull-up holds
* clk high, from the start of the rising edge to the middle of the falling
* one (charge the pin hands back meanwhile, as the outputs' Miller currents
* reverse, returns to the driver's supply).
@MODELS@
.include @DUT@
.options num_threads=1
.temp @TEMP@
.param vdd=@VDD@ vcm=@VCM@ vid=@VID@ tclk=@TCLK@ trf=@TRF@
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {tclk/2} {trf} {trf} {tclk/2-trf} {tclk})
Vp inp 0 pwl(0 {vcm+vid/2} {1.25*tclk} {vcm+vid/2} {1.25*tclk+trf} {vcm-vid/2}
+ {2.25*tclk} {vcm-vid/2} {2.25*tclk+trf} {vcm+vid/2} {4.25*tclk} {vcm+vid/2} {4.25*tclk+trf} {vcm-vid/2})
Vn inn 0 pwl(0 {vcm-vid/2} {1.25*tclk} {vcm-vid/2} {1.25*tclk+trf} {vcm+vid/2}
+ {2.25*tclk} {vcm+vid/2} {2.25*tclk+trf} {vcm-vid/2} {4.25*tclk} {vcm-vid/2} {4.25*tclk+trf} {vcm+vid/2})
@INST@
Cp outp 0 @CLOAD@
Cn outn 0 @CLOAD@
* Charge drawn from the supply and pushed into clk, integrated by the
* circuit itself: v(qdraw) = Q / 1 pF (the 1 GOhm only gives a DC path).
Fq qdraw 0 Vdd 1
Cq qdraw 0 1p
Rq qdraw 0 1G
Fqc qclk 0 Vclk 1
Cqc qclk 0 1p
Rqc qclk 0 1G
.control
tran @TSTEP@ @TSTOP@
let vdabs = abs(v(outp) - v(outn))
let vmin = (v(outp) + v(outn) - vdabs) / 2
let vd = v(outp) - v(outn)
let pvdd = -v(vdd) * vdd#branch
let iclk = -vclk#branch
let pclk = @VDDV@ * iclk
meas tran tdec_p trig v(clk) val=@VH@ rise=3 targ vmin val=@VH@ fall=1 td=@TD2@
meas tran tdec_n trig v(clk) val=@VH@ rise=5 targ vmin val=@VH@ fall=1 td=@TD4@
meas tran treset_p trig v(clk) val=@VH@ fall=3 targ vmin val=@V90@ rise=1 td=@TR2@
meas tran treset_n trig v(clk) val=@VH@ fall=5 targ vmin val=@V90@ rise=1 td=@TR4@
meas tran vd_p find vd at=@TE2@
meas tran vd_n find vd at=@TE4@
meas tran esup_p integ pvdd from=@C3A@ to=@C3B@
meas tran esup_n integ pvdd from=@C5A@ to=@C5B@
meas tran eclk_p integ pclk from=@C3A@ to=@F3@
meas tran eclk_n integ pclk from=@C5A@ to=@F5@
meas tran q3a find v(qdraw) at=@C3A@
meas tran q3b find v(qdraw) at=@C3B@
meas tran q5a find v(qdraw) at=@C5A@
meas tran q5b find v(qdraw) at=@C5B@
meas tran k3a find v(qclk) at=@C3A@
meas tran k3b find v(qclk) at=@F3@
meas tran k5a find v(qclk) at=@C5A@
meas tran k5b find v(qclk) at=@F5@
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(clk) v(outp) v(outn) v(qdraw) v(qclk)
.endc
.end
