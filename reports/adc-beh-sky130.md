# Behavioural converter on sky130 -- datasheet

Made by `make behds KIT=sky130 BLOCK=adc` from the behavioural benches' result files; no figure here is typed by hand. The view: the SAR logic `rtl/sar.v` through d_cosim with an ideal track/hold, B-source DAC and comparator from the hand analysis' parameter file (nominal weights, its kT/C and comparator noise), in ngspice (`benches/adc/beh.cir`), and its bit-true Tcl model (`flow/bittrue.tcl`, the same decisions and codes) where the statistics need many conversions. Calibration: the SAR's own foreground calibration, run in ngspice (cal::run); before it, the nominal correction.

**Stale inputs** (re-run make behviews): behmc/n300 (flow/hand.tcl changed since hand/results.tcl was made)

## The converter's rows

Before: nominal correction (and, in the Monte Carlo, the comparator offset before trim); after: calibrated correction, trimmed offset. The Monte Carlo: 300 mismatch draws (seed 4242 + i) of the capacitors and the R-DAC string as the hand analysis measured them.

| row | limit | before | after | verdict | MC yield before -> after | bench |
|---|---|---|---|---|---|---|
| adc_rate | >= 6.25 MS/s | 6.25 | 6.25 | PASS |  | beh full |
| adc_missing | <= 0 count | 0 | 0 | PASS | 99 % -> 90 % | density full: sine histogram |
| adc_dnl | -1 .. 1 LSB | -0.329 | -0.329 | PASS | 99 % -> 92 % | density: worst of histogram and search, both signs |
| adc_sndr | >= 62 dB | 68.89 | 68.89 | PASS | 100 % -> 100 % | beh full (N = 1024), ngspice |
| adc_offset | -1 .. 1 LSB | 0.000 | 0.000 | PASS | 16 % -> 74 % | density: best-fit line at 0 V |
| adc_sndr_under | >= 62 dB | 68.61 | 68.61 | stretch: pass |  | beh under: 6.8787 MHz |
| adc_sndr_slow | >= 62 dB | 68.65 | 68.65 | stretch: pass |  | beh slow: 160 kS/s |
| all four | | | | | 15 % -> 62 % | |

adc_kickback and adc_power are not in the behavioural view (an ideal track/hold, no supply).

![FFT after calibration](adc-beh-sky130-fft.png)

FFT: N = 1024, J = 511, fin = 3.118896 MHz, -0.5 dBFS; SNDR 68.89 dB (sine fit 68.89 dB), SFDR 88.26 dB, ENOB 11.151 bits before calibration; 68.89 dB, 88.26 dB, 11.151 bits after (the same conversions, calibrated correction).

## Code density

Sine histogram of the bit-true model with the parameter file's noise: N = 1048576, amplitude 2 % over full scale, 223 hits a code on average, 110 at the fewest. Transition levels by search (bit-true, noise off, 1e-5 LSB) beside it: the two agree code for code within 0.329 LSB (the histogram's own scatter). The ngspice view on a slow ramp over codes 2000..2096 (8 steps a code, 800 conversions): DNL +0.625 / -0.500 LSB, 0 missing, mid-scale transition +0.500 LSB.

| | DNL max | DNL min | INL max | INL min | missing | offset |
|---|---|---|---|---|---|---|
| before calibration | +0.297 | -0.329 | +0.145 | -0.305 | 0 | -0.000 |
| after calibration | +0.297 | -0.329 | +0.145 | -0.305 | 0 | -0.000 |

![DNL and INL](adc-beh-sky130-dnl.png)

## Monte Carlo yield

300 draws, bit-true, calibration emulate; unit capacitor sigma 0.232 %, R-DAC step sigma 0.0652 LSB; comparator offset sigma 5.0 LSB before trim, uniform +-0.5 LSB after. Static linearity without noise (ramp of 16 steps a code and search), SNDR with noise (N = 1024).

| row | limit | yield before | worst before | yield after | worst after | median after |
|---|---|---|---|---|---|---|
| adc_dnl | -1 .. 1 LSB | 99 % | 1.595 | 92 % | 1.250 | -0.290 |
| adc_missing | <= 0 count | 99 % | 2 | 90 % | 2 | 0 |
| adc_sndr | >= 62 dB | 100 % | 66.86 | 100 % | 66.89 | 67.58 |
| adc_offset | -1 .. 1 LSB | 16 % | 15.123 | 74 % | 2.613 | 0.168 |
| all four | | 15 % | | 62 % | | |

MSB calibration error over the draws: +0.151 +- 0.862 LSB. adc_offset after trim alone (nominal correction): yield 100 %, worst -0.567 LSB; the rest of the offset after calibration is the calibrated weights' error.

## Major-carry reference

Input level (LSB above -VREF, static: noise off) at which the code first reaches each carry of the calibrated bits, bit-true and on the ngspice view (multi-point search on a DC input, 0.0005 LSB). The transistor view is held to these within 0.25 LSB; all 511 carries (multiples of 8) are in `<build>/sky130/adc/carry/full/reference.tcl`. Largest ngspice - bit-true difference 0.0002 LSB.

| code | bit | before: bit-true | ngspice | after: bit-true | ngspice | raw below -> above |
|---|---|---|---|---|---|---|
| 256 | 256 | 256.00000 | 255.99976 | 256.00000 | 256.00024 | 0000110111111 -> 0001000000000 |
| 512 | 512 | 512.00000 | 511.99976 | 512.00000 | 512.00024 | 0001110111111 -> 0010000000000 |
| 768 | 256 | 768.00000 | 767.99976 | 768.00000 | 768.00024 | 0010110111111 -> 0011000000000 |
| 1024 | 1024 | 1024.00000 | 1024.00024 | 1024.00000 | 1024.00024 | 0011110111111 -> 0100000000000 |
| 1280 | 256 | 1280.00000 | 1279.99976 | 1280.00000 | 1280.00024 | 0100110111111 -> 0101000000000 |
| 1536 | 512 | 1536.00000 | 1535.99976 | 1536.00000 | 1536.00024 | 0101110111111 -> 0110000000000 |
| 1792 | 256 | 1792.00000 | 1791.99976 | 1792.00000 | 1791.99976 | 0110110111111 -> 0111000000000 |
| 2048 | 2048 | 2048.00000 | 2048.00024 | 2048.00000 | 2048.00024 | 0111110111111 -> 1000000000000 |
| 2304 | 256 | 2304.00000 | 2304.00024 | 2304.00000 | 2303.99976 | 1000110111111 -> 1001000000000 |
| 2560 | 512 | 2560.00000 | 2559.99976 | 2560.00000 | 2559.99976 | 1001110111111 -> 1010000000000 |
| 2816 | 256 | 2816.00000 | 2815.99976 | 2816.00000 | 2815.99976 | 1010110111111 -> 1011000000000 |
| 3072 | 1024 | 3072.00000 | 3071.99976 | 3072.00000 | 3071.99976 | 1011110111111 -> 1100000000000 |
| 3328 | 256 | 3328.00000 | 3327.99976 | 3328.00000 | 3327.99976 | 1100110111111 -> 1101000000000 |
| 3584 | 512 | 3584.00000 | 3583.99976 | 3584.00000 | 3583.99976 | 1101110111111 -> 1110000000000 |
| 3840 | 256 | 3840.00000 | 3839.99976 | 3840.00000 | 3839.99976 | 1110110111111 -> 1111000000000 |

## Stretch rows

Undersampling: fin = fs + J fs/N = 6.878662 MHz (J = 103, N = 1024, the coherent input nearest 6.875 MHz), alias 0.6287 MHz: SNDR 68.61 dB before, 68.61 dB after calibration. Low-rate mode: frame 6.25 us (tracking 6.130 us, the same 13 bit cycles of 9.231 ns), fin = 79.844 kHz (N = 1024): SNDR 68.65 dB before, 68.65 dB after. Both gate nothing.
