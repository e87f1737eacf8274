# Work in progress (issue 8): the comparator's spec rows, not yet in
# spec/rows.tcl; each goes on spec/unmet.tcl, reason: extraction not done yet.
# ---- The comparator (issue 8): figures milestone one did not set ----
# Derived for the comparator (benches/comparator/), both kits, on the
# schematic and on the extraction; the milestone's budgets above (noise,
# offset before and after trim, decision time, power) gate it too.
set cmp {-kits {sky130 sg13g2} -block comparator -views {sch pex} -source {issue 8}}
spec::row cmp_sense       {*}$cmp -figure sense -bench decide -corners pvt -min 0.9 -unit VDD \
    -note "(dout-doutb)*sign(inp-inn)/VDD at +-0.5 LSB at the end of evaluation and at the end of the following reset (held for the SAR logic), worse of both polarities"
spec::row cmp_recovery    {*}$cmp -figure recovery -bench recovery -corners pvt -min 0.9 -unit VDD \
    -note "sense of a decision at 0.5 LSB right after a full-scale input of the other sign, the small input landing 0.7 ns before the rising edge, worse of both signs"
spec::row cmp_kickback    {*}$cmp -figure kick -bench kick -corners pvt -max 0.1 -unit LSB \
    -note "differential disturbance on inputs driven through the C-DAC's top-plate capacitance, within each decision cycle: a fifth of the 0.5 LSB the trimmed offset may leave"
spec::row cmp_trim_step_min {*}$cmp -figure trim_step_min -bench trim -corners pvt -min 0.5 -unit ratio \
    -note "smallest trip-point step between adjacent trim codes -15..15 over the nominal 1 LSB (a step <= 0, non-monotonic, fails)"
spec::row cmp_trim_step_max {*}$cmp -figure trim_step_max -bench trim -corners pvt -max 1.5 -unit ratio \
    -note "largest trip-point step between adjacent trim codes -15..15 over the nominal 1 LSB"
spec::row cmp_trim_cover  {*}$cmp -figure trim_cover -bench trim -corners mc -min 1 -unit ratio \
    -note "the trim's reach (the smaller of trip(+15)-trip(0) and trip(0)-trip(-15), Monte Carlo sample 0) over three sigma of the 30 offsets before trim"
unset cmp
