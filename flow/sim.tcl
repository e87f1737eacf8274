# flow/sim.tcl -- the block's PVT bench at every PVT corner of the kit.
#   tclsh flow/sim.tcl -kit sky130 -block latch -view sch|pex [-jobs N] [-form full|short] [-corners list]
# -form is handed to the bench (flow::opt form); a bench without a short
# form ignores it. -corners: the corners to run (default all; "nominal" is
# the kit's first); every other corner's results say only that it was
# skipped (the check then judges that point on the committed datasheet,
# as it does the short form's sweeps: CI's comparator extraction).
# Writes build/<kit>/<block>/sim/<view>/<corner>/results.tcl.

source [file join [file dirname [info script]] lib.tcl]

flow::main {
    flow::setup $argv {view sch jobs 2 form full corners {}}
    source [file join $flow::top benches [flow::opt block] bench.tcl]
    set view [flow::opt view]
    flow::bench_inputs $view [flow::pvt_corners]
    set jobs {}
    set dirs {}
    set run [string map [list nominal [lindex [flow::pvt_corners] 0]] [flow::opt corners]]
    foreach corner [flow::pvt_corners] {
        set dir [flow::dir sim $view $corner]
        file delete -force {*}[glob -nocomplain -directory $dir *]
        if {[llength $run] && $corner ni $run} {
            set fig [dict create form [flow::opt form] skipped 1]
            flow::write_results [file join $dir results.tcl] $fig
            puts [format "%-4s %-3s %s" $view $corner $fig]
            continue
        }
        set deck [bench::pvt_deck $view $corner $dir]
        # A bench may run its deck its own way (bench::job), else ngspice -b.
        lappend jobs [expr {[llength [info commands bench::job]] ? [bench::job $deck] : [flow::ngspice_job $deck]}]
        dict set dirs $corner $dir
    }
    flow::parallel [flow::opt jobs] $jobs
    dict for {corner dir} $dirs {
        set fig [bench::pvt_figures $dir $corner]
        flow::write_results [file join $dir results.tcl] $fig
        puts [format "%-4s %-3s %s" $view $corner $fig]
    }
}
