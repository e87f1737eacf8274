# C-DAC, sky130: datasheet

Made by `make datasheet KIT=sky130 BLOCK=cdac` (benches full form, Monte Carlo 30 runs, seed 4242 + sample) at commit 4fdeb4c; every figure below comes from that run's result files.

The 9-bit binary capacitive DAC of the converter, both sides: per side the binary groups b8..b0 (256..1 units), the redundant decision's br (8 units, after b4) and the unit bx that the R-DAC drives, 520 units of sky130_fd_pr__cap_mim_m3_1 2.0 um square (9.22 fF drawn), the size the hand analysis (README, milestone one) chose for the first uncalibrated bit's DNL; a ring of 96 dummy units a side with both plates on vss. Pins: `topp`, `topn` (the top plates, the comparator's side) and one bottom-plate pin a group and side (`bp8` .. `bpx`, `bn8` .. `bnx`), `vss` (dummies, shield).

## Rows

| row | limit | pex tt | pex ss | pex ff | verdict |
|---|---|---|---|---|---|
| cdac_cal_err_max | <= 64 LSB | 0.04595 | -0.07178 | 0.1619 | PASS |
| cdac_cal_err_min | >= -64 LSB | -0.004454 | -0.2026 | 0.04046 | PASS |
| cdac_uncal_err_max | <= 0.5 LSB | 0.007844 | 0.01005 | 0.01594 | PASS |
| cdac_uncal_err_min | >= -0.5 LSB | -0.01195 | -0.008421 | -0.02278 | PASS |
| cdac_top_ratio | <= 0.059 ratio | 0.02808 | 0.03032 | 0.02823 | PASS |
| cdac_dnl | -1 .. 1 LSB | -0.9806 | 0.3244 | 0.3609 | PASS |
| cdac_missing | <= 0 count | 0 | 0 | 0 | PASS |

| row | limit | sch mc | verdict |
|---|---|---|---|
| cdac_mc_dnl_sigma | <= 0.1667 LSB | 0.05525 | PASS |
| cdac_mc_hand_ratio | 0.707 .. 1.414 ratio | 0.9404 | PASS |
| cdac_mc_msb_sigma | <= 21.3 LSB | 0.5113 | PASS |

## Weights

Each group's capacitance to its side's top plate, the two sides' mean (AC analysis with every other pin at AC ground, `benches/cdac/bench.tcl`); drawn: the layout's LVS extraction's areas and perimeters times the kit's MIM density (1.9994 fF/um2) and fringe (153.3 aF/um), measured by the hand analysis on 4 and 16 um squares. Error: the weight against the ideal binary ratio, in units of the uncalibrated groups' mean unit (b4 br b3 b2 b1 b0 bx, 40 units; the calibration measures with them), 8 LSB a unit, the two sides' mean.

| group | units | drawn (fF) | schematic tt (fF) | extracted tt (fF) | extracted ss (fF) | extracted ff (fF) | ideal weight (LSB) | error tt (LSB) | error ss (LSB) | error ff (LSB) |
|---|---|---|---|---|---|---|---|---|---|---|
| b8 | 256 | 2361.38 | 2366.72 | 2505.09 | 3122.39 | 2023.40 | 2048 | +0.046 | -0.203 | +0.162 |
| b7 | 128 | 1180.69 | 1183.36 | 1252.53 | 1561.24 | 1011.66 | 1024 | +0.011 | -0.072 | +0.040 |
| b6 | 64 | 590.35 | 591.68 | 626.25 | 780.53 | 505.85 | 512 | -0.004 | -0.098 | +0.040 |
| b5 | 32 | 295.17 | 295.84 | 313.14 | 390.22 | 252.96 | 256 | +0.010 | -0.080 | +0.053 |
| b4 | 16 | 147.59 | 147.92 | 156.55 | 195.18 | 126.43 | 128 | -0.012 | +0.010 | -0.023 |
| br | 8 | 73.79 | 73.96 | 78.28 | 97.59 | 63.22 | 64 | -0.006 | +0.005 | -0.011 |
| b3 | 8 | 73.79 | 73.96 | 78.29 | 97.57 | 63.24 | 64 | +0.008 | -0.008 | +0.016 |
| b2 | 4 | 36.90 | 36.98 | 39.15 | 48.79 | 31.62 | 32 | +0.004 | -0.004 | +0.008 |
| b1 | 2 | 18.45 | 18.49 | 19.57 | 24.39 | 15.81 | 16 | +0.003 | -0.001 | +0.005 |
| b0 | 1 | 9.22 | 9.24 | 9.79 | 12.20 | 7.91 | 8 | +0.001 | -0.001 | +0.002 |
| bx | 1 | 9.22 | 9.24 | 9.79 | 12.20 | 7.91 | 8 | +0.002 | -0.000 | +0.003 |

## Top plate

The top plate's capacitance to everything but its own bottom plates (shield, dummies, substrate, the other side). Against an input sampled on the top plate it scales the DAC's reach by C/(C+Cp): the full scale the converter resolves shrinks by that factor (column full scale); the behavioural parameter file carries it as the weights' factor and `dac_shift` = (1 - reach) vref, which keeps the scaled swing centred on the DAC's midpoint.

| corner | C array p / n (pF) | C parasitic p / n (fF) | ratio p / n | reach C/(C+Cp) | full scale |
|---|---|---|---|---|---|
| tt | 5.088 / 5.088 | 142.9 / 142.9 | 0.0281 / 0.0281 | 0.9727 | -0.241 dB |
| ss | 6.342 / 6.342 | 192.3 / 192.3 | 0.0303 / 0.0303 | 0.9706 | -0.259 dB |
| ff | 4.110 / 4.110 | 116.0 / 116.0 | 0.0282 / 0.0282 | 0.9725 | -0.242 dB |

## The converter on the extracted weights

The behavioural converter (the SAR logic `rtl/sar.v`, its foreground calibration run in ngspice) with each corner's extracted weights (`sim/pex/<corner>/beh.tcl` of the run folder): code density before and after calibration (`flow/density.tcl`, bit-true model with the hand analysis' noise).

| corner | form | DNL before (LSB) | DNL after (LSB) | INL after (LSB) | missing before / after | calibration |
|---|---|---|---|---|---|---|
| tt | full | -0.374 | -0.981 | +1.004 | 0 / 0 | cal::run |
| ss | full | +0.324 | +0.324 | -0.335 | 0 / 0 | cal::run |
| ff | full | +0.361 | +0.361 | -0.382 | 0 / 0 | cal::run |

| FFT, N = 1024, tt weights | before calibration | after calibration |
|---|---|---|
| SNDR (dB) | 68.78 | 67.68 |
| SFDR (dB) | 87.45 | 78.91 |
| ENOB (bit) | 11.132 | 10.949 |

(`make KIT=sky130 BLOCK=adc behext` on the tt weights, full form, seed of the hand analysis' file; its limit is adc_sndr's >= 62 dB, a row of the whole converter after extraction, not gated here.)

![DNL and INL](cdac-sky130-dnl.png)

## Mismatch

30 runs of the schematic with the kit's MIM mismatch (sample s: seed 4242 + s), each group's sigma against one fixed unit (the runs' mean), beside the hand analysis' (unit sigma 0.232 %, 8 LSB x su x sqrt(units)); rms ratio 0.940. DNL sigma at b4's transition 0.0552 LSB, MSB weight sigma 0.5113 LSB.

| group | units | sigma p (LSB) | sigma n (LSB) | hand analysis (LSB) | sigma of the converter's weight (LSB) |
|---|---|---|---|---|---|
| b8 | 256 | 0.2437 | 0.3049 | 0.2974 | 0.1131 |
| b7 | 128 | 0.2162 | 0.1656 | 0.2103 | 0.1302 |
| b6 | 64 | 0.1564 | 0.1673 | 0.1487 | 0.0996 |
| b5 | 32 | 0.1028 | 0.0778 | 0.1052 | 0.0739 |
| b4 | 16 | 0.0779 | 0.0747 | 0.0744 | 0.0562 |
| br | 8 | 0.0490 | 0.0484 | 0.0526 | 0.0321 |
| b3 | 8 | 0.0479 | 0.0433 | 0.0526 | 0.0299 |
| b2 | 4 | 0.0315 | 0.0344 | 0.0372 | 0.0216 |
| b1 | 2 | 0.0283 | 0.0234 | 0.0263 | 0.0183 |
| b0 | 1 | 0.0179 | 0.0187 | 0.0186 | 0.0131 |
| bx | 1 | 0.0169 | 0.0139 | 0.0186 | 0.0107 |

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

![pattern](cdac-sky130-pattern.png)

## Sign-off

| check | result | limit |
|---|---|---|
| Magic DRC, drc(full) | 0 errors | <= 0 count |
| KLayout DRC, sky130A_mr.drc (feol, beol, offgrid) | 0 errors | <= 0 count |
| Extraction sanity: R+C against C-only, worst signal net | 0.00 % | 5 % |
| LVS, netgen against the xschem netlist | 0 differences (unique match 1, property errors 0, pins differing 0) | <= 0 count |

## Corners

| corner | FET | R | C | T (C) | VDD (V) | extraction |
|---|---|---|---|---|---|---|
| tt | tt | nom | nom | 27 | 1.80 | nom: ngspice() |
| ss | ss | high | high | 85 | 1.62 | max: ngspice(hrhc) |
| ff | ff | low | low | -40 | 1.98 | min: ngspice(lrlc) |
| mc | tt + mismatch | nom | nom | 27 | 1.80 | nom: ngspice() |

## Devices

The capacitors of the layout's LVS extraction (the schematic's match them: LVS), by group; every one a sky130_fd_pr__cap_mim_m3_1 unit.

| group | side | units | drawn area (um2) | drawn perimeter (um) |
|---|---|---|---|---|
| b8 | p | 256 | 1024.00 | 2048.00 |
| b8 | n | 256 | 1024.00 | 2048.00 |
| b7 | p | 128 | 512.00 | 1024.00 |
| b7 | n | 128 | 512.00 | 1024.00 |
| b6 | p | 64 | 256.00 | 512.00 |
| b6 | n | 64 | 256.00 | 512.00 |
| b5 | p | 32 | 128.00 | 256.00 |
| b5 | n | 32 | 128.00 | 256.00 |
| b4 | p | 16 | 64.00 | 128.00 |
| b4 | n | 16 | 64.00 | 128.00 |
| br | p | 8 | 32.00 | 64.00 |
| br | n | 8 | 32.00 | 64.00 |
| b3 | p | 8 | 32.00 | 64.00 |
| b3 | n | 8 | 32.00 | 64.00 |
| b2 | p | 4 | 16.00 | 32.00 |
| b2 | n | 4 | 16.00 | 32.00 |
| b1 | p | 2 | 8.00 | 16.00 |
| b1 | n | 2 | 8.00 | 16.00 |
| b0 | p | 1 | 4.00 | 8.00 |
| b0 | n | 1 | 4.00 | 8.00 |
| bx | p | 1 | 4.00 | 8.00 |
| bx | n | 1 | 4.00 | 8.00 |
| dummy (both plates vss) | both | 192 | 768.00 | 1536.00 |

## Layout

Cell 292.900 x 89.200 um (26126.68 um2), drawn by `layout/sky130/cdac.tcl`.

![layout](cdac-sky130-layout.png)

<!-- source benches/cdac/bench.tcl 342e0e962dfb46b44c029c3829a85eff -->
<!-- source benches/cdac/conditions.tcl 17318e3e87ee40d9b95b89d17949182a -->
<!-- source kits/sky130.tcl 177c9a9612a03ff45f7cf32c2cdaf58f -->
<!-- source kits/sky130/mim.tcl 5593c20f65e6475d81a277b8515f993b -->
<!-- source layout/cdac_pattern.tcl 3af5db0b751ddae2caf714cb241e108b -->
<!-- source layout/sky130/capcells.tcl 1f72a7b6b8f71e006b0d04e4f2d61183 -->
<!-- source layout/sky130/cdac.tcl c5f84a93a6a44a0e57c7eae6387e349d -->
<!-- source layout/sky130/cells.tcl 02a6a2319f6a3cb6bb362b1175ba64da -->
<!-- source layout/sky130/comparator.tcl 3c730ad40ec03f707523b85a06cef737 -->
<!-- source spec/corners.tcl 9c59a359bbc86759a949416d475e66d9 -->
<!-- source xschem/sky130/cdac.sch a114e3d1cbe84b78343a8317a3623c7e -->
<!-- source xschem/sky130/cdac.sym 01c0ae3b54e1e88acfa0b730f8fcae9d -->
<!-- source xschem/sky130/cdac_half.sch f4711286269865353d0c06cf79e35faf -->
<!-- source xschem/sky130/cdac_half.sym bd57161a57cc3390cadd067f0fcf7d83 -->