# benches/comparator/datasheet.tcl -- the comparator's own sections of its
# datasheet (sourced by flow/datasheet.tcl after the bench): ds::body draws
# the plots and returns the Markdown lines before the common sign-off,
# corner, device and layout sections. Every number comes from a result
# file of the flow (sim, mc, hand); nothing is typed here.

# The views with a result at the nominal corner, and their words.
proc ds::views {} {
    set out {}
    foreach {view what} {sch schematic pex extraction} {
        if {[file exists [file join [flow::dir sim $view [ds::nominal]] results.tcl]]} { lappend out $view $what }
    }
    return $out
}

# Steady-state decisions at the nominal corner (decide bench, rising edges
# 2 to 4: +0.5, +0.5, -0.5 LSB): clock and the SR latch's dout, doutb.
proc ds::decision_plot {file} {
    set T [bench::c tclk]
    set t0 [expr {2.5*$T}]
    set series {}
    foreach {view what} [ds::views] {
        set xs {}; set cs {}; set ps {}; set ns {}
        foreach r [bench::wave [flow::dir sim $view [ds::nominal]]] {
            lassign $r t clk dp dn
            set x [expr {($t - $t0)*1e9}]
            if {$x < -0.5 || $x > 2*$T*1e9 + 3.5} continue
            lappend xs $x; lappend cs $clk; lappend ps $dp; lappend ns $dn
        }
        if {$view eq "sch"} { lappend series [list clk $xs $cs "lw 1 lc rgb 'black'"] }
        lappend series [list "dout, $what" $xs $ps] [list "doutb, $what" $xs $ns]
    }
    plot::lines $file "Comparator decisions at +0.5, +0.5, -0.5 LSB, [flow::opt kit] [ds::nominal]" \
        "time from the clock's rising edge (ns)" "voltage (V)" $series
}

# Trip point against trim code, every corner and view (the trim sweep of
# the PVT bench, TRIM lines of its log).
proc ds::trim_plot {file} {
    set series {}
    foreach {view what} [ds::views] {
        foreach c [flow::pvt_corners] {
            set log [file join [flow::dir sim $view $c] pvt.log]
            if {![file exists $log]} continue
            set t [bench::trims [flow::slurp $log]]
            set codes [lsort -integer [dict keys $t]]
            lappend series [list "$c, $what" $codes [lmap k $codes { dict get $t $k }] \
                [expr {$view eq "sch" ? "lw 2" : "lw 2 dt 2"}]]
        }
    }
    plot::lines $file "Trip point against trim code (offset binary: word = code + [bench::c trim_mid]), [flow::opt kit]" \
        "trim code" "trip point (LSB)" $series
}

# Offsets of the 30-run Monte Carlo before trim and after the trim search.
proc ds::offset_plot {file} {
    set series {}
    foreach {view what} [ds::views] {
        set r [ds::results mc $view ramp n30]
        set s [flow::read_results [file join [flow::dir mc $view ramp n30] samples.tcl]]
        if {![dict size $s]} continue
        lappend series [list "before trim, $what" [dict values $s]]
        if {[dict exists $r trim_residuals]} { lappend series [list "after trim, $what" [dict get $r trim_residuals]] }
    }
    plot::histogram $file "Comparator input offset, 30 mismatch samples, [flow::opt kit] [flow::mc_corner]" \
        "input offset (LSB)" "samples (count)" $series 0.5 {"set ytics 2"}
}

# The codes the trim search chose over the 30 samples.
proc ds::code_plot {file} {
    set series {}
    foreach {view what} [ds::views] {
        set r [ds::results mc $view ramp n30]
        if {[dict exists $r trim_codes_used]} { lappend series [list $what [dict get $r trim_codes_used]] }
    }
    plot::histogram $file "Trim codes chosen by the search, 30 samples, [flow::opt kit]" \
        "trim code" "samples (count)" $series 1.0 {"set ytics 1" "set xtics 1"}
}

proc ds::mc_table {} {
    set out [list "| view | runs | seed | offset mean | offset sigma | worst residual after trim | trim reach (sample 0) | reach / 3 sigma |" \
                  "|---|---|---|---|---|---|---|---|"]
    foreach {view what} [ds::views] {
        set rf [file join [flow::dir mc $view ramp n30] results.tcl]
        set r [flow::read_results $rf]
        if {![dict size $r]} continue
        set v $view
        if {[flow::stale $rf] ne ""} { set v "$view (stale: re-run)" }
        set f {{r k} { set x [expr {[dict exists $r $k] ? [dict get $r $k] : "none"}]; expr {[string is double -strict $x] ? [format %.3f $x] : $x} }}
        lappend out "| $v | [dict get $r runs] | [dict get $r seed] | [apply $f $r offset_mean] LSB | [apply $f $r offset_sigma] LSB | [apply $f $r offset_trimmed] LSB | [apply $f $r trim_reach_mc] LSB | [apply $f $r trim_cover] |"
    }
    return $out
}

# The hand analysis (make hand BLOCK=comparator), when it was run.
proc ds::hand_table {} {
    set f [file join [flow::dir hand] table.tcl]
    if {![file exists $f]} { return [list "Run `make hand KIT=[flow::opt kit] BLOCK=comparator` for the hand-analysis table." ""] }
    set out [list "| item | estimate | limit | basis |" "|---|---|---|---|"]
    foreach line [split [string trim [flow::slurp $f]] \n] {
        lassign $line row est basis shown
        set lim [expr {[dict exists $spec::rows $row] && [flow::opt kit] in [spec::get $row -kits] ? [spec::limit_text $row] : ""}]
        lappend out "| $row | $shown | $lim | $basis |"
    }
    lappend out ""
    return $out
}

proc ds::body {out name png} {
    set kit [flow::opt kit]; set block [flow::opt block]
    if {$png} {
        ds::decision_plot [file join $out $name-decision.png]
        ds::trim_plot [file join $out $name-trim.png]
        ds::offset_plot [file join $out $name-offset.png]
        ds::code_plot [file join $out $name-codes.png]
    }
    set lsb [format %.4g [expr {[bench::c lsb]*1e3}]]
    set md {}
    lappend md "# Comparator on $kit -- datasheet" ""
    lappend md "Made by `make datasheet KIT=$kit BLOCK=$block` from the flow's result files; no figure here is typed by hand." ""
    lappend md "The disar-rc SAR comparator: three preamplifier stages (each a differential pair with resistive loads, resistive common-mode feedback and a switch that shorts its outputs while the clock is low, so no decision remembers the one before), a StrongARM latch of its own (`clatch`: the signed-off `latch` block's topology sized for the comparator's load), an SR output latch that holds full-swing levels for the SAR logic through the next reset, and a 5-bit offset-binary capacitive trim on the latch's output nodes (the word trim4..trim0 = code + [bench::c trim_mid], codes [join [dict get [bench::c trim_codes] full] ..]; bit k puts 2^k units on ln when set and on lp when clear, so the nodes' total trim capacitance is the same at every code; [bench::c nominal_step] LSB nominal step). Schematic: `xschem/$kit/$block.sch` and its cells; layout: `layout/$kit/$block.tcl`. 1 LSB = $lsb mV (12 bits over +-VDD differential)." ""
    lappend md "## Hand analysis" ""
    lappend md {*}[ds::hand_table]
    lappend md "## Figures at each corner" ""
    lappend md "Bench `benches/$block/` (driver.tcl runs the decks): decisions at +-[bench::c vid] LSB about the trip point at trim code 0 (the trim bench's, same view and corner) behind the C-DAC's top-plate capacitance ([format %.3g [expr {[bench::c csrc]*1e12}]] pF a side) at [bench::c vcm] V common mode, [expr {[bench::c tclk]*1e9}] ns bit cycle, [expr {[bench::c cload]*1e15}] fF on dout and doutb; both polarities in steady state, each right after a decision of the other sign. Noise: .noise of the preamplifier chain over [bench::c fband] times its bandwidth plus the latch's share over the gain at the decision. Power: static current plus [bench::c decisions] decisions' dynamic energy at [expr {[bench::c fs]/1e6}] MS/s, supply and clock driver. Trim: every code's trip point by bisection. sch: xschem netlist; pex: Magic R+C extraction at the corner's extraction corner." ""
    lappend md {*}[ds::figure_table pvt] ""
    lappend md "!\[decisions at [ds::nominal]\]($name-decision.png)" ""
    lappend md "!\[trim sweep\]($name-trim.png)" ""
    lappend md "## Offset before and after trim, mismatch Monte Carlo at [ds::nominal] with mismatch" ""
    lappend md "Per sample (seed [bench::c mc_seed] + i): the offset by a staircase of [bench::c ramp_steps] decisions over +-[bench::c ramp_span] LSB, then the foreground trim search the SAR's trim mode does (inputs shorted, binary search over the codes for the sign change, then the code of the two whose trip point lies nearer zero); its residual is that trip point." ""
    lappend md {*}[ds::figure_table mc] ""
    lappend md {*}[ds::mc_table] ""
    lappend md "!\[offsets\]($name-offset.png)" ""
    lappend md "!\[trim codes\]($name-codes.png)" ""
    return $md
}
