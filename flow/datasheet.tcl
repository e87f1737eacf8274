# flow/datasheet.tcl -- the block's datasheet from the measured figures.
#   tclsh flow/datasheet.tcl -kit sky130 -block latch [-build dir] [-out reports] [-png 1]
# Writes <out>/<block>-<kit>.md (and the layout PNG). Every number comes
# from a results file of the flow; nothing is typed here.

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] check.tcl]
source [file join [file dirname [info script]] plot.tcl]
namespace eval ds {}

# The nominal corner: the kit's first PVT corner (tt, typ).
proc ds::nominal {} { lindex [flow::pvt_corners] 0 }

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

proc ds::results {args} { flow::read_results [file join [flow::dir {*}$args] results.tcl] }
proc ds::fmt {row v} { expr {[string is double -strict $v] ? [spec::show $row $v] : $v} }

# Devices of the LVS netlist: name, model, W, L, terminals.
proc ds::devices {} {
    lmap device [flow::devices [file join [flow::dir netlist] [flow::opt block]_lvs.spice]] {
        dict with device { format "| %s | %s | %s | %s | %s | %s | %s | %s |" $dev \
            [regsub {^.*__} $model {}] [format %g $w] [format %g $l] $d $g $s $b }
    }
}

# One line a row of the block measured at the given kind of corner (pvt or
# mc): the limit (and the figure first given), each view and corner, the
# check's verdict.
proc ds::figure_table {kind} {
    set kit [flow::opt kit]
    set rows [spec::rows [list -block [flow::opt block] -corners $kind -kits $kit]]
    set pts [flow::row_points [lindex $rows 0] $kit]
    set head "| row | limit |"
    set rule "|---|---|"
    foreach p $pts { append head " [join $p { }] |"; append rule "---|" }
    append head " verdict |"; append rule "---|"
    set out [list $head $rule]
    lassign [check::run [flow::opt build] $rows $kit] fails lines
    foreach row $rows {
        set lim "[spec::limit_text $row]"
        if {[spec::given_text $row] ne ""} { append lim " (given [spec::given_text $row])" }
        set cells {}
        foreach p [check::points [flow::opt build] $row $kit] {
            lassign $p view corner v j
            lappend cells "[ds::fmt $row $v][expr {$j eq "miss" ? " **miss**" : ""}]"
        }
        set verdict [lindex [lsearch -inline -regexp $lines "^\\S+\\s+$row\\s"] 0]
        lappend out "| $row | $lim | [join $cells { | }] | $verdict |"
    }
    return $out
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

proc ds::signoff_table {} {
    set drc [ds::results drc]; set lvs [ds::results lvs]; set ring [ds::results ring]; set pxc [ds::results pexcheck]
    set g {{d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "none"} }}
    # Fractions to two decimals (a percentage for the match): the last
    # digits of a worst-case ratio are rounding noise of the extraction.
    set pct {{d k} { set v [expr {[dict exists $d $k] ? [dict get $d $k] : "none"}]; expr {[string is double -strict $v] ? [format "%.2f %%" [expr {100*$v}]] : $v} }}
    set two {{d k} { set v [expr {[dict exists $d $k] ? [dict get $d $k] : "none"}]; expr {[string is double -strict $v] ? [format %.2f $v] : $v} }}
    list "| check | result | limit |" "|---|---|---|" \
        "| Magic DRC, [kit::get magic_drc_style] | [apply $g $drc magic_errors] errors | [spec::limit_text latch_drc_magic] |" \
        "| KLayout DRC, [kit::get klayout_drc_name] | [apply $g $drc klayout_errors] errors | [spec::limit_text latch_drc_klayout] |" \
        "| Extraction sanity: R+C against C-only, worst signal net | [apply $pct $pxc cap_match] | [format "%.0f %%" [expr {100*[spec::get latch_pex_match -max]}]] |" \
        "| Extraction sanity: signal-net wiring over the devices' own capacitance | [apply $two $pxc cap_floor] | [spec::limit_text latch_pex_floor] |" \
        "| LVS, netgen against the xschem netlist | [apply $g $lvs mismatches] differences (unique match [apply $g $lvs unique], property errors [apply $g $lvs property_errors], pins differing [apply $g $lvs pin_diff]) | [spec::limit_text latch_lvs] |" \
        "| Guard ring, Magic layer check | [apply $g $ring open_gates] of [apply $g $ring gates] gates outside a closed tap ring | [spec::limit_text latch_ring] |"
}

proc ds::corner_table {} {
    set out [list "| corner | FET | R | C | T (C) | VDD (V) | extraction |" "|---|---|---|---|---|---|---|"]
    foreach c [spec::corner_names [flow::opt kit]] {
        set d [spec::corner_of [flow::opt kit] $c]
        lappend out "| $c | [dict get $d -fet][expr {[dict get $d -mismatch] ? " + mismatch" : ""}] | [dict get $d -res] | [dict get $d -cap] | [dict get $d -temp] | [dict get $d -vdd] | [dict get $d -rc]: [kit::extract_style [dict get $d -rc]] |"
    }
    return $out
}

flow::main {
    flow::setup $argv [dict create out [file join $flow::top reports] png 1]
    set kit [flow::opt kit]; set block [flow::opt block]
    source [file join $flow::top benches $block bench.tcl]
    set out [file normalize [flow::opt out]]
    file mkdir $out
    set name $block-$kit
    set png $name-layout.png
    if {[flow::opt png]} {
        set plot::workdir [flow::dir datasheet]
        ds::decision_plot [file join $out $name-decision.png]
        ds::offset_plot [file join $out $name-offset.png]
        flow::run [flow::dir layout] png.log klayout -zz -r [file join $flow::top flow layout_png.py] \
            -rd gds=[file join [flow::dir layout] $block.gds] -rd png=[file join $out $png] -rd cell=$block \
            -rd lyp=[kit::get klayout_lyp]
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
    lappend md "## Sign-off" ""
    lappend md {*}[ds::signoff_table] ""
    lappend md "## Corners" ""
    lappend md {*}[ds::corner_table] ""
    lappend md "## Devices" ""
    lappend md "| device | model | W (um) | L (um) | D | G | S | B |" "|---|---|---|---|---|---|---|---|" {*}[ds::devices] ""
    set lay [ds::results layout]
    lappend md "## Layout" ""
    if {[dict exists $lay width_um]} {
        lappend md "Cell [dict get $lay width_um] x [dict get $lay height_um] um ([dict get $lay area_um2] um2), drawn by `layout/$kit/$block.tcl`." ""
    }
    lappend md "!\[layout\]($png)" ""
    flow::spit [file join $out $name.md] [join $md \n]
    puts [join [concat [ds::figure_table pvt] [lrange [ds::figure_table mc] 2 end]] \n]
    puts "datasheet: [file join $out $name.md]"
}
