# Ideal behavioural parameters for sky130 written by the project until the hand analysis writes build/sky130/adc/hand/beh.tcl
kit sky130
vdd 1.8
vcm 0.9
vref 1.8
fs 6.25e6
tstrack 40e-9
ncycles 13
weights {2048 1024 512 256 128 64 64 32 16 8 4 2 1}
corr_weights {2048 1024 512 256 128 64 64 32 16 8 4 2 1}
rdac_levels {0 1 2 3 4 5 6 7}
offset 0
dac_shift 0
cmp_noise 0
ktc_noise 0
seed 1
