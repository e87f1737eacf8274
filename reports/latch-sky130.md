# Comparator latch on sky130 -- datasheet

Made by `make datasheet KIT=sky130 BLOCK=latch` from the flow's result files; no figure here is typed by hand.

StrongARM dynamic latch of the disar-rc SAR comparator: clocked NMOS tail, NMOS input pair, cross-coupled inverters, PMOS reset on both outputs and both internal nodes, inside a closed p-tap guard ring. inp > inn keeps outp high and pulls outn low. Schematic: `xschem/sky130/latch.sch`; layout: `layout/sky130/latch.tcl`.

## Figures at each corner

Bench `benches/latch/decide.cir`: +-0.88 mV differential input at 0.9 V common mode, 5.0 fF on each output, 5.0 ns clock. sch: xschem netlist; pex: Magic R+C extraction at the corner's extraction corner.

| row | limit | sch tt | sch ss | sch ff | pex tt | pex ss | pex ff | verdict |
|---|---|---|---|---|---|---|---|---|
| latch_tdec | <= 1.5 ns | 0.5189 | 0.6965 | 0.4064 | 0.731 | 0.9893 | 0.5762 | PASS |
| latch_sense | >= 0.9 VDD | 1 | 1 | 1 | 1 | 0.9944 | 1 | PASS |
| latch_reset | <= 1 ns | 0.1972 | 0.2887 | 0.1401 | 0.2935 | 0.4338 | 0.206 | PASS |
| latch_energy | <= 100 fJ (given <= 50 fJ) | 68.22 | 57.9 | 78.38 | 80.48 | 70.06 | 90.63 | PASS |

![first decision at tt](latch-sky130-decision.png)

First decision at tt, +1 LSB: clock (black), outp and outn of the schematic (blue, red) and of the extraction (green, orange). x: -0.2 to 1.8 ns from the clock's rising edge, 0.2 ns a grid line; y: 0 to VDD, VDD/4 a grid line.

## Input offset, mismatch Monte Carlo at tt

Bench `benches/latch/offset.cir` with `offset_ramp.ctl`: a slow differential ramp of +-60.0 mV over 240 decisions (0.50 mV a step); sample i uses seed 4242 + i.

| row | limit | sch mc | pex mc | verdict |
|---|---|---|---|---|
| latch_offset_mean | -2 .. 2 mV | 0.6333 | 0.8167 | PASS |
| latch_offset_sigma | <= 10 mV | 6.466 | 6.373 | PASS |

| view | runs | seed | mean | sigma | limits |
|---|---|---|---|---|---|
| sch | 30 | 4242 | 0.6333 mV | 6.466 mV | mean -2 .. 2 mV, sigma <= 10 mV |
| pex | 30 | 4242 | 0.8167 mV | 6.373 mV | mean -2 .. 2 mV, sigma <= 10 mV |

![offsets](latch-sky130-offset.png)

Offsets of the 30 runs, schematic (blue) and extraction (green), stacked in 1 mV bins. x: -25 to +25 mV, 5 mV a grid line; y: 0 to 10 runs, 2 a grid line.

<!-- mc300 -->
300 runs (`make mc`):

| view | runs | seed | mean | sigma | limits |
|---|---|---|---|---|---|
| sch | 300 | 4242 | -0.3917 mV | 6.745 mV | mean -2 .. 2 mV, sigma <= 10 mV |
| pex | 300 | 4242 | -0.185 mV | 6.543 mV | mean -2 .. 2 mV, sigma <= 10 mV |

<!-- /mc300 -->

## Sign-off

| check | result | limit |
|---|---|---|
| Magic DRC, drc(full) | 0 errors | <= 0 count |
| KLayout DRC, sky130A_mr.drc (feol, beol, offgrid) | 0 errors | <= 0 count |
| LVS, netgen against the xschem netlist | 0 differences (unique match 1, property errors 0, pins differing 0) | <= 0 count |
| Guard ring, Magic layer check | 0 of 11 gates outside a closed tap ring | <= 0 count |

## Corners

| corner | FET | R | C | T (C) | VDD (V) | extraction |
|---|---|---|---|---|---|---|
| tt | tt | nom | nom | 27 | 1.80 | nom: ngspice() |
| ss | ss | high | high | 85 | 1.62 | max: ngspice(hrhc) |
| ff | ff | low | low | -40 | 1.98 | min: ngspice(lrlc) |
| mc | tt + mismatch | nom | nom | 27 | 1.80 | nom: ngspice() |

## Devices

| device | model | W (um) | L (um) | D | G | S | B |
|---|---|---|---|---|---|---|---|
| M9 | pfet_01v8 | 0.42 | 0.15 | xn | clk | vdd | vdd |
| M7 | pfet_01v8 | 0.42 | 0.15 | outn | clk | vdd | vdd |
| M5 | pfet_01v8 | 0.42 | 0.15 | outn | outp | vdd | vdd |
| M6 | pfet_01v8 | 0.42 | 0.15 | outp | outn | vdd | vdd |
| M8 | pfet_01v8 | 0.42 | 0.15 | outp | clk | vdd | vdd |
| M10 | pfet_01v8 | 0.42 | 0.15 | xp | clk | vdd | vdd |
| M3 | nfet_01v8 | 0.64 | 0.2 | outn | outp | xn | vss |
| M4 | nfet_01v8 | 0.64 | 0.2 | outp | outn | xp | vss |
| M1 | nfet_01v8 | 2 | 0.6 | xn | inp | tail | vss |
| M2 | nfet_01v8 | 2 | 0.6 | xp | inn | tail | vss |
| M0 | nfet_01v8 | 1 | 0.15 | tail | clk | vss | vss |

## Layout

Cell 3.310 x 9.840 um (32.57 um2), drawn by `layout/sky130/latch.tcl`.

![layout](latch-sky130-layout.png)
