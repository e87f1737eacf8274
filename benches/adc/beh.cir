* disar-rc behavioural converter -- @TITLE@
* Shared by the kits: every value comes from the parameter file through
* benches/adc/beh.tcl. Ideal elements throughout (bench and behavioural
* view only). One frame of 1/fs: tracking while the SAR's `sample` is 1,
* then the bit clock's burst of decision cycles, and its result edge one bit
* period into the next tracking.
.options num_threads=1 method=gear
* gear: the track/hold's time constant is far below the time step, where
* the trapezoidal rule rings.

* ---- differential input (ideal sources) and the sampled noise ----------
Vip inp0 0 dc @VCM@ sin(@VCM@ @HALFAMP@ @FIN@ 0 0 @PHASE@)
Vin inn 0 dc @VCM@ sin(@VCM@ @NEGHALFAMP@ @FIN@ 0 0 @PHASE@)
* kT/C noise, differential: one draw a frame, changing mid-tracking, so the
* track/hold samples it with the input and holds it with the sample.
* Noise sources are trrandom (Gaussian, each draw held): trnoise would
* interpolate between its draws, with less variance between them.
Vktc inp inp0 @KTC@

* ---- ideal track/hold on the SAR's sample phase ---------------------------
* Its input: the differential input, or through a calibration frame (the
* SAR's cal_sample = 1) the DAC's own output about vcm with the same kT/C
* draw: the self-sample of the pattern the SAR holds on the DAC while it
* tracks. With cal_sample = 0 the second term is exactly 0. The
* self-sample carries a constant pedestal (@CALPED@ V, a quarter LSB, as a
* switch's charge injection would): it cancels in the calibration's
* difference and keeps the level off the lower cycles' integer thresholds,
* where an ideal comparator would decide on floating-point rounding.
Bthp thp 0 V = v(inp) + v(csamp)*(@VCM@ + 0.5*v(dac) + @CALPED@ - v(inp0))
Bthn thn 0 V = v(inn) + v(csamp)*(@VCM@ - 0.5*v(dac) - v(inn))
Sp thp hp samp 0 th_switch
Sn thn hn samp 0 th_switch
Chp hp 0 @CHOLD@
Chn hn 0 @CHOLD@
.model th_switch sw vt=0.5 vh=0 ron=@RON@ roff=1e13

* ---- the DAC: C-DAC cycles' weights plus the R-DAC's level ---------------
Abits [@DBITS@] [@ABITS@] to_analog
Bdac dac 0 V = @DAC@

* ---- the comparator: held input minus DAC, offset, noise a decision -------
* The logic reads comp at each rising clock edge; the noise is drawn anew
* every half bit period, so each decision sees a draw of its own.
Vncmp ncmp 0 @CMPNOISE@
Bcmp cin 0 V = v(hp) - v(hn) - v(dac) + @OFFSET@ + v(ncmp)
Acmp [cin] [dcomp] cmp_bridge
.model cmp_bridge adc_bridge in_low=0 in_high=0 rise_delay=@TDIG@ fall_delay=@TDIG@

* ---- bit clock (decision cycles and the result edge a frame), reset, start -
Vclk clk 0 pwl(@CLKPWL@) r=0 td=@CLKTD@
* rst_n high, low, high: the reset needs an edge (the co-simulation starts
* its inputs at 0 without one).
Vrst rst 0 pwl(0 1 @TRST1@ 1 @TRST1E@ 0 @TRST2@ 0 @TRST2E@ 1)
Vstart start 0 pulse(0 1 @TSTART@ @TEDGE@ @TEDGE@ @TSTARTW@ @TFRAME@)
* cal_en: 0 for conversions only; 1 runs the foreground calibration first.
Vcal cal 0 @CALEN@
Vtie tie 0 0
Actl [clk rst start cal tie] [dclk drst dstart dcal dtrim] ctl_bridge
.model ctl_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=@TDIG@ fall_delay=@TDIG@

* ---- the SAR logic, Verilog through d_cosim (Icarus) -----------------------
* Port order of sar_tb_log: inputs clk rst_n start comp cal_en trim_en;
* outputs sample b[@MSB@..0] done raw[@MSB@..0] cal_sample code[11..0]
* cal_done, buses MSB first. The wrapper logs raw, code and the weights.
Asar [dclk drst dstart dcomp dcal dtrim] [dsample @DBITS@ ddone @DRAW@ dcalsamp @DCODE@ dcaldone] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=@TDIG@
Asamp [dsample] [samp] to_analog
Acsamp [dcalsamp] [csamp] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=@TDIG@ t_fall=@TDIG@

.control
setseed @SEED@
save v(samp)
tran @TSTEP@ @TSTOP@
meas tran tsample_first when v(samp)=0.5 fall=1
meas tran tsample_last when v(samp)=0.5 fall=last
.endc
.end
