* comparator overdrive recovery bench -- @TITLE@
* Period 0 (rising edge at T/2) decides a positive full-scale input (inp
* at 2 Vcm, inn at 0: +VDD differential); the next input, -0.5 LSB, lands
* @SETUPPS@ ps before period 1's rising edge (the DAC settling through the
* whole reset). Period 2 decides the opposite full scale, period 3
* +0.5 LSB landing as late. The decisions of periods 1 and 3 must follow
* the small input, not the full-scale one before it: that is what the
* preamplifier's memory switches are for.
@MODELS@
.include @DUT@
.options num_threads=1 noopiter @SOLVER@
.temp @TEMP@
.param vdd=@VDD@ vcm=@VCM@ vid=@VIDV@ tclk=@TCLK@ trf=@TRF@ tl=@TLAND@
* The trip point at trim code 0 (V, differential), set by the driver:
* the small inputs are 0.5 LSB either side of it.
.param vos=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias dc @IBIAS@
Vclk clk 0 pulse(0 {vdd} {tclk/2} {trf} {trf} {tclk/2-trf} {tclk})
Vp inp 0 pwl(0 {2*vcm} {1.5*tclk-tl} {2*vcm} {1.5*tclk-tl+trf} {vcm+(vos-vid)/2}
+ {2.5*tclk-tl} {vcm+(vos-vid)/2} {2.5*tclk-tl+trf} 0 {3.5*tclk-tl} 0 {3.5*tclk-tl+trf} {vcm+(vos+vid)/2})
Vn inn 0 pwl(0 0 {1.5*tclk-tl} 0 {1.5*tclk-tl+trf} {vcm-(vos-vid)/2}
+ {2.5*tclk-tl} {vcm-(vos-vid)/2} {2.5*tclk-tl+trf} {2*vcm} {3.5*tclk-tl} {2*vcm} {3.5*tclk-tl+trf} {vcm-(vos+vid)/2})
@TRIMS@
@INST@
Cl1 dout 0 @CLOAD@
Cl2 doutb 0 @CLOAD@
.control
tran @TSTEP@ @TSTOP@ 0 @TMAXL@
let vd = v(dout) - v(doutb)
meas tran rec_fs_p find vd at=@E0@
meas tran rec_n find vd at=@E1@
meas tran rec_fs_n find vd at=@E2@
meas tran rec_p find vd at=@E3@
destroy all
.endc
.end
