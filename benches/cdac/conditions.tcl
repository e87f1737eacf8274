# benches/cdac/conditions.tcl -- bench conditions of the C-DAC's weights,
# shared by the kits (sourced by bench.tcl into namespace bench).
#   freq     the AC analysis' one frequency: low enough that every R of the
#            R+C extraction (ohms to a few kOhm against pF: a time constant
#            of ns) leaves the capacitive current unchanged to 1e-5, high
#            enough that the rshunt leak (1e15 ohm a node) is 1e-8 of it
#   rshunt   a resistor from every node to ground (ngspice option): the
#            extraction's substrate-only nodes and the array's plates have
#            no DC path otherwise, and the operating point would be singular
#   mc_seed  sample s of the mismatch Monte Carlo draws with seed mc_seed + s
#   lsb_unit LSB a unit of the array in the behavioural converter's scale
#            (hand/adc.tcl: the 13 decisions' weights are 8 LSB a unit)
#   cal_groups  the groups the SAR's foreground calibration measures (the
#            top four C-DAC bits, hand/adc.tcl cal_bits 4); the others
#            are held to their nominal weights
variable conditions {
    freq 1e6
    rshunt 1e15
    mc_seed 4242
    lsb_unit 8
    cal_groups {b8 b7 b6 b5}
}
