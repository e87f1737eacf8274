# hand/latch.tcl -- hand analysis of the comparator latch: first-order
# estimates of the figures whose limits depend on device sizes, beside the
# limits. Sizes are read from the schematic's netlist, kit facts from the
# adapter, conditions from the bench. Sourced by flow/hand.tcl.

# W and L (um) of each device of the LVS netlist, by name without the X.
proc hand::sizes {lvs} {
    set d [dict create]
    foreach dev [flow::devices $lvs] {
        dict set d [dict get $dev dev] [list [dict get $dev w] [dict get $dev l]]
    }
    if {[dict size $d] == 0} { error "no devices read from $lvs" }
    return $d
}

# Pelgrom term of a matched pair (sigma of the Vth difference, V) and the
# model's multiplier of it: sqrt(2) * avt * factor / sqrt(W*L).
proc hand::pair_sigma {sz dev type} {
    lassign [dict get $sz $dev] w l
    set avt [kit::get avt_$type]
    set f [kit::avt_factor $type $w $l]
    dict create dev $dev type $type w $w l $l avt $avt factor $f \
        sigma [expr {sqrt(2)*$avt*$f/sqrt($w*$l)}]
}

# ---- cross-pair dividers, measured (benches/latch/xsens.cir, xsens.ctl) ----
# A DC source vs in series with the gate of one device of a cross-coupled
# pair moves the input trip point by vs/divider; the trip point is found by
# bisection with DC inputs at the kit's nominal corner, for -vs and +vs.
namespace eval hand {
    variable xs_vs 10e-3
    variable xs_span 40e-3
}

# The PVT corner the mismatch Monte Carlo runs at, without mismatch: the
# one with the mismatch corner's FET corner, temperature and supply.
proc hand::nominal_corner {} {
    set mc [spec::corner_of [flow::opt kit] [flow::mc_corner]]
    foreach c [flow::pvt_corners] {
        set d [spec::corner_of [flow::opt kit] $c]
        if {[dict get $d -fet] eq [dict get $mc -fet] && [dict get $d -temp] == [dict get $mc -temp]
            && [dict get $d -vdd] == [dict get $mc -vdd]} { return $c }
    }
    error "no PVT corner matches the mismatch corner [flow::mc_corner]"
}

# A copy of the schematic's netlist with the gate of one device brought out
# as an extra pin xg of the block; returns the gate's net in the original.
proc hand::xs_netlist {src dst dev} {
    set text [regsub -all {\n\+} [flow::slurp $src] " "]
    set out {}; set gate ""
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] [flow::opt block]]} {
            set i [lsearch -glob $w *=*]
            set line [expr {$i < 0 ? "$line xg" : [join [linsert $w $i xg]]}]
        } elseif {[string equal -nocase [lindex $w 0] X$dev]} {
            set gate [lindex $w 2]
            set line [join [lreplace $w 2 2 xg]]
        }
        lappend out $line
    }
    if {$gate eq ""} { error "no device X$dev in $src" }
    flow::spit $dst [join $out \n]
    return $gate
}

# Writes the circuit and control file of one device's run; returns the
# control file.
proc hand::xs_deck {dev dir corner} {
    variable xs_vs
    variable xs_span
    set src [file join [flow::dir netlist] [flow::opt block].spice]
    if {![file exists $src]} { error "no netlist $src: run make netlist first" }
    set dut [file join $dir [flow::opt block]_xg.spice]
    set gate [hand::xs_netlist $src $dut $dev]
    set T [bench::c ramp_tclk]
    set f [dict create TITLE "sch $corner, series source at the gate of $dev" DEVICE $dev GATE $gate \
        MODELS [flow::corner_lines $corner] DUT $dut INST [flow::instance Xdut $dut] \
        TEMP [flow::corner_value $corner temp] VDD [flow::corner_value $corner vdd] VCM [bench::c vcm] \
        TCLK $T TRF [bench::c trf] CLOAD [bench::c cload] CIRCUIT [file join $dir xsens.cir] \
        VS $xs_vs SPAN $xs_span STEPS [bench::c bisect_steps] TSTEP [bench::c tstep] TSTOP $T \
        TE0 [expr {$T-50e-12}]]
    flow::spit [file join $dir xsens.cir] [flow::render [bench::template xsens.cir] $f]
    set ctl [file join $dir xsens.ctl]
    flow::spit $ctl [flow::render [bench::template xsens.ctl] $f]
    return $ctl
}

# Runs at a time: the make's JOBS when given (the tests give 1), at most 2.
proc hand::xs_jobs {} {
    set n 2
    if {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)] && $::env(JOBS) > 0} {
        set n [expr {min($n, $::env(JOBS))}]
    }
    return $n
}

# Measures the divider of each device named (e.g. M3 M5); returns a dict
# dev -> {divider d trip_minus t trip_plus t corner c}, and writes it to
# hand/xsens/results.tcl. A trip point at the end of the bisection range,
# or a missing one, is an error: no estimate rests on a failed measurement.
proc hand::xs_dividers {devs} {
    variable xs_vs
    variable xs_span
    set corner [hand::nominal_corner]
    set jobs {}; set logs {}
    foreach dev $devs {
        set dir [file join [flow::dir hand xsens] $dev]
        file delete -force $dir; file mkdir $dir
        set job [flow::ngspice_job [hand::xs_deck $dev $dir $corner] 0]
        lappend jobs $job
        dict set logs $dev [file join $dir [lindex $job 1]]
    }
    flow::parallel [hand::xs_jobs] $jobs
    set out [dict create]; set res [dict create vs $xs_vs corner $corner]
    foreach dev $devs {
        set log [flow::slurp [dict get $logs $dev]]
        set trip [dict create]
        foreach {- vs lo hi} [regexp -all -inline -line {^TRIP\s+(\S+)\s+(\S+)\s+(\S+)} $log] {
            if {abs($lo) >= $xs_span || abs($hi) >= $xs_span} {
                error "$dev: trip point beyond +-[expr {$xs_span*1e3}] mV at vs = $vs (see [dict get $logs $dev])"
            }
            dict set trip [expr {$vs > 0 ? "plus" : "minus"}] [expr {($lo+$hi)/2.0}]
        }
        if {[dict size $trip] != 2} { error "$dev: no trip points in [dict get $logs $dev]" }
        set shift [expr {[dict get $trip plus] - [dict get $trip minus]}]
        if {$shift == 0} { error "$dev: the series source did not move the trip point" }
        set d [expr {abs(2*$xs_vs/$shift)}]
        dict set out $dev [dict create divider $d trip_minus [dict get $trip minus] \
                               trip_plus [dict get $trip plus] corner $corner]
        dict set res divider_$dev $d
        dict set res trip_minus_$dev [dict get $trip minus]
        dict set res trip_plus_$dev [dict get $trip plus]
    }
    flow::write_results [file join [flow::dir hand xsens] results.tcl] $res
    return $out
}

# Input-referred offset sigma: the input pair's Pelgrom term, plus each
# cross-coupled pair's divided by its measured divider (the input trip
# point moves by 1/divider of a Vth step of one of its devices). Pelgrom
# terms carry the model's W/L factor (kit::avt_factor).
proc hand::offset_sigma {sz} {
    set p1 [hand::pair_sigma $sz M1 nmos]
    set p3 [hand::pair_sigma $sz M3 nmos]
    set p5 [hand::pair_sigma $sz M5 pmos]
    set dv [hand::xs_dividers {M3 M5}]
    dict set p3 divider [dict get $dv M3 divider]
    dict set p5 divider [dict get $dv M5 divider]
    set sig [expr {sqrt([dict get $p1 sigma]**2 + ([dict get $p3 sigma]/[dict get $p3 divider])**2
                        + ([dict get $p5 sigma]/[dict get $p5 divider])**2)}]
    list $sig $p1 $p3 $p5 [dict get $dv M3 corner]
}

# First-order capacitances (F) from the LVS netlist's devices (flow::devices
# dicts): a junction is its bottom area only (W times the source/drain
# extent the symbols assume), a gate is Cox W L.
proc hand::is_pmos {d} { string equal -nocase [dict get $d model] [kit::get pmos] }
proc hand::cj_of {d} {
    set cj [kit::get [expr {[hand::is_pmos $d] ? "cj_p" : "cj_n"}]]
    expr {$cj * [dict get $d w]*1e-6 * [kit::get diff_len_um]*1e-6}
}
proc hand::cgate_of {d} {
    expr {3.9*8.854e-12/[kit::get tox] * [dict get $d w]*1e-6 * [dict get $d l]*1e-6}
}
# What a net carries: every drain or source junction on it, every gate on it.
proc hand::net_cap {devs net} {
    set c 0.0
    foreach d $devs {
        foreach t {d s} { if {[dict get $d $t] eq $net} { set c [expr {$c + [hand::cj_of $d]}] } }
        if {[dict get $d g] eq $net} { set c [expr {$c + [hand::cgate_of $d]}] }
    }
    return $c
}
# Does a clocked device reset the net to vdd (an internal-node reset)?
proc hand::has_reset {devs net} {
    foreach d $devs {
        if {[dict get $d g] eq "clk" && [hand::is_pmos $d]
            && [lsort [list [dict get $d d] [dict get $d s]]] eq [lsort [list $net vdd]]} { return 1 }
    }
    return 0
}

# Energy floor per decision at a supply, what the decide bench counts, to
# first order: one output (the load, its own drains, the gates it drives)
# swings the full supply; both internal nodes fall to 0 each decision and
# are recharged to the supply when they have reset devices of their own
# (without them they recharge through M3/M4 to about a threshold below it,
# which no kit fact here gives: not counted); the clock driver charges every
# gate on clk. Not counted (measured instead, see the energy report): the
# input pair's inversion charge, the winning output's dip and the crowbar
# current while the pair regenerates, and wiring.
proc hand::energy_floor {devs vdd cload} {
    set co [hand::net_cap $devs outn]
    set cx [hand::net_cap $devs xn]
    set reset [expr {[hand::has_reset $devs xn] && [hand::has_reset $devs xp]}]
    set cxn [expr {$reset ? [hand::net_cap $devs xn] + [hand::net_cap $devs xp] : 0.0}]
    set cclk 0.0
    foreach d $devs { if {[dict get $d g] eq "clk"} { set cclk [expr {$cclk + [hand::cgate_of $d]}] } }
    list [expr {$vdd**2 * ($cload + $co + $cxn + $cclk)}] $cx $co [expr {$vdd**2 * $cload}] $cclk $reset
}

proc hand::latch_table {} {
    set lvs [file join [flow::dir netlist] latch_lvs.spice]
    set sz [hand::sizes $lvs]
    set devs [flow::devices $lvs]
    set cload [bench::c cload]
    set rows {}
    lassign [hand::offset_sigma $sz] sig p1 p3 p5 corner
    set term {{what p} {
        format "%s %.3f mV (%s %g/%g, avt %.3f mV*um x factor %.3f)" $what [expr {[dict get $p sigma]*1e3}] \
            [dict get $p dev] [dict get $p w] [dict get $p l] [expr {[dict get $p avt]*1e3}] [dict get $p factor]
    }}
    set basis "[apply $term {input pair} $p1]"
    foreach {what p} [list {cross NMOS} $p3 {cross PMOS} $p5] {
        append basis [format "; %s / divider %.2f measured at %s" [apply $term $what $p] [dict get $p divider] $corner]
    }
    lappend rows [list latch_offset_sigma $sig $basis]
    foreach corner [flow::pvt_corners] {
        set vdd [flow::corner_value $corner vdd]
        lassign [hand::energy_floor $devs $vdd $cload] e cx co eload cclk reset
        lappend rows [list latch_energy $e [format "%s %.2f V: floor, load alone %.1f fJ, Co %.2f fF, Cx %.2f fF%s, clk gates %.2f fF" \
            $corner $vdd [expr {$eload*1e15}] [expr {$co*1e15}] [expr {$cx*1e15}] \
            [expr {$reset ? "" : " (not counted: no reset of its own)"}] [expr {$cclk*1e15}]]]
    }
    return $rows
}
