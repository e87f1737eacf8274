# benches/comparator/conditions.tcl -- the comparator's bench conditions
# (issue 8). Kit-free: supply and temperature come from the spec's corner
# table, the models from the kit adapter. A value given as {kit value ...}
# differs by kit. Input levels are in LSB of 12 bits over the +-VDD
# differential full scale at the kit's nominal supply (1 LSB = 2*VDD/4096:
# SKY130 0.879 mV, SG13G2 0.586 mV), about the nominal VDD/2 common mode
# the converter's Vcm holds at every corner.
set conditions {
    vcm     {sky130 0.9 sg13g2 0.6}
    lsb     {sky130 0.87890625e-3 sg13g2 0.5859375e-3}
    ibias   10e-6
    cload   10e-15
    tclk    9.2e-9
    trf     50e-12
    tstep   10e-12
    tmax    30e-12
    tmax_long 50e-12
    vid     0.5
    setup   700e-12
    decisions 13
    fs      6.25e6
    csrc    {sky130 4.8e-12 sg13g2 6.35e-12}
    rsrc    1e9
    fmin    1e3
    fband   10
    latch_noise 1.2e-3
    nominal_step 1.0
    trip_span    40
    trip_steps   12
    reach_steps  9
    trim_window  2.0
    trim_steps   6
    trim_codes   {full {-16 15} short {-2 2}}
    trim_mid     16
    ramp_tclk    6e-9
    ramp_span    12
    ramp_steps   24
    bisect_span  24
    bisect_steps 11
    search_window 2.0
    search_steps 7
    mc_seed 4242
}
# vcm, lsb: common mode and LSB (V). ibias: the current fed into the ibias
# pin (A). cload: load on dout and doutb (a flip-flop input and wire).
# tclk: the bit cycle, (160 ns - 40 ns tracking)/13 = 9.23 ns taken as
# 9.2 ns, clk high (evaluate) for half of it; trf: clock and input edges.
# tstep, tmax: transient print step and largest time step (a tmax of a
# few tens of ps keeps the trip points smooth to 0.01 LSB; without one the
# step at a breakpoint can collapse); tmax_long for the multi-period
# decide and recovery benches. vid: the decision input, +-0.5 LSB.
# setup: the recovery bench's last DAC step lands this long before the
# rising clock edge (the DAC settles through the whole reset).
# decisions, fs: 13 decisions a conversion at 6.25 MS/s (power).
# csrc: the C-DAC's top-plate capacitance a side, the hand analysis'
# array_cap (make hand BLOCK=adc: 4.80 pF SKY130, 6.35 pF SG13G2), with
# rsrc across it only for a DC path (time constant of milliseconds).
# fmin, fband: the .noise integral runs from fmin to fband times the
# preamplifier's -3 dB frequency. latch_noise: the latch's input-referred
# noise (V rms), hand/comparator.tcl's integration-phase estimate rounded
# up (see latch_noise_hand there); divided by the preamplifier's gain at
# the decision. nominal_step: the trim's design step (LSB).
# trip_*: the code-0 trip point by bisection over +-trip_span LSB
# (reach_steps for the trim's reach on the Monte Carlo's sample 0);
# trim_*: each further code's trip point by bisection in a window of
# trim_window LSB past the previous one (a step outside it reads as 0 or
# the window: both fail the step rows); trim_codes: the codes swept,
# lo..hi, by form. The trim is offset binary: the 5-bit word
# trim4..trim0 = code + trim_mid (0..31) puts bit k's 2^k units on outn
# when set and on outp when clear, so the codes run -16..15 about the
# word 16 (10000, the reset word); each code step moves one unit from
# outp to outn, and the latch nodes' total trim capacitance is the same
# at every code. ramp_*: the Monte Carlo's offset by a staircase of
# ramp_steps decisions over +-ramp_span LSB, one a clock period; bisect_*:
# the same offset by bisection (cross-check). search_*: the trim search
# measures the two codes either side of zero in a window of search_window
# LSB. mc_seed: sample i uses seed mc_seed + i.
