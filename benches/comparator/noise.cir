* comparator input-referred noise bench -- @TITLE@
* clk held high: the memory switches open, the preamplifier amplifying, the
* latch evaluating (its outputs set apart by .nodeset: a latch balanced at
* its metastable point would make the small-signal circuit meaningless).
* .ac gives the preamplifier's gain a0 (o3p-o3n over inp-inn, at fmin) and
* its -3 dB frequency f3; .noise integrates the output noise at o3p-o3n
* from fmin to @FBAND@ f3 (its band: the last stage's own noise rolls off
* above it). The noise spectrum is written for the independent check.
@MODELS@
.include @DUT@
.options num_threads=1
.temp @TEMP@
Vdd vdd 0 @VDD@
Vss vss 0 0
Ib vdd ibias dc @IBIAS@
Vclk clk 0 dc @VDD@
Vid id 0 dc 0 ac 1
Ep inp cm id 0 0.5
En inn cm id 0 -0.5
Vcm cm 0 dc @VCM@
@TRIMS@
.nodeset @NODESET@
@INST@
Cl1 dout 0 @CLOAD@
Cl2 doutb 0 @CLOAD@
.control
op
ac dec 20 @FMIN@ 100G
let g = v(@O3P@) - v(@O3N@)
meas ac a0 find vm(g) at=@FMIN@
meas ac f3 when vm(g)=a0/sqrt(2)
let fmax = @FBAND@ * f3
noise v(@O3P@,@O3N@) vid dec 20 @FMIN@ $&fmax
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata @SPECTRUM@ onoise_spectrum inoise_spectrum
setplot noise2
echo NOISE $&onoise_total $&inoise_total
destroy all
.endc
.end
