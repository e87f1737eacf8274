* comparator decision bench -- @TITLE@
* Six clock periods (rising edges at T/2 + kT, falling at T + kT), the
* input changed during reset a quarter period after the falling edge:
* period 0 +0.5 LSB and 1 -0.5 LSB warm the circuit up (every input level
* here is an overdrive about the comparator's trip point at trim code 0,
* vos, which the driver measures first: the offset is the offset rows'
* business, this deck times decisions at 0.5 LSB from the trip point); period 2 (+) and
* period 4 (-) each follow a decision of the other sign: the decision time
* (clock 50 % to the later of dout and doutb through 50 %, so the SR latch
* and its output inverters are in it) and the output swing at the end of
* evaluation and at the end of the next reset (held) are read there, and
* the preamplifier's gain at the decision (o3p-o3n when the latch clock
* crosses 50 %, over the input). Periods 3 (+) and 5 (-) repeat the sign
* before them: the energy of each whole period (supply, with the bias
* current, and the clock driver while it holds clk high) and the static
* supply power in the quiet end of the reset before them are read there.
* The inputs are driven through the C-DAC's top-plate capacitance (@CSRCPF@ pF
* a side; a resistor across it only sets the DC level), as the converter
* drives them: the kickback is the differential disturbance the comparator
* leaves on them, (v(inp)-v(inn)) - (v(sp)-v(sn)) against its value at the
* start of each decision cycle (rising edge to the next input change:
* evaluation, latch reset and memory switches), periods 2 to 5; the input
* steps' own capacitive division falls outside those windows.
@MODELS@
.include @DUT@
.options num_threads=1 noopiter @SOLVER@
.temp @TEMP@
.param vdd=@VDD@ vcm=@VCM@ vid=@VIDV@ tclk=@TCLK@ trf=@TRF@
* The trip point at trim code 0 (V, differential): the driver sets it
* from the trip bench before it runs this deck (see driver.tcl).
.param vos=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias dc @IBIAS@
Vclk clk 0 pulse(0 {vdd} {tclk/2} {trf} {trf} {tclk/2-trf} {tclk})
Vsp sp 0 pwl(0 {vcm+(vos+vid)/2} {1.25*tclk} {vcm+(vos+vid)/2} {1.25*tclk+trf} {vcm+(vos-vid)/2}
+ {2.25*tclk} {vcm+(vos-vid)/2} {2.25*tclk+trf} {vcm+(vos+vid)/2} {4.25*tclk} {vcm+(vos+vid)/2} {4.25*tclk+trf} {vcm+(vos-vid)/2})
Vsn sn 0 pwl(0 {vcm-(vos+vid)/2} {1.25*tclk} {vcm-(vos+vid)/2} {1.25*tclk+trf} {vcm-(vos-vid)/2}
+ {2.25*tclk} {vcm-(vos-vid)/2} {2.25*tclk+trf} {vcm-(vos+vid)/2} {4.25*tclk} {vcm-(vos+vid)/2} {4.25*tclk+trf} {vcm-(vos-vid)/2})
Csp sp inp @CSRC@
Rsp sp inp @RSRC@
Csn sn inn @CSRC@
Rsn sn inn @RSRC@
@TRIMS@
@INST@
Cl1 dout 0 @CLOAD@
Cl2 doutb 0 @CLOAD@
.control
tran @TSTEP@ @TSTOP@ 0 @TMAXL@
let vd = v(dout) - v(doutb)
let d3 = v(@O3P@) - v(@O3N@)
let pvdd = -v(vdd) * vdd#branch
let pclk = @VDDV@ * (-vclk#branch)
let e = (v(inp) - v(inn)) - (v(sp) - v(sn))
let ecm = (v(inp) + v(inn) - v(sp) - v(sn)) / 2
@KICKMEAS@
meas tran tdp_r trig v(clk) val=@VH@ rise=3 targ v(dout) val=@VH@ rise=1 td=@TD2@
meas tran tdp_f trig v(clk) val=@VH@ rise=3 targ v(doutb) val=@VH@ fall=1 td=@TD2@
meas tran tdn_f trig v(clk) val=@VH@ rise=5 targ v(dout) val=@VH@ fall=1 td=@TD4@
meas tran tdn_r trig v(clk) val=@VH@ rise=5 targ v(doutb) val=@VH@ rise=1 td=@TD4@
meas tran vd_p find vd at=@E2@
meas tran vd_ph find vd at=@H2@
meas tran vd_n find vd at=@E4@
meas tran vd_nh find vd at=@H4@
meas tran g3_p find d3 when v(@LCLK@)=@VH@ rise=3
meas tran g3_n find d3 when v(@LCLK@)=@VH@ rise=5
let vi = v(inp) - v(inn)
meas tran vi_p find vi when v(@LCLK@)=@VH@ rise=3
meas tran vi_n find vi when v(@LCLK@)=@VH@ rise=5
meas tran esup_p integ pvdd from=@C3A@ to=@C3B@
meas tran esup_n integ pvdd from=@C5A@ to=@C5B@
meas tran eclk_p integ pclk from=@C3A@ to=@F3@
meas tran eclk_n integ pclk from=@C5A@ to=@F5@
meas tran pstat_p avg pvdd from=@Q3A@ to=@Q3B@
meas tran pstat_n avg pvdd from=@Q5A@ to=@Q5B@
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(clk) v(dout) v(doutb) i(vdd) i(vclk) v(@LCLK@) v(inp) v(inn) v(sp) v(sn)
destroy all
.endc
.end
