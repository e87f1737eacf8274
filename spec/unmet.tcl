# spec/unmet.tcl -- THE list of binding rows not yet met. CI prints it.
# A row missing and not listed here fails CI; a listed row that now passes
# fails CI too, until it is taken off. No release is cut while it holds a row.

foreach kit {sky130 sg13g2} {
    foreach row {adc_rate adc_missing adc_dnl adc_sndr adc_offset adc_kickback adc_power} {
        spec::unmet $row $kit "the ADC is not built yet: its behavioural view runs (make BLOCK=adc beh), the transistor blocks follow"
    }
    foreach row {dac_settle dac_power rdac_power logic_power pch_residual sample_hd sample_power} {
        spec::unmet $row $kit "block budget from milestone one; its block is not built yet"
    }
}

# The comparator (issue 8): laid out, clean in DRC, LVS and the ring check
# on both kits; these rows are not met yet after extraction (or, where
# said, on the schematic). Figures: reports/comparator-<kit>.md.
# SKY130's attempts at the extracted decision time at ss (each figure the
# extraction at ss, 1.62 V, 85 C): (1) the first design, an RC-delayed
# latch clock and a sign-and-magnitude trim: 4.20 ns (the datasheet
# committed in 0d22544); (2) the SG13G2 comparator's topology (capped
# latch tail, a capped-current delay, an SR latch with its own drivers,
# the offset-binary trim with its centring pair) in its first layout:
# 4.49 ns (make postsim FORM=short at 419b32c with the first sizes); (3)
# resized for speed (the delay from a weak switch, a wider latch pair,
# stronger clock drivers) with the clock generator in short rows beside
# the SR latch and the pairs shielded from the clocks: 3.73 ns (make
# datasheet at a80d8ce); (4) the latch pair 2 x 3 um, the SR latch's input
# PMOS 5 um, the trim's bank 4 evened: 3.48 ns (make datasheet at
# 5076fa1). Tried on the way and not kept: a smaller Cd (the delay's
# capacitor; the gain at the decision fell, noise at ss 0.43), the latch
# pair 2 x 4 um (noise at ss 0.446 LSB), M3/M4 3 um with the SR latch's
# PMOS 6 um (0.025 ns), the clock generator in the upper band's rows
# (4.42 ns: its stubs cross the preamplifiers' tall rows).
set tdec_why "extracted at ss (1.62 V, 85 C) 3.48 ns against 3.46 (schematic 1.91): the extracted preamplifier settles about half as fast as the schematic's (its -3 dB frequency 81 against 151 MHz at ss, measured by a probe of the extracted netlist: o1, o2 and o3 carry 17 to 36 fF of wiring), so the latch clock must come about 1.85 ns after clk to give the gain the noise row needs (an earlier latch clock or a wider latch pair takes the noise at ss past 0.43 LSB), and the latch with the trim on its nodes (lp/ln 23 fF of wiring beside 85 fF of devices, most of it the trim's units) and the SR latch need the rest. Attempts: 4.20, 4.49, 3.73, 3.48 ns (see above)"
spec::unmet cmp_tdec     sky130 $tdec_why
spec::unmet cmp_recovery sky130 "extracted at ss only (tt and ff recover, the schematic at every corner): probes of the extracted netlist (the sizes of 568af1a on the layout of d8fe265) put the trip point after a positive full-scale decision 1.25 LSB below the settled one and 0.25 LSB below after a negative one, about 1 LSB of memory: the stages' common modes, swung by the full-scale input (o1's from 0.8 to 1.3 V within 0.75 ns of the input's step), have not settled when the latch fires at ss, and the extraction's uneven couplings turn that into a difference (on the layout of 710e1c7, o2 against preamp2's own source and tail nodes, about 1 fF: grounding them in a probe set the decision after the positive full scale right, to 0.53 of full swing). Attempts: the first design (fails at ss extracted), the SG13G2 topology's first layout (fails at ss), the resized design with the pairs shielded from the clocks (a80d8ce: fails at ss, -0.998), and on 5076fa1: preamp2's rows reordered so that o2p/o2n lie below the supplies and sa/sb/tail above them (the imbalance 1.36 -> 0.70 fF, still failing at ss and newly at ff), preamp1's reset switches 4 and 5 fingers (noise at ss 0.415 and 0.433 LSB, still failing at ss). On 5076fa1 a probe found the coupling: preamp2's sb node 1.74 fF to o2p against 0.92 fF to o2n; 0.94 fF more from sb to o2n in a copy of the extracted netlist made the decision right. It needs preamp2's sources laid out so that each couples to both outputs alike at every corner"
unset tdec_why
