# Committed copy (tests/cases/adc_carry_sg13g2.tcl) of the carries searched on ngspice: make carry FORM=full
# KIT=sg13g2 BLOCK=adc PARAMS=tests/cases/adc_beh_ideal_sg13g2.tcl, then reference_spice.tcl. The behavioural view
# must still give these levels; the transistor view is held to them within 'hold' LSB.
# Major-carry reference of the behavioural converter (sg13g2), written by flow/carry.tcl (form full)
# level: LSB above -vref at which the code first reaches the carry's code (static: noise 0); vdiff: the
# differential input in volts; spice: the same found on the ngspice behavioural view; _before: the
# nominal correction. The transistor view is held to these within 'hold' LSB.
kit sg13g2
params tests/cases/adc_beh_ideal_sg13g2.tcl
hold 0.25
cal_method cal::run
corr_weights {2048 1024 512 256 128 64 64 32 16 8 4 2 1}
lsb 0.0005859375
vref 1.2
carry_256 {code 256 bit 256 level_before 256.00000 vdiff_before -1.05 spice_before 256.00024 level 256.00000 vdiff -1.05 raw_below 0000110111111 raw_above 0001000000000 spice 256.00024}
carry_512 {code 512 bit 512 level_before 512.00000 vdiff_before -0.899999998 spice_before 512.00024 level 512.00000 vdiff -0.899999998 raw_below 0001110111111 raw_above 0010000000000 spice 512.00024}
carry_768 {code 768 bit 256 level_before 768.00000 vdiff_before -0.749999998 spice_before 767.99976 level 768.00000 vdiff -0.749999998 raw_below 0010110111111 raw_above 0011000000000 spice 767.99976}
carry_1024 {code 1024 bit 1024 level_before 1024.00000 vdiff_before -0.599999998 spice_before 1023.99976 level 1024.00000 vdiff -0.599999998 raw_below 0011110111111 raw_above 0100000000000 spice 1024.00024}
carry_1280 {code 1280 bit 256 level_before 1280.00000 vdiff_before -0.449999998 spice_before 1279.99976 level 1280.00000 vdiff -0.449999998 raw_below 0100110111111 raw_above 0101000000000 spice 1280.00024}
carry_1536 {code 1536 bit 512 level_before 1536.00000 vdiff_before -0.299999998 spice_before 1535.99976 level 1536.00000 vdiff -0.299999998 raw_below 0101110111111 raw_above 0110000000000 spice 1535.99976}
carry_1792 {code 1792 bit 256 level_before 1792.00000 vdiff_before -0.149999998 spice_before 1792.00024 level 1792.00000 vdiff -0.149999998 raw_below 0110110111111 raw_above 0111000000000 spice 1792.00024}
carry_2048 {code 2048 bit 2048 level_before 2048.00000 vdiff_before 2.23517427e-09 spice_before 2048.00024 level 2048.00000 vdiff 2.23517427e-09 raw_below 0111110111111 raw_above 1000000000000 spice 2048.00024}
carry_2304 {code 2304 bit 256 level_before 2304.00000 vdiff_before 0.150000002 spice_before 2303.99976 level 2304.00000 vdiff 0.150000002 raw_below 1000110111111 raw_above 1001000000000 spice 2303.99976}
carry_2560 {code 2560 bit 512 level_before 2560.00000 vdiff_before 0.300000002 spice_before 2559.99976 level 2560.00000 vdiff 0.300000002 raw_below 1001110111111 raw_above 1010000000000 spice 2559.99976}
carry_2816 {code 2816 bit 256 level_before 2816.00000 vdiff_before 0.450000002 spice_before 2815.99976 level 2816.00000 vdiff 0.450000002 raw_below 1010110111111 raw_above 1011000000000 spice 2815.99976}
carry_3072 {code 3072 bit 1024 level_before 3072.00000 vdiff_before 0.600000002 spice_before 3071.99976 level 3072.00000 vdiff 0.600000002 raw_below 1011110111111 raw_above 1100000000000 spice 3071.99976}
carry_3328 {code 3328 bit 256 level_before 3328.00000 vdiff_before 0.750000002 spice_before 3327.99976 level 3328.00000 vdiff 0.750000002 raw_below 1100110111111 raw_above 1101000000000 spice 3327.99976}
carry_3584 {code 3584 bit 512 level_before 3584.00000 vdiff_before 0.900000002 spice_before 3583.99976 level 3584.00000 vdiff 0.900000002 raw_below 1101110111111 raw_above 1110000000000 spice 3583.99976}
carry_3840 {code 3840 bit 256 level_before 3840.00000 vdiff_before 1.05 spice_before 3839.99976 level 3840.00000 vdiff 1.05 raw_below 1110110111111 raw_above 1111000000000 spice 3839.99976}
