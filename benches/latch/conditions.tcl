# benches/latch/conditions.tcl -- the latch's bench conditions (issues 2, 5).
# Kit-free: supply and temperature come from the spec's corner table, the
# models from the kit adapter. A value given as {kit value ...} differs by
# kit: the common mode is VDD/2 and the input +-1 LSB of 12 bits over a
# 2*VDD differential span (SKY130 0.88 mV, SG13G2 2*1.2/4096 = 0.586 mV).
set conditions {
    vcm     {sky130 0.9 sg13g2 0.6}
    vid     {sky130 0.88e-3 sg13g2 0.586e-3}
    cload   5e-15
    tclk    5e-9
    trf     20e-12
    tstep   1e-12
    ramp_tclk   4e-9
    ramp_span   60e-3
    ramp_cycles 240
    ramp_tstep  100e-12
    bisect_steps 14
    mc_seed 4242
}
