# disar-rc

A 12-bit hybrid resistor-capacitor SAR ADC for wide-band bio-impedance
(EIT) read-out, designed at transistor level on two open kits: SKY130
(1.8 V) and IHP SG13G2 (1.2 V). A 9-bit binary C-DAC makes the MSBs and a
3-bit R-DAC the LSBs; a three-stage preamplifier drives a back-to-back
inverter latch with a 5-bit capacitive offset trim; an Rbig precharge comes
before fast-charge sampling; a foreground calibration measures the MSB
capacitor weights and holds them as a digital correction. Target:
6.25 MS/s, SNDR >= 62 dB near Nyquist, <= 2.19 mW. The brief is the
user's brief among the shared reference documents (their index names each).

Each block walks one path: hand analysis, xschem schematic, ngspice
benches over corners and mismatch, Magic layout, DRC (Magic and KLayout),
LVS (netgen), guard-ring check, R+C extraction, re-simulation against the
spec table, datasheet. The first block on that path is the comparator
latch, signed off on both kits (`reports/latch-sky130.md`,
`reports/latch-sg13g2.md`); the second the whole comparator (issue 8:
`reports/comparator-sky130.md`, `reports/comparator-sg13g2.md`); the
third the capacitive DAC (issue 14: `reports/cdac-sky130.md`,
`reports/cdac-sg13g2.md`), whose extracted weights drive the behavioural
converter.

## Two commands

On a fresh machine of this kind (the EDA tools and kits come with it):

    make          # the default block (latch) on the default kit (sky130) through the whole flow; prints its datasheet table
                  # (make KIT=sg13g2 does the same on IHP SG13G2)
    make test     # the tests: planted faults, gate edges, independent checks, the spec check

`make test` spreads its runs over all cores (one run folder a test under
`build/test/`, emptied before each run, one thread an ngspice run, fixed
seeds); its reference flows run on both kits: the latch's whole, then its
hand analysis (`main`: `make signoff` and `make hand`, whose printed table
the hand tests read), the comparator's in its short form (`cmp`: `make
signoff FORM=short MCRUNS=4 MCRUNS_PEX=0 PEXCORNERS=nominal`, see below),
the C-DAC's in its short form (`cdac`: `make BLOCK=cdac signoff
FORM=short MCRUNS=4`, see its section), and the behavioural converter's
short forms that three tests read (`beh`:
`make BLOCK=adc hand`, then `make beh` with `FORM=short`, `under_short`
and `slow_short`, `CAL=1 CALMETHOD=ideal` and the kit's ideal parameter
file `tests/cases/adc_beh_ideal_<kit>.tcl`). Each core is one job slot (`JOBS=`, all
cores by default; CI has 2): a reference flow holds one slot and runs its
ngspice jobs one at a time in it (`JOBS=1`; from 8 slots up, a quarter of
them), a test one. The longest jobs start first, by the durations measured
in `tests/durations.tcl` (a reference flow counted with its longest
dependent test); a test that needs no reference flow runs beside them.
Each run writes the durations it measured to `build/test/durations.tcl`,
in the same form, to refresh the table. CI (`.ci/run`)
installs what it needs (gnuplot-nox, tcllib, python3, patch when absent),
names a missing EDA tool (ngspice, magic, netgen, klayout, xschem,
iverilog, vvp, yosys, sta) or kit and fails on it, prints the unmet list
and runs `make test`.

What the costliest tests run (CI's 30 minutes on 2 cores; each still
checks what it says, at the same limits): the offset by bisection against
the ramp (`indep_offset_*`) on the first 10 of the schematic's 30 Monte
Carlo samples and the first 4 of the extraction's 30, the reported mean
and sigma held to the 30 ramp samples; the planted input device halved
(`fault_a_*`) in a 4-run `make mc30` (`MCRUNS=4`), whose mean must also
lie past the row by three standard errors of four draws; the seeds'
repeatability (`flow_mc_seeds_repeatable_*`) on the first 4 samples split
over 3 workers; the calibration with noise (`cal_accuracy_noise_*`) on
two of the four cases of the noiseless test (the MSB 40 LSB light and
heavy, offsets of both signs); the quantisation limit, the stretch forms
and the behavioural datasheet (`beh_ideal_quantisation_*`,
`beh_stretch_*`, `behds_short_*`) read the same `beh` runs instead of
making each twice.

## Per-step targets

`make KIT=sky130|sg13g2 BLOCK=latch|comparator <target>`; an unknown kit
(`make KIT=nokit drc`) stops with `nokit`. `FORM=short` runs a bench's
short form (the comparator's trim sweep over codes -2..2 instead of
-16..15); `MCRUNS=` sets the gating Monte Carlo's runs (30; the check
judges the 30-run result, or the one shorter run a run folder holds, whose
-minruns rows it judges on the committed datasheet).

| target | what it does | writes under build/<kit>/<block>/ |
|---|---|---|
| hand | hand analysis beside the limits (`hand/<block>.tcl`) | hand/ |
| netlist | xschem netlists for simulation and LVS | netlist/ |
| sim | the PVT bench at every corner, schematic netlist | sim/sch/<corner>/ |
| mc30, mc | mismatch Monte Carlo: 30 runs of the schematic (gating; postsim runs the extraction's), or RUNS=300 of both | mc/<view>/ramp/n30, n300 |
| layout | Magic draws the cell from `layout/<kit>/<block>.tcl` | layout/ |
| drc | Magic drc(full) and the kit's KLayout deck; a count only from a run that ended and a report read whole, else `fail` (see "A check that cannot run") | drc/ |
| lvs | Magic extraction against the xschem netlist in netgen with the kit's set-up: unique match, pins, and every device's size, counted in each matched subcircuit as well as the top cell (netgen lists a subcircuit's property errors under that subcircuit only); then the order of the top's ports, held pairwise between the schematic netlist's `.subckt` line, the layout's (Magic's port indices) and the block's symbol `xschem/<kit>/<block>.sym` (`port_order`; a missing or unreadable symbol fails) | lvs/ |
| ring | closed tap ring around every gate (Magic layer check) | ring/ |
| pex | flattened R+C extraction at each RC corner, then its sanity gate (`flow/pexcheck.tcl`: each signal net's capacitance against the C-only extraction, and the nets' wiring against the devices' own capacitance) | pex/<rc>/, pexcheck/ |
| postsim | the PVT bench and the 30-run MC (`MCRUNS_PEX`, by default `MCRUNS`; 0: none run, its result `mc/pex/ramp/n0` says it was skipped) on the extracted netlists; `PEXCORNERS=nominal` (or a list) runs only those corners, the others' results say they were skipped | sim/pex, mc/pex |
| datasheet | (after signoff and hand) `reports/<block>-<kit>.md`, its plots and layout PNG; it names the design sources it was made from, with their md5 | |
| check | every spec row against what was measured; refuses a stale result; a point without a result file is unmeasured (never the datasheet's figure), a result file it cannot read, or a Monte Carlo result without a count of runs, a miss (`BAD`); holds each block, cell, view and planted fault of `spec/blocks.tcl` against the tree (built, or in the unmet list, never both); a case of the project's own that fails stays in as a listed missed case (`spec::missed_case`: its test then passes only while it still fails, and one naming no test fails the check); prints the unmet list | |
| beh | (BLOCK=adc) the behavioural converter's coherent FFT: SAR logic `rtl/sar.v` in Icarus through d_cosim, ideal track/hold, B-source DAC and comparator from a parameter file (`PARAMS=`, default the hand analysis's `hand/beh.tcl`); SNDR, SFDR, ENOB and a four-parameter sine fit, beside the spec rows. `FORM=short` (N = 256) for CI, full (N = 1024) by default | beh/<form>/ |
| beh (issue 7) | the stretch rows' forms: `FORM=under` (N = 1024; `under_short` 256): a coherent input fs + J fs/N with J nearest N/10 (6.8787 MHz, the nearest to 6.875 MHz) aliasing to about 625 kHz, key `sndr_under`; `FORM=slow` (1024; `slow_short` 128): the 160 kS/s mode, frame 6.25 us with the same bit cycle, key `sndr_slow`. `CAL=1`: the same conversions again with the calibrated correction (`cal::run`), keys `sndr_cal`, `sndr_under_cal`, `sndr_slow_cal` | beh/<form>/ |
| density | (BLOCK=adc) code density before and after calibration: a sine histogram of the bit-true model (`flow/bittrue.tcl`, the same decisions and codes as the ngspice view) with its noise, N = 2^20 (about 220 hits a code, 160 at mid-scale; `FORM=short` 2^18: 56, 40); transition levels by search (noise off) beside it; a slow ramp on the ngspice view over codes 2048 +-48 (short +-16), 8 steps a code. DNL (worst of histogram and search, both signs), INL, missing codes, offset (best-fit line at 0 V) | density/<form>/ |
| carry | (BLOCK=adc) major carries (code transitions at multiples of 8 LSB) by search on a DC input: all 511 on the bit-true model, the calibrated bits' 15 (`FORM=short`: the top two bits' 3) on the ngspice view, noise off, before and after calibration; `reference.tcl` the levels, to hold a transistor view to within 0.25 LSB; `REF=` holds the view against a reference written before (`tests/cases/adc_carry_<kit>.tcl`) | carry/<form>/ |
| behmc | (BLOCK=adc) mismatch Monte Carlo of the behavioural converter in the bit-true model, RUNS=30 (RUNS=300 when given): unit-group capacitor and R-DAC string draws from the hand analysis' sigmas, comparator offset before trim (5 LSB sigma) and after (+-0.5 LSB), the SAR's calibration emulated; DNL, INL, missing codes, SNDR, offset and each row's yield, before and after calibration; draw i seed 4242 + i | behmc/n<runs>/ |
| behds | (BLOCK=adc) runs every behavioural bench's full form (`behviews`: hand, beh full/under/slow with CAL=1, density, carry, behmc) and writes `reports/adc-beh-<kit>.md` with its FFT and DNL/INL plots | behds/ |
| synth | (BLOCK=adc) Yosys maps `rtl/sar.v` (top `sar`) to the kit's standard cells (sky130_fd_sc_hd, sg13g2_stdcell; typical Liberty, the kit's dont_use cells), read from its log: cells, area, flip-flops; then OpenSTA checks the netlist against `constraints/sar.sdc` (the time budget of `hand/adc.tcl`) with the typical, slow and fast Liberty: worst setup and hold slack. No yosys or sta on PATH, or a timing report without its slacks: the step fails and writes no result. `SDC=` another constraints file | synth/ |
| behext | (BLOCK=adc) the FFT before and after calibration (`beh CAL=1`), the code density and the carries on the C-DAC's extracted weights: `WEIGHTS=extracted` (the kit's nominal corner) or `extracted:<corner>`, the parameter file `make BLOCK=cdac postsim` wrote (`build/<kit>/cdac/sim/pex/<corner>/beh.tcl`); `WEIGHTS=` serves `beh`, `density`, `carry` and `behmc` alike | beh/, density/, carry/ |
| (BLOCK=cdac) sim, postsim, mc30 | the C-DAC's weights bench (`benches/cdac/bench.tcl`) on the schematic and on the extraction at each PVT corner: every group's capacitance to its top plate, the top plate's parasitic, the weights' errors, the behavioural parameter file of those weights and, on the extraction, the converter's code density on it before and after the SAR's calibration; mc30 the MIM mismatch Monte Carlo of the schematic (the MC's folder is `mc/sch/ramp/n30` as for the other blocks). The C-DAC has no ring step and no Monte Carlo of its extraction; its benches read the ADC's hand analysis (made first when missing) | sim/<view>/<corner>/, mc/sch/ramp/ |
| gatesim | (BLOCK=adc, after synth) one testbench (`rtl/sar_gatesim_tb.v`: clock, reset, start, a real-valued DAC and comparator model, the calibration sequence) on the RTL and on the mapped netlist with the kit's cell models in Icarus; the two logs must agree bit for bit. `FORM=short` (32 + 256 conversions and the calibration's frames) for CI, full (256 + 4096) by default | gatesim/<form>/ |

Variables: `BUILD` (run folder), `JOBS` (parallel ngspice runs). The
planted layout, schematic and bench faults are no variable or option of
the product: each is a unified diff under `tests/cases/`
(`<block>_<fault>_<kit>.patch`, `beh_bit_swap_<kit>.patch`) whose first
lines say it is a deliberate test bug and what it breaks; a test applies
it to a copy of the design (`design_copy` in `tests/lib.tcl`) and runs the
unchanged flow there. A layout fault appends to the copy's
`layout/<kit>/<block>.tcl` a wrapper of `layout::draw` that paints the
fault where the anchors the drawing returns say; a schematic or bench
fault edits the copy's file. The gate-level netlist faults
(`synth_fault_<kit>`) lie in a build output, not in the design: the test
garbles the synthesised netlist in its own run folder and runs the gatesim
step (`flow/gatesim.tcl`, which takes no netlist option) there directly.

## Where things are

| folder | holds |
|---|---|
| kits/ | one adapter per kit (`kits/sky130.tcl`): every kit fact and path; nothing else names a kit file |
| spec/ | the specification table (`rows.tcl`), the corner table (`corners.tcl`), the blocks, cells, views and planted faults the brief names (`blocks.tcl`) and the one unmet list (`unmet.tcl`) |
| hand/ | hand analysis in Tcl |
| xschem/<kit>/ | schematics, one hierarchy per kit |
| layout/<kit>/ | Magic Tcl that draws each cell |
| benches/<block>/ | ngspice benches and their conditions, shared by the kits; `datasheet.tcl` the block's own datasheet sections |
| rtl/ | Verilog of the SAR logic (`sar.v`, synthesizable) and its simulation-only logging wrapper |
| flow/ | sign-off scripts: netlist, sim, mc, layout, drc, lvs, ring, pex, check, datasheet |
| constraints/ | timing constraints (`sar.sdc`: the SAR logic's clock and I/O delays from the time budget) |
| tests/ | tests; `tests/cases/` inputs the project writes (planted-fault patches, reference tables), `tests/fixtures/` files taken from elsewhere |
| reports/ | datasheets, made by `make datasheet` |

LVS and its planted faults (`tests/test_lvs.tcl`). netgen holds a device's
W and L to the tolerance of the kit's set-up (`tolerance {w 0.01} {l 0.01}`
for the MOSFETs of both kits): two values a and b pass while 2|a-b|/(a+b)
is at most 1 %, relative to their mean, compared after netgen has merged
parallel devices (equal L: W added; equal W and L: their M summed, so a
device drawn as fingers is held per unit). netgen matches ports by name,
so a `.subckt` line with two ports the other way round still matches,
while a parent's instance line connects by position; xschem writes the
top `.subckt` line in the order of the block's symbol when there is one
(else in the order of the schematic's pin instances), so the LVS step
also compares the three orders (the comparator's symbol,
`xschem/<kit>/comparator.sym`, lists the schematic's pins in its order).
Each laid-out block on each kit is damaged in a copy by a patch of
`tests/cases/` (written by `tests/cases/make_lvs_patches.tcl` from the
schematics, symbols and set-ups as they are; a test holds the committed
patches to what it writes): one NMOS's W wider and narrower and its L
longer and shorter by 1.2 times the set-up's tolerance (must fail on a
property error) and by 0.8 times (must pass), each test reading the
tolerance from the set-up and checking the patch against it. The values
are rounded to 1 nm (finer than the kits' 5 nm grid: only the schematic
changes, the layout stays), which puts the latch's cases (its smaller
device) at 1.14-1.22 and 0.78-0.86 times. The devices: the latch's input
transistor M1 (the latch being symmetric, netgen then also pairs the
changed device with its mirror image and the match is no longer unique),
the comparator's first-preamplifier input transistor M1 (a subcircuit)
and its bias diode MB (the top cell); and a trim capacitor's W 5 % wide
(`lvs_comparator_<kit>_trim_w_wide`). Two pins swapped on the symbol (inp/inn, and
outp/outn or dout/doutb) must fail on the port order with netgen's own
verdict clean, and so must the symbol deleted or one pin box's attributes
left unterminated.

Every figure is traceable: spec row (`spec/rows.tcl`, with its bench) ->
bench (`benches/`) -> result file (`build/.../results.tcl`) -> datasheet
(`reports/`). A limit never changes: no row takes a revised limit, and
`tests/cases/limits.tcl` holds every row's kits, kind and limits
(`tests/test_spec.tcl` compares it with `spec/rows.tcl` both ways). A row
out of reach after the analysis and three recorded attempts stays on the
unmet list with its best figure and the attempts.

Every result file records what it was made from: `_inputs` holds the md5
of each input file (schematic or netlist, layout script, the
GDS/.mag, bench files, corner table, kit adapter, the flow script) and
`_from` the result files of the steps it builds on. `make check` recomputes
them and judges a figure whose inputs have changed since as `stale` (a
miss), naming the file that changed: a layout script changed and `make
layout` run again after `make lvs` (as `fault_stale_lvs_refused_<kit>`
does in a copy of the design) makes the LVS, DRC, ring and extraction
results stale until re-run.

### A check that cannot run

No tool's exit code makes a pass; a gate reads what the tool wrote, and a
missing tool, file or report part, an unparsed line or a run that stopped
is a failure, never a zero. `tests/test_inputs.tcl` holds one test or
more a gate that removes or garbles the gate's input (on a copy in its own
run folder, or with a PATH of its own: a stand-in tool that damages what
the real one wrote, or a PATH without the tool) and must see it fail:

- DRC (`flow/drc.tcl`): Magic's count only from its printed count line,
  after the line that its DRC style was set, and a count of 0 only with
  Magic's own "No errors found."; a layout file Magic reports a format
  error in (read in part) fails every Magic step (`flow::magic`). KLayout:
  what the kit's command runs is read from it (SKY130: sky130A_mr.drc,
  one report, its FEOL, BEOL and OFFGRID sections each logged; SG13G2:
  run_drc.py's main tables and extra rules, each part's log ending in its
  "completed" line, the two merged into one report); the run must end
  with exit 0 (run_drc.py: exit 1 only with its own verdict that there
  are violations), no part left out of the merge, the one report read
  whole by Python's XML parser, of this cell, holding every rule the run
  printed a count for. Else `klayout_errors fail`. Tests
  `input_drc_report_missing_*` (SG13G2: the extra rules never run),
  `input_drc_report_truncated_*`, `input_drc_klayout_stopped_*` (SKY130:
  the deck stopped as it enters BEOL), `input_drc_magic_layout_truncated_*`.
- LVS: netgen's text report removed, its JSON report cut
  (`input_lvs_*`); ring: the layout removed or cut
  (`input_ring_layout_*`); extraction sanity: an R+C netlist removed, one
  capacitor's value garbled (every C line must read as a number,
  `input_pexcheck_*`).
- The check: no result file, a figure that is no number, an unreadable
  result file, a count of runs that is no number, a skip mark of another
  value (`input_check_*`).
- Synthesis and timing: sta or yosys missing from PATH, sta printing no
  slack (`input_synth_*`).
- Behavioural benches (beh, density, carry, behmc): the parameter file
  missing, a weight that is no number, a key given twice
  (`input_beh_params_*`); the SAR's raw log with a line of another form,
  ngspice's measurements of the sampling instants gone (`input_beh_log_*`).

## Milestone one: the converter on paper (`make hand BLOCK=adc KIT=<kit>`)

`hand/adc.tcl` measures the kit facts it needs with small ngspice probes
(`benches/adc/probe.*`: 200 copies of a device in one run with a fixed
seed give the mean and the mismatch spread; a DC sweep gives the switch
resistance over the input range), makes the design choices below, prints
one table a kit, writes the behavioural view's parameter file
(`build/<kit>/adc/hand/beh.tcl`) and confirms the brief's rows. The
choices and why:

- Full scale +-VDD differential (LSB = 2 VDD/4096): the largest signal,
  so kT/C and comparator noise are smallest against it.
- Design SNDR 64 dB, 2 dB over the row; what quantisation leaves is split
  in quarters: kT/C, comparator noise, sampling distortion, margin.
- 13 decisions: binary 2048..1 LSB plus one redundant 64 LSB decision after
  the 128 LSB one. A binary MSB heavier than the rest plus one LSB leaves a
  gap no digital correction can fill; with the redundant decision an MSB up
  to 64 LSB heavier leaves none, and the foreground calibration's measured
  weights put the codes back. That is the calibration range: +64 LSB.
- The top 4 C-DAC bits are calibrated; the unit capacitor is sized by the
  first uncalibrated bit (128 LSB, DNL 0.5 LSB at 3 sigma), not by kT/C:
  2.0 um square on SKY130 (9.2 fF), 2.8 um on SG13G2 (12.2 fF); without
  calibration the MSB would want 52 fF / 177 fF units.
- Vcm-based switching (each decision moves one side's capacitor up and
  the other's down from Vcm): its energy is found by a charge-balance
  simulation over 256 inputs.
- Bootstrapped sampling switch: a plain transmission gate meeting the
  distortion share would be 1100-1700 um wide (its R spreads 7-15x over
  the range); the bootstrapped NMOS is 2-3 um.
- 40 ns of tracking (20 ns Rbig precharge, 20 ns fast charge) and 13 bit
  cycles of 9.23 ns (37.5 % comparator, 25 % logic, 37.5 % DAC settling;
  the first plan was 45/10/45; the mapped logic needs 22 % at the slow
  Liberty, so the comparator's row, cmp_tdec, was set at 3.46 ns before
  the comparator was built).

The table is fixed: `tests/cases/limits.tcl` holds every row's limits and
`tests/test_spec.tcl` fails if one changes, appears or disappears. The budgets the hand
analysis derives for the blocks to come (comparator noise, offset before
and after trim, decision time, DAC settling, precharge residual, sampling
distortion, power per block) are spec rows, each naming its bench, and
stand on the unmet list until their blocks exist.

Cost, measured on this machine kind (one thread an ngspice run): the
behavioural converter takes 0.013 s a conversion with its noise off and
0.016-0.021 s with it (make beh: N = 1024 in about 15 s, FORM=short N = 256
in about 5 s); a probe of the transistor DAC and latch with XSPICE logic
took 5-7 s a conversion, with transistor-level standard cells about 120 s,
an R+C extraction 13-26 s. The plan for the transistor-level converter's
CI benches: one coherent FFT of N = 64 at the nominal corner per kit on the
schematic (about 7 min each, run beside the other tests on its own core);
at the extreme corners and on the extraction, the major-carry codes only
(the 2047/2048 and C-DAC carries by search, about 12 conversions each);
the full FFT (N = 1024), the 300-run Monte Carlo and the undersampling and
160 kS/s stretch rows by make, not CI.

## The comparator (issue 8: `make BLOCK=comparator KIT=<kit> datasheet`)

Three preamplifier stages, each a differential pair with resistive loads
and resistive common-mode feedback (res_xhigh_po / rppd) and a reset
switch that shorts its outputs while the clock is low (no decision
remembers the one before); a StrongARM latch of its own, `clatch` (the
signed-off `latch` block's topology sized for the comparator's load: the
extracted latch nodes carry 25-30 fF, the latch was sized for 5 fF and
decided 3-4 times slower there), its tail a clock switch over a mirror of
the bias that caps the tail current, so that the latch's sensitivity, and
with it the trim step, follows the corner less; an SR latch whose outputs
have drivers of their own (both move at once) and a weak keeper that holds
full-swing levels for the SAR logic through the next reset; a 5-bit
capacitive trim on the latch's output nodes, offset binary (the word
trim4..trim0 = code + 16, codes -16..15: bit k puts MOS capacitors of
2^k units on one latch node when set and on the other when clear, so a
code step moves one unit across and the nodes' total trim capacitance,
hence the step, does not change with the code; a nominal step of 1 LSB;
a centring pair, one unit always on one node and one always off on the
other, evens the two nodes at code 0); a clock generator that makes the
preamplifiers' reset phases and the latch clock, delayed so that the
preamplifier settles first: a current capped by a mirror of the bias
discharges a capacitor to an inverter's threshold, so the delay tracks the
preamplifier's settling rather than the clock chain's own speed (SKY130:
a long, weak switch in series with the mirror sets the current; SG13G2:
the mirror alone). One xschem tree and one layout script a
kit (`layout/<kit>/comparator.tcl` on the procs of `layout/<kit>/cells.tcl`:
devices, mirrored rows, resistor rows with dummies, channels of tracks,
risers, the ring, pins; on SKY130 the first stage's input gates are
contacted at every finger and strapped in met1: contacted only in the
middle of their poly bar, they lagged the pins by about 0.13 ns at ss and
carried part of a full-scale input into the next decision, which failed
the recovery row (a probe, not a make target: the recovery deck of
`make postsim PEXCORNERS=ss` at 509bf96 run by hand on copies of the
max-corner extraction, the inputs' wire resistances shorted in one copy;
the probe is not in the repository), shared benches (`benches/comparator/`), the hand
analysis `hand/comparator.tcl` (`make hand BLOCK=comparator`: gain, band,
noise and offset per stage, trim step, power).

Rows (`spec/rows.tcl`, block comparator), on the schematic and the R+C
extraction at the three corners: decision time at 0.5 LSB from the trip
point including the preamplifier's settling (<= 3.46 ns, 37.5 % of the
bit cycle), sense (both polarities, steady state), input-referred noise
(.noise of the chain plus the latch's share over the gain at the
decision: the change of o3p-o3n between the two polarities over the
change of the input), overdrive recovery, kickback on inputs behind the C-DAC's capacitance, power at
6.25 MS/s with 13 decisions, trim steps within 0.5..1.5 of the nominal;
on the 30-run Monte Carlo: offset sigma before trim, the trim's reach over
three sigma (less the offsets' mean on the side it pushes against), and the largest residual after the foreground trim search
(the Tcl driver does what the SAR's trim mode will do: inputs shorted, a
binary search over the codes for the sign change, then the nearer of the
two codes), within +-0.5 LSB. Sign-off gates as rows too (DRC both decks,
LVS, ring, extraction sanity).

The decide and recovery decks centre their inputs on the trip point at
trim code 0, which the driver measures first (the trim sweep's code 0, or
a bisection of its own): they time decisions and check their sense and
their memory 0.5 LSB either side of where the comparator trips. The
offset itself (a layout's systematic part included) is the business of
the offset rows: the trim must reach the Monte Carlo's mean +- 3 sigma,
and the search must leave every sample within 0.5 LSB.

What CI runs and what make runs: `make test`'s `cmp` reference flow is the
comparator's whole flow in its short form (trim codes -2..2, a 4-run
Monte Carlo on the schematic; the extraction at its nominal corner only),
and the check judges every row at the three corners on both views: on
CI's own runs, except the extraction's other corners and its Monte Carlo
(each of which leaves a result file saying it was skipped: `skipped 1`,
and `runs 0` for the Monte Carlo, `MCRUNS_PEX=0`),
and the rows whose figure spans a whole sweep or 30 runs (`-fullform`: the trim steps; `-minruns 30`: offset
sigma, residual after trim, the trim's cover), which a short form cannot
give: those are judged on the committed datasheet's figures, and only
where a result file names its short form, the skip or fewer runs (a point
with no result file at all is unmeasured and fails) (the
extraction's 3 corners, sweeps and 30 runs take longer than CI's 30
minutes on 2 cores allow). `make
signoff BLOCK=comparator` runs the full forms (trim codes -16..15, 30
runs), from which the datasheets are made; each names the design sources
(schematics, layout scripts, bench, kit adapter, corner table) with their
md5, and the check and a test refuse it when one of them has changed.

Extraction of a hierarchical block (`flow/pex.tcl`): the schematic's
devices are flattened with their instance paths; the layout's instances
are matched to the schematic's by the devices under them; every extracted
transistor must have its schematic unit's W (a device of m units is m
gates of that W: a single gate of the summed W falls in another bin of
the models and simulates differently), so Magic's merging of parallel
devices is off (`ext2spice merge none`). Magic leaves a poly resistor's
body a node with nothing but capacitors (SG13G2's rppd): its capacitors
to other nets go half to each terminal, or the operating point is
singular; its capacitors to the substrate are dropped where the kit's
model already carries them (kit fact `res_model_body_cap`: SG13G2's rppd,
whose model puts the body's area and perimeter capacitance on both
terminals), or they count twice. The
comparator's transient decks solve with KLU (the kit's
`transient_solver`: 2 to 4 times faster on the extraction, the same
figures), their inputs plain voltage sources (driven by controlled
sources, a decision of SG13G2's extraction stalled under KLU); `.noise`
keeps the default solver (ngspice 45 has none under KLU).

## The C-DAC (issue 14: `make BLOCK=cdac KIT=<kit> datasheet`)

One side of the differential capacitive DAC is the cell `cdac_half`: the
binary groups b8..b0 (256..1 units), the redundant decision's br (8 units,
decided after b4) and the unit bx that the R-DAC drives, 520 units of the
kit's MIM (SKY130 cap_mim_m3_1 2.0 um square, SG13G2 cap_cmim 2.8 um: the
hand analysis' unit), one instance line a unit (xschem's vectored names:
the mismatch Monte Carlo draws each unit), each unit's upper plate on
`top`, and a ring of 96 dummy units with both plates on vss. `cdac` is
two of them (pins topp, topn, one bottom-plate pin a group and side
`bp8`..`bpx`, `bn8`..`bnx`, vss). Layout, flat, from procs
(`layout/<kit>/cdac.tcl`; SKY130's drawing procs in
`layout/<kit>/capcells.tcl`; the MIM's Magic types and rules in
`kits/<kit>/mim.tcl`, a topic file the kit loader sources after the
adapter): common centroid by the pattern both kits share,
`layout/cdac_pattern.tcl` (a 26 x 20 grid a side; a cell and its point
image belong to one group; pairs dealt out by distance from the centre,
each to the group furthest behind its share; the two one-unit groups share
the pair next to the centre), the n side the p side's mirror image; the
bottom-plate routes run under the units' own lower plates (which hide them
from the top plate), each column carrying the tracks of its groups; the
top plate on one layer (SKY130 met4, SG13G2 TopMetal1), over grounded metal
wherever it leaves a unit's own plates; a p-tap ring ties vss to the
substrate. The sizes come from a table in the layout script (`unit_um`), one
entry a group.

Its bench (`benches/cdac/bench.tcl`) puts every pin on a source and reads,
in one AC analysis a side, each group's capacitance to its top plate and
the top plate's capacitance to everything else (shield, dummies, the other
side): on the schematic and on the R+C extraction at each PVT corner's RC
corner. It writes the behavioural converter's parameter file of those
weights (`sim/pex/<corner>/beh.tcl`: the weights in the converter's LSB, 8
a unit of the array's mean, times the top plate's attenuation C/(C+Cp);
the key `dac_shift` = (1 - attenuation) vref keeps the scaled swing about
its midpoint, as the bottom plates swing about Vcm, and the calibration's
self-sample carries it too) and runs the code density
(`flow/density.tcl`, the SAR's calibration in ngspice) on it before and
after calibration. `make BLOCK=adc behext WEIGHTS=extracted` runs the FFT,
the code density and the carries on the same file.

Rows (`spec/rows.tcl`, block cdac), derived from milestone one and stated
there: the calibrated bits' weight errors within the redundancy's +-64 LSB
and the uncalibrated groups' within +-0.5 LSB (the DNL the unit was sized
for), each against the ideal binary ratio in units of the uncalibrated
groups' mean unit (the calibration measures with those; a common factor is
a gain); the top plate's parasitic over the array <= 0.059 (a quarter of the
2 dB between the design SNDR and the row: C/(C+Cp) >= 10^(-0.5/20)); the
brief's DNL and missing codes after calibration on the extracted weights;
on the 30-run MIM Monte Carlo of the schematic the DNL sigma at b4's
transition (<= 0.5/3 LSB), the MSB's sigma (<= 64/3 LSB) and the groups'
sigma over the hand analysis' (0.707..1.414); DRC on both decks, LVS and
the extraction's match. CI's `cdac` reference flow is `make BLOCK=cdac
signoff FORM=short MCRUNS=4` on both kits (about 200 s on one core: the
code density's short form at three corners a kit is most of it); the
30-run rows are judged on the committed datasheet.

Tests (`tests/test_cdac.tcl`): each group's extracted capacitance against
its drawn area and perimeter (the LVS extraction's) times the kit's MIM
density and fringe (the hand analysis' probe), within 10 % and within
0.5 % of the groups' common ratio (Magic adds each unit's own
top-to-bottom fringe beside the device, the same for every unit: SKY130
+6.1 %, SG13G2 +3.6 %, as cdac_weights_drawn_<kit> printed on the `cdac`
reference flow at 5f99d71); the top plate's parasitic against the sum of the
C-only extraction's capacitors, within 10 %; the worst values on unequal
inputs both ways; the parameter file's centring on the bit-true model;
`behext` on the reference flow's weights. The brief's planted faults, each
a patch written by `tests/cases/make_cdac_patches.tcl`: the MSB's units
drawn larger in the layout, about +80 LSB against the lower bits (beyond
the calibration range: the calibrated-bit row and the converter's DNL or
codes after calibration fail) and about +40 LSB (inside: the row passes,
and the converter must pass after calibration; on SKY130 it does not, by
0.014 LSB of DNL: a listed missed case, see the unmet list); one group's
route erased (LVS fails); one MIM plate grown to half the spacing from its
neighbour (both DRC decks fail). LVS alone fails on group b4's units' W
just past the set-up's tolerance (wider, narrower; SG13G2's set-up holds
the area), passes just inside, and fails on topp and topn swapped on the
symbol and on the symbol deleted (`tests/cases/make_lvs_patches.tcl`).

## Notes on the kits and tools

What differs between the two kits (all of it in `kits/<kit>.tcl`):

| | SKY130 | SG13G2 |
|---|---|---|
| supply, corners | 1.80 V; tt, ss 85 C 1.62 V, ff -40 C 1.98 V | 1.20 V; typ, wcs 85 C 1.08 V, bcs -40 C 1.32 V |
| models | combined library, composed from its parameter files | `.lib` sections of cornerMOSlv, cornerRES, cornerCAP (`_mismatch` for the MC); the kit's `.spiceinit` with PDK=ihp-sg13g2 loads the OSDI models |
| mismatch redraw | `mc_source` between samples | `reset` between samples |
| W, L in netlists | um (the library sets scale=1u) | metres with suffixes (w=1.4u) |
| xschem LVS netlist | X lines | M lines (CDL) |
| KLayout DRC | sky130A_mr.drc, feol beol offgrid | run_drc.py, main and extra rules, no density (a cell, not a tile), `--mp=1` |
| Pelgrom factor | nfet_01v8 scales the mismatch term by a W/L factor | none |
| latch input | +-0.88 mV at 0.9 V | +-0.586 mV at 0.6 V |
| latch energy limit | 50 fJ | 50 fJ |

The latch's energy per decision counts the clock driver's share: VDD times
the net charge the driver's pull-up pushes into clk, from the start of the
rising edge to the middle of the falling one (the outputs' Miller charge
that the pin hands back while clk is high returns to that supply). With it
the issue-2 SKY130 latch measured 102 fJ at ff after extraction; resized
(tail 1 -> 0.8 um, input pair 2/0.6 -> 1.5/0.6 um, cross-coupled NMOS
0.64 -> 0.5 um) it measures 93.8 fJ there, against the 50 fJ limit: the row
stands on the unmet list. The report "SKY130 latch: energy per decision
against 50 fJ" (issue 13) splits where the energy goes at ff and records
three attempts; the best that keeps every other row met reached 81.8 fJ,
and 50 fJ at 1.98 V allows only 12.8 fF switched in all.

- SKY130 corners are composed from the kit's combined model library's
  parameter files, because its `.lib ss`/`ff` sections tie slow and fast
  devices to nominal R and C; the spec's ss corner is ss FETs with high R
  and C and Magic's `ngspice(hrhc)` extraction style, ff the opposite.
- SG13G2: the brief's wcs/bcs corners exist in the kit only for resistors
  and capacitors (cornerRES, cornerCAP); MOS corners are mos_ss/mos_ff of
  cornerMOSlv. The spec's SG13G2 corner table pairs them.
- No package named by the brief is missing on this machine.
- d_cosim with Icarus (`simulation="ivlng"`, `sim_args=["x.vvp"]`): the
  input vector maps onto the top module's input ports in declaration
  order, the output vector onto its outputs, each bus MSB first (at most
  32 bits a port). Icarus advances only with a `timescale` (its unit is the
  co-simulation's tick); inputs start at 0 without an event, so an
  asynchronous reset needs a 1-0-1 pulse. The behavioural bench's noise
  uses `trrandom` (each draw held); `trnoise` interpolates between draws.
- The guard-ring check accepts a ring of p-tap only (n-tap laid in it is a
  break), eroded by just under the minimum tap width so that two pieces
  meeting at a corner, or a neck narrower than the minimum, open it.
  The gates it must find are the transistors Magic extracts from the same
  flat layout (a device may be drawn as several units); LVS holds those to
  the schematic.
- SKY130's drawn xhigh_po resistor extracts only under the kit's
  fixed-width names (res_xhigh_po_0p35, _0p69, _1p41): the schematics use
  those symbols, and the model lines include the kit's wrappers of them.
- SG13G2: Magic's ngspice(lvs) style writes rppd as class `$[res_rppd]`
  with a value and `$SUB`, xschem as `rppd` with another value: the kit
  adapter's `netgen_extra` lines (run after the kit's netgen setup) make
  them one class compared by W and L, series pieces adding L.
