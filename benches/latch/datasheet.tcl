# benches/latch/datasheet.tcl -- the latch's own sections of its datasheet
# (sourced by flow/datasheet.tcl after the bench): ds::body draws the plots
# and returns the Markdown lines before the common sign-off, corner, device
# and layout sections.

# The +1 LSB decision in steady state (period 2 of the decide bench) at the
# nominal corner: clock, outp and outn of both views, from 0.2 ns before
# the clock's rising edge to 1.8 ns after it.
proc ds::decision_plot {file} {
    set T [bench::c tclk]
    set c [ds::nominal]
    set t0 [expr {2.5*$T}]
    set series {}
    foreach {view what} {sch schematic pex extraction} {
        set xs {}; set cs {}; set ps {}; set ns {}
        foreach r [bench::wave [flow::dir sim $view $c]] {
            lassign $r t clk op on
            set x [expr {($t - $t0)*1e9}]
            if {$x < -0.2 || $x > 1.8} continue
            lappend xs $x; lappend cs $clk; lappend ps $op; lappend ns $on
        }
        if {$view eq "sch"} { lappend series [list clk $xs $cs "lw 1 lc rgb 'black'"] }
        lappend series [list "outp, $what" $xs $ps] [list "outn, $what" $xs $ns]
    }
    plot::lines $file "Latch decision at +1 LSB, [flow::opt kit] $c, steady state" \
        "time from the clock's rising edge (ns)" "voltage (V)" $series
}

# Offsets of the 30-run MC, both views, 1 mV bins.
proc ds::offset_plot {file} {
    set series {}
    foreach {view what} {sch schematic pex extraction} {
        set s [flow::read_results [file join [flow::dir mc $view ramp n30] samples.tcl]]
        lappend series [list $what [lmap v [dict values $s] { expr {$v*1e3} }]]
    }
    plot::histogram $file "Latch input offset, 30 mismatch samples, [flow::opt kit] [flow::mc_corner]" \
        "input offset (mV)" "samples (count)" $series 1.0 {"set ytics 1"}
}


proc ds::mc_table {runs} {
    set kit [flow::opt kit]
    set out [list "| view | runs | seed | mean | sigma | limits |" "|---|---|---|---|---|---|"]
    foreach view {sch pex} {
        set rf [file join [flow::opt build] $kit [flow::opt block] mc $view ramp n$runs results.tcl]
        set r [flow::read_results $rf]
        if {![dict size $r]} continue
        # A result made from other files than the current ones says so.
        if {[flow::stale $rf] ne ""} { set view "$view (stale: re-run make mc)" }
        lappend out "| $view | [dict get $r runs] | [dict get $r seed] | [ds::fmt latch_offset_mean [dict get $r offset_mean]] mV | [ds::fmt latch_offset_sigma [dict get $r offset_sigma]] mV | mean [spec::limit_text latch_offset_mean], sigma [spec::limit_text latch_offset_sigma] |"
    }
    return $out
}


proc ds::body {out name png} {
    set kit [flow::opt kit]; set block [flow::opt block]
    if {$png} {
        ds::decision_plot [file join $out $name-decision.png]
        ds::offset_plot [file join $out $name-offset.png]
    }
    set md {}
    lappend md "# Comparator latch on $kit -- datasheet" ""
    lappend md "Made by `make datasheet KIT=$kit BLOCK=$block` from the flow's result files; no figure here is typed by hand." ""
    lappend md "StrongARM dynamic latch of the disar-rc SAR comparator: clocked NMOS tail, NMOS input pair, cross-coupled inverters, PMOS reset on both outputs and both internal nodes, inside a closed p-tap guard ring. inp > inn keeps outp high and pulls outn low. Schematic: `xschem/$kit/$block.sch`; layout: `layout/$kit/$block.tcl`." ""
    lappend md "## Figures at each corner" ""
    lappend md "Bench `benches/$block/decide.cir`: +-[expr {[bench::c vid]*1e3}] mV (1 LSB) differential input at [bench::c vcm] V common mode, [expr {[bench::c cload]*1e15}] fF on each output, [expr {[bench::c tclk]*1e9}] ns clock. Six clock periods; both polarities are measured in steady state, each right after a decision of the other sign (periods 2 and 4), and the energy over a whole period that repeats the sign before it (periods 3 and 5). Energy is the supply's plus the clock driver's: VDD times the net charge the driver's pull-up pushes into clk, from the start of the rising edge to the middle of the falling one. sch: xschem netlist; pex: Magic R+C extraction at the corner's extraction corner." ""
    lappend md {*}[ds::figure_table pvt] ""
    lappend md "!\[decision at [ds::nominal]\]($name-decision.png)" ""
    lappend md "## Input offset, mismatch Monte Carlo at [ds::nominal] with mismatch" ""
    lappend md "Bench `benches/$block/offset.cir` with `offset_ramp.ctl`: a slow differential ramp of +-[expr {[bench::c ramp_span]*1e3}] mV over [bench::c ramp_cycles] decisions ([format %.2f [expr {2e3*[bench::c ramp_span]/[bench::c ramp_cycles]}]] mV a step); sample i uses seed [bench::c mc_seed] + i." ""
    lappend md {*}[ds::figure_table mc] ""
    lappend md {*}[ds::mc_table 30] ""
    lappend md "!\[offsets\]($name-offset.png)" ""
    lappend md "<!-- mc300 -->"
    set r300 [ds::mc_table 300]
    if {[llength $r300] > 2} {
        lappend md "300 runs (`make mc`):" "" {*}$r300 ""
    } else {
        lappend md "The 300-run figures appear here after `make mc`." ""
    }
    lappend md "<!-- /mc300 -->" ""
    return $md
}
