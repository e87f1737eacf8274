# C-DAC, sg13g2: datasheet

Made by `make datasheet KIT=sg13g2 BLOCK=cdac` (benches full form, Monte Carlo 30 runs, seed 4242 + sample) at commit 4fdeb4c; every figure below comes from that run's result files.

The 9-bit binary capacitive DAC of the converter, both sides: per side the binary groups b8..b0 (256..1 units), the redundant decision's br (8 units, after b4) and the unit bx that the R-DAC drives, 520 units of cap_cmim 2.8000000000000003 um square (12.21 fF drawn), the size the hand analysis (README, milestone one) chose for the first uncalibrated bit's DNL; a ring of 96 dummy units a side with both plates on vss. Pins: `topp`, `topn` (the top plates, the comparator's side) and one bottom-plate pin a group and side (`bp8` .. `bpx`, `bn8` .. `bnx`), `vss` (dummies, shield).

## Rows

| row | limit | pex typ | pex wcs | pex bcs | verdict |
|---|---|---|---|---|---|
| cdac_cal_err_max | <= 64 LSB | -0.1734 | -0.1704 | -0.1735 | PASS |
| cdac_cal_err_min | >= -64 LSB | -0.6165 | -0.6077 | -0.6268 | PASS |
| cdac_uncal_err_max | <= 0.5 LSB | 0.0226 | 0.02238 | 0.02235 | PASS |
| cdac_uncal_err_min | >= -0.5 LSB | -0.01907 | -0.01849 | -0.01932 | PASS |
| cdac_top_ratio | <= 0.059 ratio | 0.01125 | 0.01146 | 0.01098 | PASS |
| cdac_dnl | -1 .. 1 LSB | 0.7764 | 0.7822 | 0.772 | PASS |
| cdac_missing | <= 0 count | 0 | 0 | 0 | PASS |

| row | limit | sch mc | verdict |
|---|---|---|---|
| cdac_mc_dnl_sigma | <= 0.1667 LSB | 0.1012 | PASS |
| cdac_mc_hand_ratio | 0.707 .. 1.414 ratio | 1.008 | PASS |
| cdac_mc_msb_sigma | <= 21.3 LSB | 1.108 | PASS |

## Weights

Each group's capacitance to its side's top plate, the two sides' mean (AC analysis with every other pin at AC ground, `benches/cdac/bench.tcl`); drawn: the layout's LVS extraction's areas and perimeters times the kit's MIM density (1.5002 fF/um2) and fringe (39.7 aF/um), measured by the hand analysis on 4 and 16 um squares. Error: the weight against the ideal binary ratio, in units of the uncalibrated groups' mean unit (b4 br b3 b2 b1 b0 bx, 40 units; the calibration measures with them), 8 LSB a unit, the two sides' mean.

| group | units | drawn (fF) | schematic typ (fF) | extracted typ (fF) | extracted wcs (fF) | extracted bcs (fF) | ideal weight (LSB) | error typ (LSB) | error wcs (LSB) | error bcs (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|
| b8 | 256 | 3124.60 | 3125.25 | 3236.31 | 3553.06 | 2920.10 | 2048 | -0.616 | -0.608 | -0.627 |
| b7 | 128 | 1562.30 | 1562.62 | 1618.20 | 1776.59 | 1460.10 | 1024 | -0.280 | -0.269 | -0.278 |
| b6 | 64 | 781.15 | 781.31 | 809.05 | 888.23 | 730.00 | 512 | -0.173 | -0.170 | -0.174 |
| b5 | 32 | 390.58 | 390.66 | 404.34 | 443.92 | 364.83 | 256 | -0.204 | -0.198 | -0.208 |
| b4 | 16 | 195.29 | 195.33 | 202.37 | 222.17 | 182.59 | 128 | +0.023 | +0.022 | +0.022 |
| br | 8 | 97.64 | 97.66 | 101.19 | 111.09 | 91.30 | 64 | +0.013 | +0.013 | +0.014 |
| b3 | 8 | 97.64 | 97.66 | 101.14 | 111.03 | 91.25 | 64 | -0.019 | -0.018 | -0.019 |
| b2 | 4 | 48.82 | 48.83 | 50.57 | 55.52 | 45.63 | 32 | -0.010 | -0.010 | -0.010 |
| b1 | 2 | 24.41 | 24.42 | 25.29 | 27.76 | 22.82 | 16 | -0.002 | -0.002 | -0.002 |
| b0 | 1 | 12.21 | 12.21 | 12.64 | 13.88 | 11.41 | 8 | -0.002 | -0.002 | -0.002 |
| bx | 1 | 12.21 | 12.21 | 12.64 | 13.88 | 11.41 | 8 | -0.002 | -0.002 | -0.002 |

## Top plate

The top plate's capacitance to everything but its own bottom plates (shield, dummies, substrate, the other side). Against an input sampled on the top plate it scales the DAC's reach by C/(C+Cp): the full scale the converter resolves shrinks by that factor (column full scale); the behavioural parameter file carries it as the weights' factor and `dac_shift` = (1 - reach) vref, which keeps the scaled swing centred on the DAC's midpoint.

| corner | C array p / n (pF) | C parasitic p / n (fF) | ratio p / n | reach C/(C+Cp) | full scale |
|---|---|---|---|---|---|
| typ | 6.574 / 6.574 | 73.9 / 73.9 | 0.0112 / 0.0112 | 0.9889 | -0.097 dB |
| wcs | 7.217 / 7.217 | 82.7 / 82.7 | 0.0115 / 0.0115 | 0.9887 | -0.099 dB |
| bcs | 5.931 / 5.931 | 65.1 / 65.1 | 0.0110 / 0.0110 | 0.9891 | -0.095 dB |

## The converter on the extracted weights

The behavioural converter (the SAR logic `rtl/sar.v`, its foreground calibration run in ngspice) with each corner's extracted weights (`sim/pex/<corner>/beh.tcl` of the run folder): code density before and after calibration (`flow/density.tcl`, bit-true model with the hand analysis' noise).

| corner | form | DNL before (LSB) | DNL after (LSB) | INL after (LSB) | missing before / after | calibration |
|---|---|---|---|---|---|---|
| typ | full | -0.422 | +0.776 | +0.785 | 0 / 0 | cal::run |
| wcs | full | -0.416 | +0.782 | -1.033 | 0 / 0 | cal::run |
| bcs | full | -0.397 | +0.772 | -1.001 | 0 / 0 | cal::run |

| FFT, N = 1024, typ weights | before calibration | after calibration |
|---|---|---|
| SNDR (dB) | 68.53 | 67.63 |
| SFDR (dB) | 86.18 | 78.23 |
| ENOB (bit) | 11.092 | 10.942 |

(`make KIT=sg13g2 BLOCK=adc behext` on the typ weights, full form, seed of the hand analysis' file; its limit is adc_sndr's >= 62 dB, a row of the whole converter after extraction, not gated here.)

![DNL and INL](cdac-sg13g2-dnl.png)

## Mismatch

30 runs of the schematic with the kit's MIM mismatch (sample s: seed 4242 + s), each group's sigma against one fixed unit (the runs' mean), beside the hand analysis' (unit sigma 0.364 %, 8 LSB x su x sqrt(units)); rms ratio 1.008. DNL sigma at b4's transition 0.1012 LSB, MSB weight sigma 1.1078 LSB.

| group | units | sigma p (LSB) | sigma n (LSB) | hand analysis (LSB) | sigma of the converter's weight (LSB) |
|---|---|---|---|---|---|
| b8 | 256 | 0.3843 | 0.4977 | 0.4660 | 0.2517 |
| b7 | 128 | 0.3323 | 0.3376 | 0.3295 | 0.2266 |
| b6 | 64 | 0.2258 | 0.2131 | 0.2330 | 0.1769 |
| b5 | 32 | 0.1597 | 0.1635 | 0.1647 | 0.1020 |
| b4 | 16 | 0.1069 | 0.1178 | 0.1165 | 0.0776 |
| br | 8 | 0.0892 | 0.0987 | 0.0824 | 0.0791 |
| b3 | 8 | 0.0984 | 0.0852 | 0.0824 | 0.0634 |
| b2 | 4 | 0.0419 | 0.0616 | 0.0582 | 0.0357 |
| b1 | 2 | 0.0339 | 0.0445 | 0.0412 | 0.0260 |
| b0 | 1 | 0.0350 | 0.0248 | 0.0291 | 0.0176 |
| bx | 1 | 0.0311 | 0.0293 | 0.0291 | 0.0206 |

## Pattern

Common centroid (`layout/cdac_pattern.tcl`): on a 26 x 20 grid, cell (i, j) and its point image (25 - i, 19 - j) belong to one group, so every group of an even count has its centroid on the grid's centre; the pairs are dealt out by distance from the centre, each to the group furthest behind its share, so each group spreads over every radius. The two one-unit groups (b0, bx) share the pair next to the centre, half a pitch off it each. A ring of dummies (d) surrounds the grid. The n side is the p side's mirror image.

| group | centroid x, y (pitches) | rms distance from the centre (pitches) |
|---|---|---|
| b8 | +0.000, +0.000 | 9.49 |
| b7 | +0.000, +0.000 | 9.50 |
| b6 | +0.000, +0.000 | 9.49 |
| b5 | +0.000, +0.000 | 9.47 |
| b4 | +0.000, +0.000 | 9.39 |
| br | +0.000, +0.000 | 9.25 |
| b3 | +0.000, +0.000 | 9.38 |
| b2 | +0.000, +0.000 | 9.35 |
| b1 | +0.000, +0.000 | 9.19 |
| b0 | -0.500, -0.500 | 0.71 |
| bx | +0.500, +0.500 | 0.71 |

```
dddddddddddddddddddddddddddd
d888888787r7478888868477677d
d888r8888886678881777768676d
d84376877557887788888788885d
d88884878888882777368582677d
d88773847878886758788688867d
d57787864668887758888786888d
d87578868878887578478776886d
d75788867766778888888r76888d
d776886576r4868767888876888d
d5658856738888x758888875888d
d88857888885708888376588565d
d8886788887678684r675688677d
d88867r88888887766776888757d
d68867787487578887886887578d
d88868788885778886646878775d
d76888688785768887874837788d
d77628586377728888887848888d
d58888788888778875577867348d
d6768677771888766888888r888d
d7767748688888747r787888888d
dddddddddddddddddddddddddddd
```

![pattern](cdac-sg13g2-pattern.png)

## Sign-off

| check | result | limit |
|---|---|---|
| Magic DRC, drc(full) | 0 errors | <= 0 count |
| KLayout DRC, run_drc.py (main and extra rules, no density) | 0 errors | <= 0 count |
| Extraction sanity: R+C against C-only, worst signal net | 0.00 % | 5 % |
| LVS, netgen against the xschem netlist | 0 differences (unique match 1, property errors 0, pins differing 0) | <= 0 count |

## Corners

| corner | FET | R | C | T (C) | VDD (V) | extraction |
|---|---|---|---|---|---|---|
| typ | tt | typ | typ | 27 | 1.20 | nom: ngspice() |
| wcs | ss | wcs | wcs | 85 | 1.08 | max: ngspice(hrhc) |
| bcs | ff | bcs | bcs | -40 | 1.32 | min: ngspice(lrlc) |
| mc | tt + mismatch | typ | typ | 27 | 1.20 | nom: ngspice() |

## Devices

The capacitors of the layout's LVS extraction (the schematic's match them: LVS), by group; every one a cap_cmim unit.

| group | side | units | drawn area (um2) | drawn perimeter (um) |
|---|---|---|---|---|
| b8 | p | 256 | 2007.04 | 2867.20 |
| b8 | n | 256 | 2007.04 | 2867.20 |
| b7 | p | 128 | 1003.52 | 1433.60 |
| b7 | n | 128 | 1003.52 | 1433.60 |
| b6 | p | 64 | 501.76 | 716.80 |
| b6 | n | 64 | 501.76 | 716.80 |
| b5 | p | 32 | 250.88 | 358.40 |
| b5 | n | 32 | 250.88 | 358.40 |
| b4 | p | 16 | 125.44 | 179.20 |
| b4 | n | 16 | 125.44 | 179.20 |
| br | p | 8 | 62.72 | 89.60 |
| br | n | 8 | 62.72 | 89.60 |
| b3 | p | 8 | 62.72 | 89.60 |
| b3 | n | 8 | 62.72 | 89.60 |
| b2 | p | 4 | 31.36 | 44.80 |
| b2 | n | 4 | 31.36 | 44.80 |
| b1 | p | 2 | 15.68 | 22.40 |
| b1 | n | 2 | 15.68 | 22.40 |
| b0 | p | 1 | 7.84 | 11.20 |
| b0 | n | 1 | 7.84 | 11.20 |
| bx | p | 1 | 7.84 | 11.20 |
| bx | n | 1 | 7.84 | 11.20 |
| dummy (both plates vss) | both | 192 | 1505.28 | 2150.40 |

## Layout

Cell 282.690 x 113.300 um (32028.78 um2), drawn by `layout/sg13g2/cdac.tcl`.

![layout](cdac-sg13g2-layout.png)

<!-- source benches/cdac/bench.tcl 342e0e962dfb46b44c029c3829a85eff -->
<!-- source benches/cdac/conditions.tcl 17318e3e87ee40d9b95b89d17949182a -->
<!-- source kits/sg13g2.tcl a1d7d761dc4cc9c0f3ba5771a6a653f9 -->
<!-- source kits/sg13g2/mim.tcl 73072ff77b304bdad631a960386381e8 -->
<!-- source layout/cdac_pattern.tcl 3af5db0b751ddae2caf714cb241e108b -->
<!-- source layout/sg13g2/cdac.tcl f66539ed49300bd15dd26b00c5a73880 -->
<!-- source layout/sg13g2/cells.tcl 1d21460c37829537b5ed8d19b8956f91 -->
<!-- source layout/sg13g2/comparator.tcl 71f318e619e9e9dfe35b2c84440078de -->
<!-- source spec/corners.tcl 9c59a359bbc86759a949416d475e66d9 -->
<!-- source xschem/sg13g2/cdac.sch 346692bfa4c0b10c5262075817e41621 -->
<!-- source xschem/sg13g2/cdac.sym 01c0ae3b54e1e88acfa0b730f8fcae9d -->
<!-- source xschem/sg13g2/cdac_half.sch 7e5939119dd57e63d1b6dc497ae8efba -->
<!-- source xschem/sg13g2/cdac_half.sym bd57161a57cc3390cadd067f0fcf7d83 -->