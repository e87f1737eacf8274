# SKY130 latch: energy per decision against 50 fJ (issue 13, item 2)

The row latch_energy (energy per decision from the supply and the clock
driver, 5 fF on each output, every PVT corner, schematic and R+C extraction)
goes back to its first limit, 50 fJ. This report gives the analysis and
three recorded design attempts. Result: **out of reach** with this
topology at the ff corner's 1.98 V supply; the row stays unmet. Best figure
with every other row met: 81.8 fJ at pex ff (attempt 1), against 93.8 fJ
for the shipped design. The shipped design is unchanged on main.

## What was run

- Kit sky130, block latch, corners tt, ss, ff (spec corner table), views
  sch and pex; seed 4242 for the Monte Carlo.
- Base commit 0e47370. Each attempt was its edit of `xschem/sky130/latch.sch`
  and `layout/sky130/latch.tcl` in the working tree on top of it, with the
  energy limit set to 50 fJ in a local, uncommitted copy of the row table.
- Each attempt: `make KIT=sky130 BLOCK=latch BUILD=<own folder> JOBS=2 sim mc30
  drc lvs ring postsim FORM=full` (postsim includes pex, pexcheck and the
  30-run pex Monte Carlo). Attempts 1 and 3 also `make ... RUNS=300 mc`.
- The shipped design: `make ... sim postsim FORM=full MCRUNS_PEX=0` and
  `make ... hand`; its energy figures reproduce the datasheet's
  (Comparator latch on sky130 -- datasheet, Figures at each corner).
- Energy breakdowns came from probes kept outside the repository (in /tmp):
  (a) the schematic netlist written flat with one supply source per device
  group (output resets M7/M8, internal-node resets M9/M10, cross-coupled
  PMOS M5/M6) and a 0 V ammeter in each clocked gate, in the decide bench's
  stimulus and windows; its totals equal the bench's to 0.1 fJ. (b) The
  ff extraction (min RC corner) with a 0 V ammeter added in each PMOS supply
  terminal and each clocked gate; its totals equal the bench's to 0.01 fJ.

## Analysis: where the energy goes at ff

Shipped design, fJ per decision (the decide bench's period 3):

| share | sch ff | pex ff |
|---|---|---|
| output reset M7+M8 (losing output, 5 fF load + its own devices) | 21.7 | 23.9 |
| internal-node reset M9+M10 (xn and xp, both discharged every decision) | 28.1 | 33.7 |
| cross-coupled PMOS M5+M6 (winning output's dip and the crowbar) | 21.3 | 25.0 |
| clock driver (gates of M0, M7-M10; on pex also the clk wiring) | 6.6 | 11.1 |
| total | 77.7 | 93.8 |

- The load's full swing alone is 5 fF x 1.98^2 = 19.6 fJ.
- The winning output dips to 0.99 V at sch ff (0.92 V tt, 0.86 V ss) before
  the pair separates a 1-LSB input: its recovery through M5/M6 plus the
  crowbar while both inverters conduct is 20-22 fJ at sch ff in every size
  tried (probe (a)); it hardly moves with the sizes.
- The internal nodes cost more than their junctions: at the end of a
  decision the input pair sits in triode with its gates at 0.9 V, and its
  inversion charge is handed back by the supply at each reset. Cutting the
  input pair's width by a third (1.5 -> 1.0 um, probe (a)) cut the
  internal-node share by 5.1 fJ at sch ff; the pair's offset term grows as
  the inverse square root of that area.
- The extraction adds 16 fJ at ff: clock wiring 4.5, internal nodes 5.6,
  cross PMOS 3.7, outputs 2.2.
- `make hand BLOCK=latch KIT=sky130` now prints a first-order floor that also
  counts the clock driver: 45.4 fJ at ff for the shipped sizes (load 19.6 fJ,
  output 1.73 fF, internal nodes 0.87 fF each, clk gates 3.10 fF). It leaves
  out the pair's inversion charge, the dip, the crowbar and wiring, which
  the probes measured at about 45 fJ more at pex ff.
- Lower bound from the probe: with the internal-node resets removed and every
  other device at or near the kit's minimum (M0 0.42/0.15, M1 0.42/0.15, M3
  0.42/0.15, M5 and M7 0.42/0.15 um), the schematic alone takes 54.9 fJ at
  ff; such an input pair's Pelgrom term is about 78 mV by the hand
  analysis's formula, against the 10 mV sigma limit. Every attempt's
  extraction added 12-16 fJ at ff to its schematic figure.

## Attempts

Energy in fJ; the other rows' worst figures over the three corners.

| | sch tt | sch ss | sch ff | pex tt | pex ss | pex ff |
|---|---|---|---|---|---|---|
| shipped | 66.2 | 55.2 | 77.7 | 82.1 | 70.1 | 93.8 |
| 1: no internal-node resets | 58.7 | 48.4 | 69.6 | 70.8 | 59.5 | 81.8 |
| 2: 1 + smaller tail and cross NMOS | 55.5 | 45.6 | 65.9 | 66.7 | 53.3 | 77.3 |
| 3: 1 + cross NMOS and input pair smaller | 55.0 | 45.0 | 65.6 | 67.0 | 54.4 | 77.7 |

1. **Internal-node reset devices M9/M10 removed** (schematic; the layout's
   reset row above R4 removed, the xn/xp trunks end at R2, cell 3.310 x
   8.510 um). xn/xp now reset through M3/M4 to about 1.24 V at ff. Rows:
   tdec worst 1.008 ns (pex ss), sense worst 0.980 (pex ss), reset worst
   0.599 ns (pex ss), offset 30 runs sch mean 0.25 mV sigma 8.09 mV, pex
   0.60/7.85 mV (300 runs: sch 0.50/8.45, pex 0.76/8.30), Magic and KLayout
   DRC 0, LVS 0 differences, ring 0 of 9 gates open, pexcheck match 0.00 %,
   floor 0.216. Every row met but energy.
2. **Attempt 1 plus clocked tail M0 0.8 -> 0.42 um and cross-coupled NMOS
   M3/M4 0.5 -> 0.42 um (L 0.2)**. tdec worst 1.387 ns (pex ss), **sense
   0.877 at pex ss, below 0.9: broken** (the weaker tail leaves the losing
   output short of ground by the end of evaluation), reset worst 0.551 ns,
   offset 30 runs sch 0.17/8.59 mV, pex 0.47/8.27 mV, DRC, LVS, ring clean,
   pexcheck 0.00 %, floor 0.219.
3. **Attempt 1 plus M3/M4 0.5 -> 0.42 um and input pair M1/M2 1.5 -> 1.2 um
   (L 0.6)**, tail kept at 0.8 um. tdec worst 1.207 ns, sense 0.903 (pex
   ss), reset worst 0.548 ns, offset 30 runs sch 0.28/9.97 mV, pex 0.63/9.80
   mV: met at 30 runs by 0.03 mV; **300 runs give sigma 10.31 mV (sch) and
   10.13 mV (pex), over the limit**. DRC, LVS, ring clean, pexcheck 0.00 %,
   floor 0.250.

Best energy figure with every other row met: attempt 1, 81.8 fJ at pex ff
(all six figures lower than the shipped design's). Lowest energy figure
overall: attempt 2, 77.3 fJ at pex ff, with latch_sense broken.

## Why 50 fJ is out of reach

At 1.98 V every femtofarad switched costs 3.9 fJ, so 50 fJ allows 12.8 fF in
all. The load takes 5 fF; the winning output's dip and the crowbar take
another 20-22 fJ at sch ff in every size tried; the input pair's inversion
charge, which the offset sigma limit keeps from shrinking (attempt 3 already
reaches the limit), and the extraction's wiring take the rest. Even with the
smallest devices the probe tried, the schematic needs 54.9 fJ at ff before
extraction. The SG13G2 latch meets 50 fJ at 1.32 V, 2.25 times less V^2.

## What was committed

- The hand analysis's floor (hand/latch.tcl) and this report; the shipped
  design is unchanged.
- Attempt 1 was not adopted in this issue. The row stays missed with it
  too (81.8 fJ against 50 fJ), and adopting it means changing the latch's
  ring tests, which expect the shipped cell's 11 gates (the cell then has
  9), the datasheet's description of the latch ("PMOS reset on both outputs
  and both internal nodes") and the datasheet itself. With it, `tclsh
  tests/run.tcl -only "fault_*_sky130"` gave 14 passed, 4 failed: the four
  ring fault tests (fault_d_ring_gap, _ntap, _corner, _deleted) still saw
  the ring fail but not the 11 gates they expect. It is the first change to
  weigh at the latch's next revision.
