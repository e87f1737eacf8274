# flow/mc.tcl -- mismatch Monte Carlo of the block's MC bench.
#   tclsh flow/mc.tcl -kit sky130 -block latch -view sch|pex -runs 30 [-jobs N] [-mode ramp|bisect] [-corner c]
# -corner defaults to the kit's mismatch corner; a PVT corner (no mismatch)
# with -runs 1 gives the systematic offset of a netlist.
# Sample i always uses seed (mc_seed + i), so the result does not depend on
# how the runs are spread over workers. Writes
# build/<kit>/<block>/mc/<view>/<mode>/n<runs>/results.tcl and samples.tcl.
# -runs 0 runs nothing and writes n0/results.tcl saying so (runs 0,
# skipped 1): a run folder that leaves a Monte Carlo out on purpose (CI's
# MCRUNS_PEX=0) names it, and the check judges that point on the committed
# datasheet; a Monte Carlo with no result file at all is unmeasured.

source [file join [file dirname [info script]] lib.tcl]
namespace eval mc {}

proc mc::stats {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v-$mean)**2}] }
    set sigma [expr {$n > 1 ? sqrt($ss/($n-1)) : 0.0}]
    return [list $mean $sigma]
}

flow::main {
    flow::setup $argv {view sch runs 30 jobs 2 mode ramp corner {} form full}
    source [file join $flow::top benches [flow::opt block] bench.tcl]
    set view [flow::opt view]; set mode [flow::opt mode]
    set runs [flow::opt runs]; set n [expr {min([flow::opt jobs], $runs)}]
    set corner [flow::opt corner]
    if {$corner eq ""} { set corner [flow::mc_corner] }
    flow::bench_inputs $view [list $corner]
    set top [flow::dir mc $view $mode n$runs]
    if {$corner ne [flow::mc_corner]} { set top [flow::dir mc $view $mode $corner n$runs] }
    if {![string is integer -strict $runs] || $runs < 0} { error "mc: -runs $runs is not a count" }
    if {$runs == 0} {
        file delete -force {*}[glob -nocomplain -directory $top *]
        flow::write_results [file join $top results.tcl] [dict create runs 0 skipped 1]
        puts "mc $view $mode n0: no runs asked (skipped 1)"
        exit 0
    }
    set jobs {}; set logs {}
    for {set w 0} {$w < $n} {incr w} {
        set first [expr {$w*$runs/$n}]; set last [expr {($w+1)*$runs/$n}]
        set dir [file join $top w$w]
        file delete -force $dir; file mkdir $dir
        set ctl [bench::mc_deck $view $corner $dir $first $last $mode]
        set job [expr {[llength [info commands bench::job]] ? [bench::job $ctl] : [flow::ngspice_job $ctl 0]}]
        lappend jobs $job
        lappend logs [file join $dir [lindex $job 1]]
    }
    flow::parallel $n $jobs
    set samples [dict create]
    foreach log $logs {
        set samples [dict merge $samples [bench::mc_samples [flow::slurp $log] $mode]]
    }
    set fig [bench::mc_figure]
    if {[dict size $samples] != $runs} {
        set r [dict create ${fig}_mean fail ${fig}_sigma fail runs [dict size $samples]]
    } else {
        set values {}
        foreach k [lsort -integer [dict keys $samples]] { lappend values [dict get $samples $k] }
        lassign [mc::stats $values] mean sigma
        set r [dict create ${fig}_mean $mean ${fig}_sigma $sigma runs $runs seed [bench::c mc_seed] \
                   saturated [bench::mc_saturated $values]]
    }
    # Figures a bench derives from the same runs besides the one it
    # samples (bench::mc_extra, given the workers' logs in sample order).
    if {[llength [info commands bench::mc_extra]]} {
        set r [dict merge $r [bench::mc_extra [lmap log $logs { flow::slurp $log }] $mode $runs]]
    }
    flow::write_results [file join $top results.tcl] $r
    flow::write_results [file join $top samples.tcl] $samples 0
    puts "mc $view $mode n$runs: $r"
}
