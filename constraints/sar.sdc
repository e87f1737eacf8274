# constraints/sar.sdc -- timing constraints of the SAR logic (rtl/sar.v,
# top `sar`) at 6.25 MS/s, from the time budget of hand/adc.tcl (both kits:
# the budget does not depend on the kit). Units: ns and pF (both kits'
# Liberty files). Plain Tcl as OpenSTA reads it; tests/test_synth.tcl
# evaluates the same file and compares every figure with the hand
# analysis' results (tcyc, t_cmp, t_logic, t_dac).
#
# The budget: 160 ns a conversion = 40 ns tracking + 13 bit cycles, so a
# bit cycle is (160 - 40) / 13 = 9.2308 ns (108.33 MHz); each cycle is
# 37.5 % comparator, 25 % logic, 37.5 % DAC settling. (The logic's share
# was 10 %; the mapped logic needs 22 % at the slow Liberty: on SKY130 a
# DAC control's clock-to-output is 0.84 ns and the uncertainty below
# 0.19 ns, 1.03 ns on each side of the rising edge.)
#
# How the cycle maps onto the clock: every register of `sar` takes the
# rising edge. The edge keeps the decision of the cycle that ends (comp)
# and puts the next trial on the DAC (b). The comparator fires on the
# falling edge, half a cycle later: by then the DAC has settled, and its
# decision is back before the next rising edge. So the logic's 25 % is
# shared by the two sides of the rising edge, half each:
#     0      rising edge; b (and sample) leave the flip-flops
#     12.5 % b at the DAC: the logic's first half, t_logic/2
#     50 %   falling edge: the DAC has had its t_dac, the comparator fires
#     87.5 % comp arrives: the comparator's t_cmp after the falling edge
#     100 %  next rising edge: comp has passed the decision logic and the
#            flip-flop's setup in the logic's second half, t_logic/2
# which is what the constraints below say: the falling edge at
# t_logic/2 + t_dac = half the period; comp arrives t_cmp after the
# falling edge (input delay, -clock_fall); b and sample must be at the DAC
# t_dac before the falling edge (output delay, -clock_fall).

set tcyc     9.2308                  ;# bit cycle, ns: (160 - 40) / 13
set sh_cmp   0.375                   ;# comparator share of a cycle
set sh_logic 0.25                    ;# logic share
set sh_dac   0.375                   ;# DAC settling share
set t_cmp    [expr {$sh_cmp * $tcyc}]
set t_logic  [expr {$sh_logic * $tcyc}]
set t_dac    [expr {$sh_dac * $tcyc}]

create_clock -name clk -period $tcyc -waveform [list 0 [expr {$t_logic / 2 + $t_dac}]] [get_ports clk]

# Clock uncertainty for setup: 2 % of the period (0.185 ns), for the
# skew a small clock tree leaves over about 200 flip-flops and the bit
# clock's cycle jitter. It is taken from each side of the logic's share
# (12.5 %, 1.15 ns), leaving 0.97 ns for a flip-flop's clock-to-output on
# one side and the comparator's mux and setup on the other. For hold
# (one edge, so no cycle jitter): the skew alone, 0.5 % of the period
# (0.046 ns).
set_clock_uncertainty -setup [expr {0.02 * $tcyc}] [get_clocks clk]
set_clock_uncertainty -hold [expr {0.005 * $tcyc}] [get_clocks clk]

# The comparator's decision: t_cmp after the falling edge that fires it.
set_input_delay $t_cmp -clock clk -clock_fall [get_ports comp]
# The DAC's switch controls and the track/hold's: at the DAC t_dac before
# the falling edge (the comparator's firing).
set_output_delay $t_dac -clock clk -clock_fall [get_ports {b[*] sample}]

# Frame control from the converter's controller, launched on the same
# clock: by mid-cycle. Results to the digital back-end, read on the next
# rising edge: half a cycle of margin for the wiring there.
set_input_delay [expr {$tcyc / 2}] -clock clk [get_ports {start cal_en trim_en}]
set_output_delay [expr {$tcyc / 2}] -clock clk [get_ports {done raw* code* cal_sample cal_done wcal*}]

# rst_n is asynchronous and released while the bit clock is stopped: no
# timing path starts at it.
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Loads and input slopes: a DAC bit drives its switch drivers (a few fF of
# gate and wire); 10 fF on every output, 0.1 ns slopes on the inputs.
set_load 0.010 [all_outputs]
set_input_transition 0.10 [all_inputs]
