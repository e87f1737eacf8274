# spec/rows.tcl -- every figure disar-rc gates on.
# -corners pvt: each PVT corner of the kit (spec/corners.tcl); mc: the
# mismatch Monte Carlo; none: a layout check. -views: sch (xschem netlist),
# pex (Magic R+C extraction at the corner's RC corner), layout.

# ---- The brief's table: the ADC, both kits, after extraction and trim ----
set adc {-kits {sky130 sg13g2} -block adc -corners pvt -views pex -source brief}
spec::row adc_rate         {*}$adc -figure rate    -bench adc_fft    -min 6.25e6 -unit MS/s -note "conversion rate"
spec::row adc_missing      {*}$adc -figure missing -bench adc_codes  -max 0      -unit count -note "missing codes"
spec::row adc_dnl          {*}$adc -figure dnl     -bench adc_codes  -min -1 -max 1 -unit LSB -note "DNL"
spec::row adc_sndr         {*}$adc -figure sndr    -bench adc_fft    -min 62     -unit dB  -note "SNDR, coherent input near Nyquist"
spec::row adc_offset       {*}$adc -figure offset  -bench adc_codes  -min -1 -max 1 -unit LSB -note "offset after trim"
spec::row adc_kickback     {*}$adc -figure kick    -bench adc_kick   -max 0.5    -unit LSB -note "driver-node kickback left at the end of tracking"
spec::row adc_power        {*}$adc -figure power   -bench adc_power  -max 2.19e-3 -unit mW -note "ADC power at 6.25 MS/s"
# Stretch rows: measured and printed, they gate nothing.
spec::row adc_sndr_under   {*}$adc -figure sndr_under -bench adc_fft -min 62 -unit dB -kind stretch \
    -note "SNDR, 6.875 MHz input undersampled to 625 kHz"
spec::row adc_sndr_slow    {*}$adc -figure sndr_slow  -bench adc_fft -min 62 -unit dB -kind stretch \
    -note "SNDR in the 160 kS/s low-rate mode"
unset adc

# ---- Block budgets from milestone one (issue 6, make hand BLOCK=adc) ----
# The hand analysis (hand/adc.tcl) confirmed every row above and derived
# these for the blocks to come; in LSB where the kits differ only in the
# LSB, so one limit serves both. Each names the bench that will measure it.
set blk {-kits {sky130 sg13g2} -corners pvt -views {sch pex} -source {issue 6: hand/adc.tcl}}
spec::row cmp_noise          {*}$blk -block comparator -figure noise -bench noise -max 0.43 -unit LSB \
    -note "comparator input-referred noise sigma a decision: a quarter of the noise the 64 dB design SNDR leaves after quantisation"
spec::row cmp_offset_sigma   {*}$blk -block comparator -figure offset_sigma -bench offset -corners mc -max 5 -unit LSB -minruns 30 \
    -note "comparator offset sigma before trim: +-3 sigma inside the 5-bit trim's +-15 LSB"
spec::row cmp_offset_trimmed {*}$blk -block comparator -figure offset_trimmed -bench trim -corners mc -min -0.5 -max 0.5 -unit LSB -minruns 30 \
    -note "largest |offset| after the trim search over the Monte Carlo: half a 1-LSB trim step"
spec::row cmp_tdec           {*}$blk -block comparator -figure tdec -bench decide -max 3.46e-9 -unit ns \
    -note "preamplifier settling and latch decision at 0.5 LSB from the trip point (trim code 0): 37.5 % of a 9.23 ns bit cycle (13 decisions after 40 ns of tracking); the SAR logic mapped to standard cells takes 25 % of the cycle at the slow Liberty (make synth), the comparator and the DAC 37.5 % each"
spec::row cmp_power          {*}$blk -block comparator -figure power -bench power -max 0.9e-3 -unit mW \
    -note "comparator at 6.25 MS/s, 13 decisions a conversion: its share of 2.19 mW"
spec::row dac_settle         {*}$blk -block dac -figure settle -bench settle -max 0.5 -unit LSB \
    -note "DAC error left after the largest step at the end of its 37.5 % of a bit cycle"
spec::row dac_power          {*}$blk -block dac -figure power -bench power -max 0.4e-3 -unit mW \
    -note "C-DAC switching energy from the references (Vcm-based) at 6.25 MS/s"
spec::row rdac_power         {*}$blk -block dac -figure rdac_power -bench power -max 0.1e-3 -unit mW \
    -note "R-DAC string static power"
spec::row logic_power        {*}$blk -block sar -figure power -bench power -max 0.3e-3 -unit mW \
    -note "SAR logic at 6.25 MS/s"
spec::row pch_residual       {*}$blk -block sampler -figure pch_residual -bench precharge -max 480 -unit LSB \
    -note "difference between input and sampling capacitor left when the fast charge starts (Rbig precharge), near-Nyquist full-scale input"
spec::row sample_hd          {*}$blk -block sampler -figure hd -bench sample -max -76 -unit dB \
    -note "harmonics of the bootstrapped sampling switch's tracking error over a full-scale near-Nyquist sine: 6 dB under the distortion share of the budget"
spec::row sample_power       {*}$blk -block sampler -figure power -bench power -max 0.1e-3 -unit mW \
    -note "sampling switches and their bootstrap"
unset blk

# ---- The comparator (issue 8): figures milestone one did not set ----
# Derived for the comparator (benches/comparator/), both kits, on the
# schematic and on the extraction; the milestone's budgets above (noise,
# offset before and after trim, decision time, power) gate it too.
set cmp {-kits {sky130 sg13g2} -block comparator -views {sch pex} -source {issue 8}}
spec::row cmp_sense       {*}$cmp -figure sense -bench decide -corners pvt -min 0.9 -unit VDD \
    -note "(dout-doutb)*sign(inp-inn-trip)/VDD at 0.5 LSB either side of the trip point at trim code 0 (the trip bench's, same view and corner; the offset itself is gated by the offset rows and the trim's cover), at the end of evaluation and at the end of the following reset (held for the SAR logic), worse of both polarities"
spec::row cmp_recovery    {*}$cmp -figure recovery -bench recovery -corners pvt -min 0.9 -unit VDD \
    -note "sense of a decision at 0.5 LSB from the trip point (code 0) right after a full-scale input of the other sign, the small input landing 0.7 ns before the rising edge, worse of both signs: the memory a full-scale decision leaves, apart from the offset"
spec::row cmp_kickback    {*}$cmp -figure kick -bench kick -corners pvt -max 0.1 -unit LSB \
    -note "differential disturbance on inputs driven through the C-DAC's top-plate capacitance, within each decision cycle: a fifth of the 0.5 LSB the trimmed offset may leave"
spec::row cmp_trim_step_min {*}$cmp -figure trim_step_min -bench trim -corners pvt -min 0.5 -unit ratio -fullform 1 \
    -note "smallest trip-point step between adjacent trim codes -16..15 (the offset-binary word 0..31) over the nominal 1 LSB (a step <= 0, non-monotonic, fails)"
spec::row cmp_trim_step_max {*}$cmp -figure trim_step_max -bench trim -corners pvt -max 1.5 -unit ratio -fullform 1 \
    -note "largest trip-point step between adjacent trim codes -16..15 (the offset-binary word 0..31) over the nominal 1 LSB"
spec::row cmp_trim_cover  {*}$cmp -figure trim_cover -bench trim -corners mc -min 1 -unit ratio -minruns 30 \
    -note "the trim's reach (trip(0)-trip(-16) less the offsets' mean, trip(15)-trip(0) plus it, the smaller; Monte Carlo sample 0) over three sigma of the 30 offsets before trim: it covers mean +- 3 sigma"
unset cmp

# Sign-off gates of the comparator's layout (issue 8), as for the latch.
set gate {-kits {sky130 sg13g2} -block comparator -corners none -views layout -source {issue 8}}
spec::row cmp_drc_magic   {*}$gate -figure magic_errors   -bench drc  -max 0 -unit count -note "Magic drc(full) errors"
spec::row cmp_drc_klayout {*}$gate -figure klayout_errors -bench drc  -max 0 -unit count -note "KLayout errors on the kit's full deck (SKY130 sky130A_mr.drc feol beol offgrid; SG13G2 run_drc.py main and extra rules)"
spec::row cmp_lvs         {*}$gate -figure mismatches     -bench lvs  -max 0 -unit count -note "netgen: not a unique match, pin, net, device or property differences"
spec::row cmp_pex_match   {*}$gate -figure cap_match -bench pexcheck -max 0.05 -unit ratio \
    -note "worst |C(R+C netlist) - C(C-only extraction)| / C over the signal nets and RC corners"
spec::row cmp_pex_floor   {*}$gate -figure cap_floor -bench pexcheck -min 0.1 -unit ratio \
    -note "signal-net wiring capacitance of the R+C netlist over the devices' own (hand-computed junction and gate), worst RC corner; 0 if a net has none"
spec::row cmp_ring        {*}$gate -figure open_gates     -bench ring -max 0 -unit count -note "gates not enclosed by a closed tap ring"
unset gate

# ---- The comparator latch (issues 2 and 5): derived for the latch, not the brief ----
set latch {-kits {sky130 sg13g2} -block latch -source {issues 2, 5}}
spec::row latch_tdec   {*}$latch -figure tdec   -bench decide -corners pvt -max 1.5e-9 -unit ns \
    -note "clock 50 % to output 50 % at +-1 LSB input (SKY130 0.88 mV, SG13G2 0.586 mV)"
spec::row latch_sense  {*}$latch -figure sense  -bench decide -corners pvt -min 0.9 -unit VDD \
    -note "(outp-outn)*sign(inp-inn)/VDD at the end of evaluation, worse of both polarities"
spec::row latch_reset  {*}$latch -figure treset -bench decide -corners pvt -max 1e-9 -unit ns \
    -note "clock falling 50 % to both outputs >= 0.9 VDD"
spec::row latch_energy {*}$latch -figure energy -bench decide -corners pvt -max 50e-15 -unit fJ \
    -note "energy per decision from the supply and the clock driver, 5 fF on each output"
spec::row latch_offset_mean  {*}$latch -figure offset_mean  -bench offset -corners mc -min -2e-3 -max 2e-3 -unit mV \
    -note "mean input offset over the fixed-seed mismatch Monte Carlo, slow input ramp"
spec::row latch_offset_sigma {*}$latch -figure offset_sigma -bench offset -corners mc -max 10e-3 -unit mV \
    -note "sigma of the input offset over the same runs"
# Sign-off gates of the layout, as rows so one checker judges them all.
set gate {-kits {sky130 sg13g2} -block latch -corners none -views layout -source {issues 2, 5}}
spec::row latch_drc_magic   {*}$gate -figure magic_errors   -bench drc  -max 0 -unit count -note "Magic drc(full) errors"
spec::row latch_drc_klayout {*}$gate -figure klayout_errors -bench drc  -max 0 -unit count -note "KLayout errors on the kit's full deck (SKY130 sky130A_mr.drc feol beol offgrid; SG13G2 run_drc.py main and extra rules)"
spec::row latch_lvs         {*}$gate -figure mismatches     -bench lvs  -max 0 -unit count -note "netgen: not a unique match, pin, net, device or property differences"
spec::row latch_pex_match   {*}$gate -figure cap_match -bench pexcheck -max 0.05 -unit ratio \
    -note "worst |C(R+C netlist) - C(C-only extraction)| / C over the signal nets and RC corners"
spec::row latch_pex_floor   {*}$gate -figure cap_floor -bench pexcheck -min 0.1 -unit ratio \
    -note "signal-net wiring capacitance of the R+C netlist over the devices' own (hand-computed junction and gate), worst RC corner; 0 if a net has none"
spec::row latch_ring        {*}$gate -figure open_gates     -bench ring -max 0 -unit count -note "gates not enclosed by a closed tap ring"
unset latch gate

# ---- The capacitive DAC (issue 14): derived from milestone one's budgets ----
# Both kits, on the R+C extraction at each PVT corner's RC corner (the
# schematic's weights are the ideal ratios by construction). Weights in the
# behavioural converter's LSB (hand/adc.tcl: 8 LSB a unit of the array),
# each side's capacitances over its own mean unit (benches/cdac/bench.tcl).
set cdac {-kits {sky130 sg13g2} -block cdac -corners pvt -views pex -source {issue 14}}
spec::row cdac_cal_err_max {*}$cdac -figure cal_err_max -bench weights -max 64 -unit LSB \
    -note "largest weight error of the four calibrated bits (256..32 units) against the ideal binary ratio: inside the calibration range, the redundant decision's 64 LSB (hand/adc.tcl cal_range)"
spec::row cdac_cal_err_min {*}$cdac -figure cal_err_min -bench weights -min -64 -unit LSB \
    -note "smallest (most negative) weight error of the four calibrated bits: a bit 64 LSB light leaves the top of the range to the redundancy"
spec::row cdac_uncal_err_max {*}$cdac -figure uncal_err_max -bench weights -max 0.5 -unit LSB \
    -note "largest weight error of the uncalibrated groups (16, 8 redundant, 8, 4, 2, 1 units and the R-DAC's unit): the 0.5 LSB of DNL the hand analysis sized the unit for (dnl_target)"
spec::row cdac_uncal_err_min {*}$cdac -figure uncal_err_min -bench weights -min -0.5 -unit LSB \
    -note "smallest weight error of the uncalibrated groups"
spec::row cdac_top_ratio {*}$cdac -figure top_ratio -bench weights -max 0.059 -unit ratio \
    -note "top plate's parasitic over the array's capacitance, worse side: against an input sampled on the top plate it scales the DAC's reach, so the full scale, by C/(C+Cp), and the SNDR with it; the milestone left 2 dB between the design SNDR (64 dB) and the row, and the C-DAC's top plate takes a quarter of it, 0.5 dB: C/(C+Cp) >= 10^(-0.5/20) = 0.944, Cp/C <= 0.059 (the FFT bench's -0.5 dBFS input then still lies inside the reach)"
spec::row cdac_dnl {*}$cdac -figure dnl -bench weights -min -1 -max 1 -unit LSB -source brief \
    -note "the converter's DNL after the SAR's calibration on the extracted weights (code density, bit-true, worst of both signs): the brief's linearity proof through the behavioural loop"
spec::row cdac_missing {*}$cdac -figure missing -bench weights -max 0 -unit count -source brief \
    -note "missing codes after calibration on the extracted weights"
# The mismatch Monte Carlo of the schematic (the kit's MIM mismatch, 30
# fixed-seed runs).
set cmc {-kits {sky130 sg13g2} -block cdac -corners mc -views sch -source {issue 14} -minruns 30}
spec::row cdac_mc_dnl_sigma {*}$cmc -figure dnl4_sigma -bench weights -max 0.1667 -unit LSB \
    -note "sigma of the DNL at the first uncalibrated bit's transition (16 units against the 16 below it, both sides' mean): the hand analysis' 0.5 LSB at 3 sigma"
spec::row cdac_mc_hand_ratio {*}$cmc -figure hand_ratio -bench weights -min 0.707 -max 1.414 -unit ratio \
    -note "the groups' measured sigma over the hand analysis' (rms over both sides' eleven groups): the unit was sized on that sigma, and a factor sqrt(2) either way would move its area by 2"
spec::row cdac_mc_msb_sigma {*}$cmc -figure msb_sigma -bench weights -max 21.3 -unit LSB \
    -note "sigma of the MSB's weight error: three of them inside the calibration range's 64 LSB"
# Sign-off gates of the C-DAC's layout, as for the other blocks (no guard
# ring: it has no transistor; no wiring floor: its signal nets are
# capacitor plates, and its weights are the benches' figures).
set gate {-kits {sky130 sg13g2} -block cdac -corners none -views layout -source {issue 14}}
spec::row cdac_drc_magic   {*}$gate -figure magic_errors   -bench drc -max 0 -unit count -note "Magic drc(full) errors"
spec::row cdac_drc_klayout {*}$gate -figure klayout_errors -bench drc -max 0 -unit count -note "KLayout errors on the kit's full deck (SKY130 sky130A_mr.drc feol beol offgrid; SG13G2 run_drc.py main and extra rules)"
spec::row cdac_lvs         {*}$gate -figure mismatches     -bench lvs -max 0 -unit count -note "netgen: not a unique match, pin, net, device or property differences, port order"
spec::row cdac_pex_match   {*}$gate -figure cap_match -bench pexcheck -max 0.05 -unit ratio \
    -note "worst |C(R+C netlist) - C(C-only extraction)| / C over the signal nets and RC corners"
unset cdac cmc gate
