# Comparator latch on sg13g2 -- datasheet

Made by `make datasheet KIT=sg13g2 BLOCK=latch` from the flow's result files; no figure here is typed by hand.

StrongARM dynamic latch of the disar-rc SAR comparator: clocked NMOS tail, NMOS input pair, cross-coupled inverters, PMOS reset on both outputs and both internal nodes, inside a closed p-tap guard ring. inp > inn keeps outp high and pulls outn low. Schematic: `xschem/sg13g2/latch.sch`; layout: `layout/sg13g2/latch.tcl`.

## Figures at each corner

Bench `benches/latch/decide.cir`: +-0.5860000000000001 mV (1 LSB) differential input at 0.6 V common mode, 5.0 fF on each output, 5.0 ns clock. Six clock periods; both polarities are measured in steady state, each right after a decision of the other sign (periods 2 and 4), and the energy over a whole period that repeats the sign before it (periods 3 and 5). Energy is the supply's plus the clock driver's: VDD times the net charge the driver's pull-up pushes into clk, from the start of the rising edge to the middle of the falling one. sch: xschem netlist; pex: Magic R+C extraction at the corner's extraction corner.

| row | limit | sch typ | sch wcs | sch bcs | pex typ | pex wcs | pex bcs | verdict |
|---|---|---|---|---|---|---|---|---|
| latch_tdec | <= 1.5 ns | 0.5496 | 0.8254 | 0.4045 | 0.6136 | 0.9244 | 0.4482 | PASS |
| latch_sense | >= 0.9 VDD | 1 | 0.9977 | 1 | 1 | 0.9901 | 1 | PASS |
| latch_reset | <= 1 ns | 0.2209 | 0.3704 | 0.1358 | 0.2427 | 0.4074 | 0.1481 | PASS |
| latch_energy | <= 50 fJ | 34.3 | 27.2 | 42.41 | 38.36 | 30.54 | 46.97 | PASS |

![decision at typ](latch-sg13g2-decision.png)

## Input offset, mismatch Monte Carlo at typ with mismatch

Bench `benches/latch/offset.cir` with `offset_ramp.ctl`: a slow differential ramp of +-60.0 mV over 240 decisions (0.50 mV a step); sample i uses seed 4242 + i.

| row | limit | sch mc | pex mc | verdict |
|---|---|---|---|---|
| latch_offset_mean | -2 .. 2 mV | 0.3333 | -1.267 | PASS |
| latch_offset_sigma | <= 10 mV | 7.019 | 7.505 | PASS |

| view | runs | seed | mean | sigma | limits |
|---|---|---|---|---|---|
| sch | 30 | 4242 | 0.3333 mV | 7.019 mV | mean -2 .. 2 mV, sigma <= 10 mV |
| pex | 30 | 4242 | -1.267 mV | 7.505 mV | mean -2 .. 2 mV, sigma <= 10 mV |

![offsets](latch-sg13g2-offset.png)

<!-- mc300 -->
300 runs (`make mc`):

| view | runs | seed | mean | sigma | limits |
|---|---|---|---|---|---|
| sch | 300 | 4242 | -0.3417 mV | 6.99 mV | mean -2 .. 2 mV, sigma <= 10 mV |
| pex | 300 | 4242 | -0.4783 mV | 7.078 mV | mean -2 .. 2 mV, sigma <= 10 mV |

<!-- /mc300 -->

## Sign-off

| check | result | limit |
|---|---|---|
| Magic DRC, drc(full) | 0 errors | <= 0 count |
| KLayout DRC, run_drc.py (main and extra rules, no density) | 0 errors | <= 0 count |
| Extraction sanity: R+C against C-only, worst signal net | 0.00 % | 5 % |
| Extraction sanity: signal-net wiring over the devices' own capacitance | 0.13 | >= 0.1 ratio |
| LVS, netgen against the xschem netlist | 0 differences (unique match 1, property errors 0, pins differing 0) | <= 0 count |
| Guard ring, Magic layer check | 0 of 11 gates outside a closed tap ring | <= 0 count |

## Corners

| corner | FET | R | C | T (C) | VDD (V) | extraction |
|---|---|---|---|---|---|---|
| typ | tt | typ | typ | 27 | 1.20 | nom: ngspice() |
| wcs | ss | wcs | wcs | 85 | 1.08 | max: ngspice(hrhc) |
| bcs | ff | bcs | bcs | -40 | 1.32 | min: ngspice(lrlc) |
| mc | tt + mismatch | typ | typ | 27 | 1.20 | nom: ngspice() |

## Devices

| device | model | W (um) | L (um) | m | D | G | S | B |
|---|---|---|---|---|---|---|---|---|
| M9 | sg13_lv_pmos | 0.2 | 0.13 | 1 | xn | clk | vdd | vdd |
| M7 | sg13_lv_pmos | 0.2 | 0.13 | 1 | outn | clk | vdd | vdd |
| M5 | sg13_lv_pmos | 0.4 | 0.13 | 1 | outn | outp | vdd | vdd |
| M6 | sg13_lv_pmos | 0.4 | 0.13 | 1 | outp | outn | vdd | vdd |
| M8 | sg13_lv_pmos | 0.2 | 0.13 | 1 | outp | clk | vdd | vdd |
| M10 | sg13_lv_pmos | 0.2 | 0.13 | 1 | xp | clk | vdd | vdd |
| M3 | sg13_lv_nmos | 0.5 | 0.2 | 1 | outn | outp | xn | vss |
| M4 | sg13_lv_nmos | 0.5 | 0.2 | 1 | outp | outn | xp | vss |
| M1 | sg13_lv_nmos | 1.4 | 0.7 | 1 | xn | inp | tail | vss |
| M2 | sg13_lv_nmos | 1.4 | 0.7 | 1 | xp | inn | tail | vss |
| M0 | sg13_lv_nmos | 0.3 | 0.13 | 1 | tail | clk | vss | vss |

## Layout

Cell 5.320 x 7.270 um (38.68 um2), drawn by `layout/sg13g2/latch.tcl`.

![layout](latch-sg13g2-layout.png)

<!-- source benches/latch/bench.tcl a8f09628c6c4703751e4e233d8a985c0 -->
<!-- source benches/latch/conditions.tcl 7f21403af7d62f5da98ecf7102487b3f -->
<!-- source benches/latch/decide.cir 8e2b1ab849d47840843fef8eac6f42a8 -->
<!-- source benches/latch/offset.cir 90369264453138fd412d37b200f26d22 -->
<!-- source benches/latch/offset_bisect.ctl 644db8e6876bd788fce55b8d0f45ee62 -->
<!-- source benches/latch/offset_ramp.ctl 6a7bb2fc7be69e1a67c4f8541b1bb573 -->
<!-- source benches/latch/xsens.cir b63e0f37a2ce21da802aa52f335f4975 -->
<!-- source benches/latch/xsens.ctl da6586b912d5ab150ea5248f31a73abe -->
<!-- source kits/sg13g2.tcl a1d7d761dc4cc9c0f3ba5771a6a653f9 -->
<!-- source layout/sg13g2/latch.tcl 83984029df2b7ebbf2a3abccfc03757d -->
<!-- source spec/corners.tcl 9c59a359bbc86759a949416d475e66d9 -->
<!-- source xschem/sg13g2/latch.sch 9e7dac4f8e00532e91cfd757776bdcac -->
<!-- source xschem/sg13g2/latch.sym 46a7cfdc0a38cf5d569fdfd14378a882 -->