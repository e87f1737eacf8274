# disar-rc

A 12-bit hybrid resistor-capacitor SAR ADC for wide-band bio-impedance
(EIT) read-out, designed at transistor level on two open kits: SKY130
(1.8 V) and IHP SG13G2 (1.2 V). A 9-bit binary C-DAC makes the MSBs and a
3-bit R-DAC the LSBs; a three-stage preamplifier drives a back-to-back
inverter latch with a 5-bit capacitive offset trim; an Rbig precharge comes
before fast-charge sampling; a foreground calibration measures the MSB
capacitor weights and holds them as a digital correction. Target:
6.25 MS/s, SNDR >= 62 dB near Nyquist, <= 2.19 mW. The brief is
`../shared/reference/brief.md`.

Each block walks one path: hand analysis, xschem schematic, ngspice
benches over corners and mismatch, Magic layout, DRC (Magic and KLayout),
LVS (netgen), guard-ring check, R+C extraction, re-simulation against the
spec table, datasheet. The first block on that path is the comparator
latch on SKY130.

## Two commands

On a fresh machine of this kind (the EDA tools and kits come with it):

    make          # the default block (latch) on the default kit (sky130) through the whole flow; prints its datasheet table
    make test     # the tests: planted faults, gate edges, independent checks, the spec check

`make test` spreads its runs over all cores (one run folder a test under
`build/test/`, one thread an ngspice run, fixed seeds). CI (`.ci/run`)
installs what it needs, names a missing tool or kit, prints the unmet list
and runs `make test`.

## Per-step targets

`make KIT=sky130 BLOCK=latch <target>`; an unknown kit (`make KIT=foo drc`)
stops with `nokit`.

| target | what it does | writes under build/<kit>/<block>/ |
|---|---|---|
| hand | hand analysis beside the limits (`hand/<block>.tcl`) | hand/ |
| netlist | xschem netlists for simulation and LVS | netlist/ |
| sim | the PVT bench at every corner, schematic netlist | sim/sch/<corner>/ |
| mc30, mc | mismatch Monte Carlo: 30 runs of the schematic (gating; postsim runs the extraction's), or RUNS=300 of both | mc/<view>/ramp/n30, n300 |
| layout | Magic draws the cell from `layout/<kit>/<block>.tcl` | layout/ |
| drc | Magic drc(full) and the kit's KLayout deck | drc/ |
| lvs | Magic extraction against the xschem netlist in netgen | lvs/ |
| ring | closed tap ring around every gate (Magic layer check) | ring/ |
| pex | flattened R+C extraction at each RC corner | pex/<rc>/ |
| postsim | the PVT bench and the 30-run MC on the extracted netlists | sim/pex, mc/pex |
| datasheet | `reports/<block>-<kit>.md` and its layout PNG | |
| check | every spec row against what was measured; prints the unmet list | |

Variables: `BUILD` (run folder), `JOBS` (parallel ngspice runs), `SCH` (a
replacement schematic) and `PATCH` (a Magic Tcl file applied to the
layout): the last two plant faults.

## Where things are

| folder | holds |
|---|---|
| kits/ | one adapter per kit (`kits/sky130.tcl`): every kit fact and path; nothing else names a kit file |
| spec/ | the specification table (`rows.tcl`), the corner table (`corners.tcl`) and the one unmet list (`unmet.tcl`) |
| hand/ | hand analysis in Tcl |
| xschem/<kit>/ | schematics, one hierarchy per kit |
| layout/<kit>/ | Magic Tcl that draws each cell |
| benches/<block>/ | ngspice benches and their conditions, shared by the kits |
| flow/ | sign-off scripts: netlist, sim, mc, layout, drc, lvs, ring, pex, check, datasheet |
| tests/ | tests; `tests/cases/` inputs the project writes (fault patches), `tests/fixtures/` files taken from elsewhere |
| reports/ | datasheets, made by `make datasheet` |

Every figure is traceable: spec row (`spec/rows.tcl`, with its bench) ->
bench (`benches/`) -> result file (`build/.../results.tcl`) -> datasheet
(`reports/`). A limit revised from hand analysis carries the figure first
given and the reason, and both are printed.

## Notes on the kits and tools

- SKY130 corners are composed from the kit's combined model library's
  parameter files, because its `.lib ss`/`ff` sections tie slow and fast
  devices to nominal R and C; the spec's ss corner is ss FETs with high R
  and C and Magic's `ngspice(hrhc)` extraction style, ff the opposite.
- SG13G2: the brief's wcs/bcs corners exist in the kit only for resistors
  and capacitors (cornerRES, cornerCAP); MOS corners are mos_ss/mos_ff of
  cornerMOSlv. The spec's SG13G2 corner table pairs them.
- No package named by the brief is missing on this machine.
