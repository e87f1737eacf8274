# spec/corners.tcl -- PVT corners. Each names its FET, resistor and capacitor
# corner and the extraction (RC) corner its post-layout netlist is made at.
# The kit adapter says what each name means in its kit.

# SKY130: slow devices go with high R and C, hot and at -10 % supply;
# fast devices with low R and C, cold and at +10 %.
spec::corner sky130 tt -fet tt -res nom  -cap nom  -temp 27  -vdd 1.80 -rc nom
spec::corner sky130 ss -fet ss -res high -cap high -temp 85  -vdd 1.62 -rc max
spec::corner sky130 ff -fet ff -res low  -cap low  -temp -40 -vdd 1.98 -rc min
# Mismatch Monte Carlo runs at the typical corner with the Pelgrom terms on.
spec::corner sky130 mc -fet tt -res nom  -cap nom  -temp 27  -vdd 1.80 -rc nom -mismatch 1

# SG13G2 (the brief's typ, wcs and bcs; cornerMOSlv has mos_tt/ss/ff, the
# wcs/bcs names come from cornerRES and cornerCAP).
spec::corner sg13g2 typ -fet tt -res typ -cap typ -temp 27  -vdd 1.20 -rc nom
spec::corner sg13g2 wcs -fet ss -res wcs -cap wcs -temp 85  -vdd 1.08 -rc max
spec::corner sg13g2 bcs -fet ff -res bcs -cap bcs -temp -40 -vdd 1.32 -rc min
spec::corner sg13g2 mc  -fet tt -res typ -cap typ -temp 27  -vdd 1.20 -rc nom -mismatch 1
