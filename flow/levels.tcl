# flow/levels.tcl -- the behavioural converter in ngspice at given DC input
# levels: one level a frame (a staircase), so each conversion sees a known
# input. The deck is the behavioural bench's own template
# (benches/adc/beh.cir, or a replacement such as the transistor view's)
# with its two sine sources replaced by staircases; everything else, the
# SAR logic through d_cosim included, is the bench's (benches/adc/beh.tcl).
# Used by the code-density window, the major-carry search and the proof
# that the bit-true model (flow/bittrue.tcl) decides as this view does.
#
# Each frame's level is set half-way through its tracking phase (a 1 ns
# step) and held to the next frame's: the track/hold (1 ps) settles on it
# long before the sampling instant at the end of tracking.

namespace eval lv {
    variable step 1e-9
}

# Input level u (LSB above the range's bottom) -> the differential pair.
proc lv::pair {p u} {
    set vd [expr {$u * [beh::lsb $p] - [dict get $p vref]}]
    list [expr {[dict get $p vcm] + $vd / 2}] [expr {[dict get $p vcm] - $vd / 2}]
}

# PWL points of both sources for the levels us.
proc lv::pwl {p us} {
    variable step
    set t [beh::timing $p]
    set T [dict get $t T]
    set tc [expr {[dict get $t tstrack] / 2.0}]
    set ptsp {}; set ptsn {}
    set m 0
    foreach u $us {
        lassign [lv::pair $p $u] vp vn
        if {$m == 0} {
            lappend ptsp 0 [format %.15g $vp]; lappend ptsn 0 [format %.15g $vn]
        } else {
            set t1 [expr {$m * $T + $tc + $step / 2}]
            lappend ptsp [format %.15g $t1] [format %.15g $vp]; lappend ptsn [format %.15g $t1] [format %.15g $vn]
        }
        if {$m < [llength $us] - 1} {
            set t0 [expr {($m + 1) * $T + $tc - $step / 2}]
            lappend ptsp [format %.15g $t0] [format %.15g $vp]; lappend ptsn [format %.15g $t0] [format %.15g $vn]
        }
        incr m
    }
    list $ptsp $ptsn
}

# Eight numbers a continuation line.
proc lv::wrap {pts} {
    set lines {}
    for {set i 0} {$i < [llength $pts]} {incr i 8} { lappend lines "+ [join [lrange $pts $i [expr {$i + 7}]]]" }
    join $lines \n
}

# The template text with the sine sources replaced. The bench's input
# lines are "Vip inp0 0 ..." and "Vin inn 0 ...": exactly one each.
proc lv::template {tpl p us} {
    lassign [lv::pwl $p $us] pp pn
    set text [flow::slurp $tpl]
    set out {}
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(Vip|Vin)\s+(\S+)\s+0\s} $line -> name node]} {
            lappend found [string tolower $name]
            set pts [expr {[string tolower $name] eq "vip" ? $pp : $pn}]
            lappend out "* (flow/levels.tcl: the input is a staircase of DC levels, one a frame)" "$name $node 0 pwl(" [lv::wrap $pts] "+ )"
        } else {
            lappend out $line
        }
    }
    if {[lsort $found] ne {vin vip}} { error "$tpl: want one 'Vip <node> 0' and one 'Vin <node> 0' input line, found: $found" }
    join $out \n
}

# Run the view on the levels us in dir (emptied first); returns a dict:
# raws (cycle 0 first, one a level), secs, log, deck.
proc lv::run {p us dir title {tpl {}}} {
    if {$tpl eq ""} { set tpl [file join $flow::top benches adc beh.cir] }
    file mkdir $dir
    file delete -force {*}[glob -nocomplain -directory $dir *] [file join $dir .spiceinit]
    set n [llength $us]
    set t [file join $dir levels_tpl.cir]
    flow::spit $t [lv::template $tpl $p $us]
    set deck [beh::deck $dir $t $p $n $title]
    lassign [beh::simulate $deck] log secs
    set raws [beh::raws $dir $n]
    dict create raws $raws secs $secs log $log deck $deck
}
