# Comparator latch on sky130 -- datasheet

Made by `make datasheet KIT=sky130 BLOCK=latch` from the flow's result files; no figure here is typed by hand.

StrongARM dynamic latch of the disar-rc SAR comparator: clocked NMOS tail, NMOS input pair, cross-coupled inverters, PMOS reset on both outputs and both internal nodes, inside a closed p-tap guard ring. inp > inn keeps outp high and pulls outn low. Schematic: `xschem/sky130/latch.sch`; layout: `layout/sky130/latch.tcl`.

## Figures at each corner

Bench `benches/latch/decide.cir`: +-0.88 mV (1 LSB) differential input at 0.9 V common mode, 5.0 fF on each output, 5.0 ns clock. Six clock periods; both polarities are measured in steady state, each right after a decision of the other sign (periods 2 and 4), and the energy over a whole period that repeats the sign before it (periods 3 and 5). Energy is the supply's plus the clock driver's: VDD times the net charge the driver's pull-up pushes into clk, from the start of the rising edge to the middle of the falling one. sch: xschem netlist; pex: Magic R+C extraction at the corner's extraction corner.

| row | limit | sch tt | sch ss | sch ff | pex tt | pex ss | pex ff | verdict |
|---|---|---|---|---|---|---|---|---|
| latch_tdec | <= 1.5 ns | 0.6197 | 0.8438 | 0.4846 | 0.8686 | 1.197 | 0.6793 | PASS |
| latch_sense | >= 0.9 VDD | 1 | 0.9998 | 1 | 0.9997 | 0.9662 | 1 | PASS |
| latch_reset | <= 1 ns | 0.1855 | 0.2706 | 0.1322 | 0.2762 | 0.4038 | 0.1944 | PASS |
| latch_energy | <= 50 fJ | 66.22 **miss** | 55.2 **miss** | 77.69 **miss** | 82.1 **miss** | 70.09 **miss** | 93.78 **miss** | UNMET |

![decision at tt](latch-sky130-decision.png)

## Input offset, mismatch Monte Carlo at tt with mismatch

Bench `benches/latch/offset.cir` with `offset_ramp.ctl`: a slow differential ramp of +-60.0 mV over 240 decisions (0.50 mV a step); sample i uses seed 4242 + i.

| row | limit | sch mc | pex mc | verdict |
|---|---|---|---|---|
| latch_offset_mean | -2 .. 2 mV | 0.8833 | 0.95 | PASS |
| latch_offset_sigma | <= 10 mV | 8.038 | 7.845 | PASS |

| view | runs | seed | mean | sigma | limits |
|---|---|---|---|---|---|
| sch | 30 | 4242 | 0.8833 mV | 8.038 mV | mean -2 .. 2 mV, sigma <= 10 mV |
| pex | 30 | 4242 | 0.95 mV | 7.845 mV | mean -2 .. 2 mV, sigma <= 10 mV |

![offsets](latch-sky130-offset.png)

<!-- mc300 -->
300 runs (`make mc`):

| view | runs | seed | mean | sigma | limits |
|---|---|---|---|---|---|
| sch | 300 | 4242 | -0.4783 mV | 8.395 mV | mean -2 .. 2 mV, sigma <= 10 mV |
| pex | 300 | 4242 | -0.2717 mV | 8.13 mV | mean -2 .. 2 mV, sigma <= 10 mV |

<!-- /mc300 -->

## Sign-off

| check | result | limit |
|---|---|---|
| Magic DRC, drc(full) | 0 errors | <= 0 count |
| KLayout DRC, sky130A_mr.drc (feol, beol, offgrid) | 0 errors | <= 0 count |
| Extraction sanity: R+C against C-only, worst signal net | 0.00 % | 5 % |
| Extraction sanity: signal-net wiring over the devices' own capacitance | 0.25 | >= 0.1 ratio |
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

| device | model | W (um) | L (um) | m | D | G | S | B |
|---|---|---|---|---|---|---|---|---|
| M9 | pfet_01v8 | 0.42 | 0.15 | 1 | xn | clk | vdd | vdd |
| M7 | pfet_01v8 | 0.42 | 0.15 | 1 | outn | clk | vdd | vdd |
| M5 | pfet_01v8 | 0.42 | 0.15 | 1 | outn | outp | vdd | vdd |
| M6 | pfet_01v8 | 0.42 | 0.15 | 1 | outp | outn | vdd | vdd |
| M8 | pfet_01v8 | 0.42 | 0.15 | 1 | outp | clk | vdd | vdd |
| M10 | pfet_01v8 | 0.42 | 0.15 | 1 | xp | clk | vdd | vdd |
| M3 | nfet_01v8 | 0.5 | 0.2 | 1 | outn | outp | xn | vss |
| M4 | nfet_01v8 | 0.5 | 0.2 | 1 | outp | outn | xp | vss |
| M1 | nfet_01v8 | 1.5 | 0.6 | 1 | xn | inp | tail | vss |
| M2 | nfet_01v8 | 1.5 | 0.6 | 1 | xp | inn | tail | vss |
| M0 | nfet_01v8 | 0.8 | 0.15 | 1 | tail | clk | vss | vss |

## Layout

Cell 3.310 x 9.200 um (30.45 um2), drawn by `layout/sky130/latch.tcl`.

![layout](latch-sky130-layout.png)

<!-- source benches/latch/bench.tcl a8f09628c6c4703751e4e233d8a985c0 -->
<!-- source benches/latch/conditions.tcl 7f21403af7d62f5da98ecf7102487b3f -->
<!-- source benches/latch/decide.cir 8e2b1ab849d47840843fef8eac6f42a8 -->
<!-- source benches/latch/offset.cir 90369264453138fd412d37b200f26d22 -->
<!-- source benches/latch/offset_bisect.ctl 644db8e6876bd788fce55b8d0f45ee62 -->
<!-- source benches/latch/offset_ramp.ctl 6a7bb2fc7be69e1a67c4f8541b1bb573 -->
<!-- source benches/latch/xsens.cir b63e0f37a2ce21da802aa52f335f4975 -->
<!-- source benches/latch/xsens.ctl da6586b912d5ab150ea5248f31a73abe -->
<!-- source kits/sky130.tcl 177c9a9612a03ff45f7cf32c2cdaf58f -->
<!-- source layout/sky130/latch.tcl 56551d24eece7288d9a9e385d1e2c20b -->
<!-- source spec/corners.tcl 9c59a359bbc86759a949416d475e66d9 -->
<!-- source xschem/sky130/latch.sch 0ca0eccb822092e3fd3fc9a5702ff055 -->
<!-- source xschem/sky130/latch.sym 46a7cfdc0a38cf5d569fdfd14378a882 -->