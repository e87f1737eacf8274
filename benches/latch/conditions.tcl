# benches/latch/conditions.tcl -- the latch's bench conditions (issue 2).
# Kit-free: supply and temperature come from the spec's corner table, the
# models from the kit adapter.
set conditions {
    vcm     0.9
    vid     0.88e-3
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
