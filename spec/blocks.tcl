# spec/blocks.tcl -- every block, cell, view and planted fault the brief
# (and the issues that follow it) names, and where each one lives once it
# is built. flow/check.tcl holds this table against the tree: an item that
# is not built must stand in the unmet list (spec/unmet.tcl, spec::unbuilt),
# and an item listed there that is built fails too, until it is taken off.
#
# A view is a file per kit (or one shared by the kits, with no @KIT@ in its
# place); it is built when that file exists. A cell is a subcircuit of its
# block, built when its schematic exists. A planted fault is built when a
# test of that name prefix exists in tests/ for each kit.

# Where a view lives: @KIT@ and @NAME@ are filled in.
spec::view schematic  xschem/@KIT@/@NAME@.sch
spec::view symbol     xschem/@KIT@/@NAME@.sym
spec::view layout     layout/@KIT@/@NAME@.tcl
spec::view datasheet  reports/@NAME@-@KIT@.md
spec::view behaviour  reports/@NAME@-beh-@KIT@.md
spec::view rtl        rtl/@NAME@.v
spec::view lef        views/@KIT@/@NAME@.lef
spec::view veriloga   views/@KIT@/@NAME@.va

set both {sky130 sg13g2}

# The central block and its hand-over views (brief: core items 3, 6 and 7).
spec::block adc -kits $both -views {behaviour schematic layout symbol lef veriloga datasheet} \
    -note "the whole converter: sampler, hybrid DAC, comparator and SAR logic, laid out whole"
# Its parts, in the brief's order.
spec::block sampler -kits $both -views {schematic layout datasheet} -cells {rbig fastcharge bootstrap} \
    -note "Rbig precharge, then the fast-charge sampling through a bootstrapped switch"
spec::block dac -kits $both -views {schematic layout datasheet} -cells {cdac rdac bpdrv} \
    -note "9-bit binary C-DAC (common-centroid, dummies, shielded top plate), 3-bit R-DAC, bottom-plate drivers"
# The C-DAC on its own (issue 14): the dac block's cell cdac, laid out and
# signed off as a block (BLOCK=cdac), its extracted weights in the
# behavioural converter.
spec::block cdac -kits $both -views {schematic layout symbol datasheet} \
    -note "the 9-bit binary C-DAC with the redundant decision's and the R-DAC's units, both sides, common centroid with dummies and a shielded top plate"
spec::block comparator -kits $both -views {schematic layout symbol datasheet} \
    -cells {preamp1 preamp2 preamp3 clatch srlatch trim clkgen} \
    -note "three-stage preamplifier, back-to-back-inverter latch, 5-bit capacitive offset trim"
spec::block latch -kits $both -views {schematic layout symbol datasheet} \
    -note "the StrongARM latch of issue 2, signed off on its own"
spec::block sar -kits $both -views {rtl layout} \
    -note "SAR logic with the foreground MSB weight calibration, mapped to the kit's standard cells"
# The next releases (brief: "Next release").
spec::block adc_driver -kits $both -views {schematic layout datasheet} \
    -note "fully differential difference amplifier with diode-load CMFB"
spec::block ia -kits $both -views {schematic layout datasheet} \
    -note "current-conveyor instrumentation amplifier, R2/R1 gain settings, C2 anti-aliasing bank"
spec::block matched_filter -kits $both -views {rtl datasheet} \
    -note "digital matched filter on the output codes: amplitude and phase of the R-C phantom against Cole-Cole, SNR over 60 repeats"

# The planted faults of the brief's proof list, each in its block, and the
# test name (less its _<kit> suffix) that plants it.
spec::fault msb_missized      -block dac        -test fault_dac_msb_missized \
    -note "MSB capacitor mis-sized beyond the calibration range in the C-DAC's layout: the converter's DNL or missing codes after calibration on its extracted weights fail (the behavioural view's own case is density_planted_msb)"
spec::fault rbig_shorted      -block sampler    -test fault_sampler_rbig_shorted -note "Rbig shorted: kickback fails"
spec::fault input_halved      -block comparator -test fault_cmp_input_halved -note "one comparator input device halved in width: offset beyond trim"
spec::fault dac_net_opened    -block dac        -test fault_dac_net_opened -note "a DAC net opened in the C-DAC's layout: LVS fails"
spec::fault mim_spacing_cut   -block dac        -test fault_dac_mim_spacing_cut -note "a MiM spacing cut in the C-DAC's layout: both DRC decks fail"
spec::fault ring_deleted      -block comparator -test fault_cmp_ring_deleted -note "the comparator's guard ring deleted: the Magic layer check fails"
spec::fault beh_bit_swap      -block adc        -test beh_fault_bit_swap -note "a bit-order swap planted in the behavioural view: the FFT fails"
unset both
