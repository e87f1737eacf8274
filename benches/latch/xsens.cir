* latch cross-pair sensitivity circuit -- @TITLE@
* The schematic's netlist copied with the gate of @DEVICE@ brought out as
* pin xg; Vs, a DC source in series with that gate (v(xg) = v(@GATE@) + vs),
* acts as a Vth step of that one device. DC inputs set by alter. Sourced
* by xsens.ctl.
@MODELS@
.include @DUT@
.options num_threads=1
.temp @TEMP@
.param vdd=@VDD@ vcm=@VCM@ tclk=@TCLK@ trf=@TRF@
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {tclk/2} {trf} {trf} {tclk/2-trf} {tclk})
Vp inp 0 dc {vcm}
Vn inn 0 dc {vcm}
Vs xg @GATE@ dc 0
@INST@
Cp outp 0 @CLOAD@
Cn outn 0 @CLOAD@
.end
