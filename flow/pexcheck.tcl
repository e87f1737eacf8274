# flow/pexcheck.tcl -- sanity of the R+C extraction the benches simulate.
#   tclsh flow/pexcheck.tcl -kit sky130 -block latch [-build dir]
# Per extraction corner and per signal net (every net of the schematic but
# the supplies):
#   1. match: the net's total capacitance in the R+C netlist (pex/<rc>/
#      <block>.spice, what postsim runs) against Magic's C-only extraction
#      of the same layout (<block>_c.spice); worst |rc - c| / c.
#   2. floor: the wiring capacitance of all signal nets together against
#      what the devices on them give on their own, worked out here from the
#      schematic's sizes and the kit's junction capacitance and oxide (not
#      from any extraction): routed nets hold at least a tenth of that
#      (measured 0.13 on the compact SG13G2 latch, 0.25-0.39 on SKY130; the
#      large input gates dominate the devices' share). A signal net with no
#      capacitance at all gives 0.
#      worst ratio over the RC corners.
# A netlist whose capacitors were removed fails both; halved, the match.
# Writes build/<kit>/<block>/pexcheck/results.tcl:
#   cap_match  worst relative difference      cap_floor  worst ratio
#   worst_net  where each was found           fail when a netlist is missing

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] pex.tcl]
namespace eval pexcheck {}

# Total capacitance (F) of each net (sub-nodes of extresist folded in; a
# subcell's inner nets by local name, pex::netkey).
proc pexcheck::net_caps {file} {
    set tot [dict create]
    foreach c [pex::caps $file] {
        lassign $c n a b v
        foreach x [lsort -unique [list [pex::netkey $a] [pex::netkey $b]]] {
            dict set tot $x [expr {[pex::dget $tot $x] + $v}]
        }
    }
    return $tot
}

# Capacitance the devices alone put on each net: a junction (bottom area
# W x diff_len) per drain or source, the oxide capacitance W*L per gate,
# times m; nets of the flattened schematic as pex::netkey names them.
proc pexcheck::device_caps {lvs} {
    set cox [expr {3.9*8.854e-12/[kit::get tox]}]
    set dl [expr {[kit::get diff_len_um]*1e-6}]
    set out [dict create]
    foreach device [flow::flat_devices $lvs] {
        dict with device {
            set type [expr {[string match -nocase *pfet* $model] || [string match -nocase *pmos* $model] ? "p" : "n"}]
            set cj [kit::get cj_$type]
            set wm [expr {$w*$m*1e-6}]
            foreach t [list $d $s] {
                set t [pex::netkey $t]
                dict set out $t [expr {[pex::dget $out $t] + $cj*$wm*$dl}]
            }
            set g [pex::netkey $g]
            dict set out $g [expr {[pex::dget $out $g] + $cox*$wm*$l*1e-6}]
        }
    }
    return $out
}

flow::main {
    flow::setup $argv
    set block [flow::opt block]
    set dir [flow::dir pexcheck]
    file delete -force [file join $dir results.tcl]
    set lvs [file join [flow::dir netlist] ${block}_lvs.spice]
    set files [list $lvs]
    foreach rc [pex::corners [flow::opt kit]] {
        lappend files [file join [flow::dir pex $rc] $block.spice] [file join [flow::dir pex $rc] ${block}_c.spice]
    }
    flow::inputs $files [list [file join [flow::dir pex] results.tcl]]
    foreach f $files {
        if {![file exists $f]} {
            flow::write_results [file join $dir results.tcl] [dict create cap_match fail cap_floor fail]
            error "pexcheck: no $f (run the pex step)"
        }
    }
    set supplies {vdd vss}
    set devcap [pexcheck::device_caps $lvs]
    set nets [lsort [lmap n [dict keys $devcap] { if {$n in $supplies} continue; set n }]]
    # A block without transistors (the C-DAC: capacitors only) has no
    # device capacitance to hold its wiring against: its signal nets are its
    # pins but the supplies, and only the match is judged (its rows have no
    # floor; its weights are the benches' figures).
    set mos [llength $nets]
    if {!$mos} {
        set nets [lsort [lmap n [flow::subckt_pins $lvs $block] { if {$n in $supplies} continue; set n }]]
        foreach n $nets { dict set devcap $n 0.0 }
        if {![llength $nets]} { error "pexcheck: $lvs has neither transistors nor signal pins" }
    }
    set match 0.0; set floor inf; set wm ""; set wf ""
    set devsum 0.0
    foreach n $nets { set devsum [expr {$devsum + [dict get $devcap $n]}] }
    foreach rc [pex::corners [flow::opt kit]] {
        set a [pexcheck::net_caps [file join [flow::dir pex $rc] $block.spice]]
        set b [pexcheck::net_caps [file join [flow::dir pex $rc] ${block}_c.spice]]
        set wiring 0.0; set empty {}
        foreach n $nets {
            set ca [pex::dget $a $n]; set cb [pex::dget $b $n]; set cd [dict get $devcap $n]
            set dev [expr {$cb > 0 ? abs($ca - $cb)/$cb : ($ca > 0 ? 1.0 : 0.0)}]
            set rat [expr {$cd > 0 ? $ca / $cd : 0.0}]
            puts [format "pexcheck: %-4s %-5s rc %7.3f fF  c-only %7.3f fF  devices %7.3f fF  diff %5.1f %%  rc/devices %.2f" \
                      $rc $n [expr {$ca*1e15}] [expr {$cb*1e15}] [expr {$cd*1e15}] [expr {100*$dev}] $rat]
            if {$dev > $match} { set match $dev; set wm "$rc $n" }
            set wiring [expr {$wiring + $ca}]
            if {$ca <= 0} { lappend empty $n }
        }
        set rat [expr {[llength $empty] || !$mos ? 0.0 : $wiring / $devsum}]
        puts [format "pexcheck: %-4s signal nets: wiring %.3f fF, devices %.3f fF, ratio %.3f%s" $rc \
                  [expr {$wiring*1e15}] [expr {$devsum*1e15}] $rat [expr {[llength $empty] ? " (no capacitance on $empty)" : ""}]]
        if {$rat < $floor} { set floor $rat; set wf $rc }
    }
    set res [dict create cap_match $match match_net $wm nets $nets]
    if {$mos} { dict set res cap_floor $floor; dict set res floor_net $wf }
    flow::write_results [file join $dir results.tcl] $res
    puts "pexcheck: worst match [format %.2f [expr {100*$match}]] % ($wm)[expr {$mos ? ", worst floor ratio [format %.2f $floor] ($wf)" : ", no transistor: no floor"}]"
}
