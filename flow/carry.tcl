# flow/carry.tcl -- major-carry codes of the behavioural converter (issue 7,
# item 2): the input levels at which the code crosses each carry of a
# C-DAC bit, found by search on a DC input, before calibration (nominal
# correction) and after; written as the reference the transistor view is
# held to within 0.25 LSB.
#   tclsh flow/carry.tcl -kit sky130 -block adc [-form short|full]
#                        [-params file] [-ref file]
#                        [-cal cal::run|emulate|ideal] (bt::calibrate's method)
#
# A carry is a code transition c-1/c with c a multiple of 8 LSB, the
# smallest C-DAC weight: the bits of weight 8 .. 2048 that divide c
# change there, the largest of them names it (2048 at 2048; 1024 at 1024
# and 3072; 256 at the odd multiples of 256 ...): 511 carries.
#  - bit-true model (flow/bittrue.tcl): every carry, by the density
#    bench's search (a ramp brackets the first input that reaches code c,
#    bisection narrows it to 1e-5 LSB);
#  - ngspice behavioural view (the bench's own deck, its sine replaced by
#    DC levels, one a frame: flow/levels.tcl): the short list, a
#    multi-point search: each round puts 7 DC levels evenly in each
#    carry's bracket, all carries in one run, and keeps the step where the
#    code first reaches c (x8 a round, from 16 LSB to 0.0005 LSB in 5
#    rounds). Short: the carries of the top two bits (1024, 2048, 3072);
#    full: of the four calibrated bits (the 15 multiples of 256).
# The transfer searched is static: the parameter file with its kT/C and
# comparator noise set to 0 (ngspice simulates no device noise in a
# transistor-level transient either), calibrated the same way.
# Writes build/<kit>/adc/carry/<form>/results.tcl and reference.tcl (and
# reference_spice.tcl, the carries searched on ngspice only): one
# entry a carry, level in LSB above -vref and as the differential input
# in volts, the raw words either side, before and after calibration.
# The hold: the view simulated (benches/adc/beh.cir) against the bit-true
# levels of the same parameter file (-params), carry for carry, after
# calibration:
# hold_max the largest |difference|, hold_fail how many exceed 0.25 LSB;
# with -ref, the same against a reference file written before (ref_max,
# ref_fail), e.g. tests/cases/adc_carry_<kit>.tcl.

source [file join [file dirname [info script]] beh.tcl]
source [file join [file dirname [info script]] bittrue.tcl]
source [file join [file dirname [info script]] density.tcl]

namespace eval carry {
    variable forms {short {min_bit 1024} full {min_bit 256}}
    variable points 7
    variable bracket 8.0        ;# LSB each side of the ideal level to start
    variable tol 0.001          ;# LSB: stop when the bracket is narrower
    variable hold 0.25          ;# LSB: the transistor view's tolerance
}

# Carries: {code bit} for c = 8, 16, .. 4088, bit the largest power of two
# dividing c (at most 2048).
proc carry::list_all {bits} {
    set out {}
    for {set c 8} {$c < (1 << $bits)} {incr c 8} {
        set w 8
        while {$c % ($w * 2) == 0 && $w * 2 < (1 << $bits)} { set w [expr {$w * 2}] }
        lappend out [list $c $w]
    }
    return $out
}

# ngspice search of the codes cs (each c: the first level reaching c) on
# the parameter dict p, for each correction in corrs (a dict name ->
# weights): the searches of every correction and carry share each run
# (a raw word's code under each correction is known without another
# conversion, but the brackets differ). Returns a dict name -> {c level
# ...}, plus runs, conversions, secs.
# centres (optional, a dict name -> the bit-true model's levels of codes
# 1 .. 2^bits-1): each bracket starts about the bit-true level instead of
# the ideal one (a DAC whose weights carry a common gain, such as a
# C-DAC's top-plate parasitic, moves the transitions away from c by more
# than the bracket far from mid-scale).
proc carry::spice_search {p cs corrs dir tpl {centres {}}} {
    variable points; variable bracket; variable tol
    set bits [beh::c bits]
    set runs 0; set conv 0; set secs 0.0
    set keys {}
    set lo [dict create]; set hi [dict create]
    dict for {name corr} $corrs {
        foreach c $cs {
            lappend keys [list $name $c]
            set at [expr {[dict exists $centres $name] ? [lindex [dict get $centres $name] [expr {$c - 1}]] : $c}]
            dict set lo [list $name $c] [expr {$at - $bracket}]
            dict set hi [list $name $c] [expr {$at + $bracket}]
        }
    }
    # The brackets' ends must straddle: code(lo) < c <= code(hi).
    set us {}
    foreach k $keys { lappend us [dict get $lo $k] [dict get $hi $k] }
    set r [lv::run $p $us [file join $dir r0] "carry search: bracket ends" $tpl]
    incr runs; incr conv [llength $us]; set secs [expr {$secs + [dict get $r secs]}]
    foreach k $keys {a b} [dict get $r raws] {
        lassign $k name c
        set corr [dict get $corrs $name]
        set ca [dsp::code $a $corr $bits]; set cb [dsp::code $b $corr $bits]
        if {!($ca < $c && $cb >= $c)} { error "carry $c ($name): codes $ca, $cb at [dict get $lo $k], [dict get $hi $k] LSB do not straddle it" }
    }
    set round 0
    while {[dict get $hi [lindex $keys 0]] - [dict get $lo [lindex $keys 0]] > $tol} {
        incr round
        set us {}
        foreach k $keys {
            set a [dict get $lo $k]; set step [expr {([dict get $hi $k] - $a) / ($points + 1)}]
            for {set j 1} {$j <= $points} {incr j} { lappend us [expr {$a + $j * $step}] }
        }
        set r [lv::run $p $us [file join $dir r$round] "carry search: round $round" $tpl]
        incr runs; incr conv [llength $us]; set secs [expr {$secs + [dict get $r secs]}]
        set raws [dict get $r raws]
        set i 0
        foreach k $keys {
            lassign $k name c
            set corr [dict get $corrs $name]
            set nlo [dict get $lo $k]; set nhi [dict get $hi $k]
            for {set j 0} {$j < $points} {incr j} {
                set u [lindex $us [expr {$i + $j}]]
                if {[dsp::code [lindex $raws [expr {$i + $j}]] $corr $bits] >= $c} { set nhi $u; break } else { set nlo $u }
            }
            incr i $points
            dict set lo $k $nlo; dict set hi $k $nhi
        }
    }
    set out [dict create runs $runs conversions $conv secs $secs rounds $round]
    foreach k $keys {
        lassign $k name c
        dict lappend out $name $c [expr {([dict get $lo $k] + [dict get $hi $k]) / 2.0}]
    }
    return $out
}

# Every figure and the reference, for parameters p (noise is zeroed here).
proc carry::measure {p form dir tpl {method {}}} {
    variable forms; variable hold
    set t0 [clock milliseconds]
    dict set p cmp_noise 0; dict set p ktc_noise 0
    set bits [beh::c bits]
    set m [bt::model $p]
    set cal [bt::calibrate $p [file join $dir cal] $method]
    set corrs [dict create before [bt::nominal $p] after [dict get $cal corr_weights]]
    set all [carry::list_all $bits]
    # Bit-true: every transition, then the carries.
    set lv [dens::search $m $corrs]
    set min [dict get [dict get $forms $form] min_bit]
    set short [lmap cw $all { lassign $cw c w; if {$w < $min} continue; set c }]
    set sp [carry::spice_search $p $short $corrs [file join $dir spice] $tpl $lv]
    set lsb [beh::lsb $p]
    set ref [dict create]
    set dmax 0.0; set dwhere {}
    foreach cw $all {
        lassign $cw c w
        set e [dict create code $c bit $w]
        foreach name {before after} {
            set t [lindex [dict get $lv $name] [expr {$c - 1}]]
            set sfx [expr {$name eq "after" ? "" : "_before"}]
            dict set e level$sfx [format %.5f $t]
            dict set e vdiff$sfx [format %.9g [expr {$t * $lsb - [dict get $p vref]}]]
            if {$name eq "after"} {
                dict set e raw_below [bt::raw $m [expr {$t - 0.01}]]
                dict set e raw_above [bt::raw $m [expr {$t + 0.01}]]
            }
            if {$c in $short} {
                set ts [dict get [dict get $sp $name] $c]
                dict set e spice$sfx [format %.5f $ts]
                set d [expr {abs($ts - $t)}]
                if {$d > $dmax} { set dmax $d; set dwhere "$c $name" }
            }
        }
        dict set ref carry_$c $e
    }
    set mid [expr {1 << ($bits - 1)}]
    set f [dict create form $form carries [llength $all] carries_spice [llength $short] spice_codes $short \
               cal_method [dict get $cal method] wcal [dict get $cal wcal] corr_after [dict get $cal corr_weights] \
               corr_before [bt::nominal $p] \
               spice_bittrue_max $dmax spice_bittrue_where $dwhere \
               spice_runs [dict get $sp runs] spice_conversions [dict get $sp conversions] spice_secs [dict get $sp secs] \
               offset_mid [expr {$mid - [dict get [dict get $sp after] $mid]}] \
               offset_mid_before [expr {$mid - [dict get [dict get $sp before] $mid]}] \
               offset_mid_bittrue [expr {$mid - [lindex [dict get $lv after] [expr {$mid - 1}]]}] \
               offset [dict get [dens::search_figures [dict get $lv after] $bits] offset] \
               offset_before [dict get [dens::search_figures [dict get $lv before] $bits] offset] \
               hold $hold]
    # The carries' steps (level of c minus that of c-1, less 1 LSB) from the
    # bit-true levels: the DNL of code c-1, the number a carry is about.
    foreach name {before after} {
        set sfx [expr {$name eq "after" ? "" : "_before"}]
        set t [dict get $lv $name]
        set worst 0.0; set wc 0
        foreach cw $all {
            lassign $cw c w
            if {$w < $min} continue
            set d [expr {[lindex $t $c] - [lindex $t [expr {$c - 1}]] - 1.0}]
            if {abs($d) > abs($worst)} { set worst $d; set wc $c }
        }
        dict set f carry_dnl$sfx $worst
        dict set f carry_dnl_code$sfx $wc
    }
    # The hold: the simulated view against the bit-true levels.
    set sl [dict create]
    foreach {c v} [dict get $sp after] { dict set sl $c $v }
    set bl [dict create]
    foreach c $short { dict set bl $c [lindex [dict get $lv after] [expr {$c - 1}]] }
    lassign [carry::hold_check $sl $bl $hold] mx fails wc
    dict set f hold_max $mx; dict set f hold_fail $fails; dict set f hold_code $wc
    dict set f spice_levels $sl
    dict set f secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    list $f $ref
}

# The view's levels against reference levels: {max fails worst_code}.
# levels, ref: dicts code -> level (LSB).
proc carry::hold_check {levels ref hold} {
    set mx 0.0; set fails 0; set wc {}
    dict for {c v} $levels {
        if {![dict exists $ref $c]} { error "carry $c: not in the reference" }
        set d [expr {abs($v - [dict get $ref $c])}]
        if {$d > $mx} { set mx $d; set wc $c }
        if {$d > $hold} { incr fails }
    }
    list $mx $fails $wc
}
# A reference file's levels after calibration: code -> level.
proc carry::ref_levels {file} {
    set r [flow::read_results $file]
    if {![dict size $r]} { error "no carry reference $file" }
    set out [dict create]
    dict for {k v} $r { if {[string match carry_* $k]} { dict set out [dict get $v code] [dict get $v level] } }
    return $out
}

# Write the reference (every carry in ref; only those with an ngspice
# level when spice_only). The parameter file is named relative to the
# project when it is inside it.
proc carry::write_reference {file ref f p pfile {spice_only 0}} {
    set top [file normalize $flow::top]
    if {[string first $top/ $pfile] == 0} { set pfile [string range $pfile [string length $top/] end] }
    set lines [list "# Major-carry reference of the behavioural converter ([flow::opt kit]), written by flow/carry.tcl (form [dict get $f form])" \
        "# level: LSB above -vref at which the code first reaches the carry's code (static: noise 0); vdiff: the" \
        "# differential input in volts; spice: the same found on the ngspice behavioural view; _before: the" \
        "# nominal correction. The transistor view is held to these within 'hold' LSB." \
        [list kit [flow::opt kit]] [list params $pfile] [list hold [dict get $f hold]] \
        [list cal_method [dict get $f cal_method]] [list corr_weights [dict get $f corr_after]] \
        [list lsb [beh::lsb $p]] [list vref [dict get $p vref]]]
    dict for {k v} $ref {
        if {$spice_only && ![dict exists $v spice]} continue
        lappend lines [list $k $v]
    }
    flow::spit $file [join $lines \n]\n
}

proc carry::report {f ref} {
    puts [format "major carries, %s, form %s (%s calibration): %d carries on the bit-true model, %d on ngspice (%d runs, %d conversions, %.1f s)" \
              [flow::opt kit] [dict get $f form] [dict get $f cal_method] [dict get $f carries] [dict get $f carries_spice] \
              [dict get $f spice_runs] [dict get $f spice_conversions] [dict get $f spice_secs]]
    puts [format "  %-6s %-6s %-24s %-24s %s" code bit "before: bit-true / ngspice" "after: bit-true / ngspice" "raw below -> above (after)"]
    foreach c [dict get $f spice_codes] {
        set e [dict get $ref carry_$c]
        puts [format "  %-6d %-6d %10.4f / %-11.4f %10.4f / %-11.4f %s -> %s" $c [dict get $e bit] \
                  [dict get $e level_before] [dict get $e spice_before] [dict get $e level] [dict get $e spice] \
                  [dict get $e raw_below] [dict get $e raw_above]]
    }
    puts [format "  hold: largest |view - bit-true| %.4f LSB (%s), %d carries beyond %.2f LSB (after calibration; before and after %.4f)" \
              [dict get $f hold_max] [dict get $f hold_code] [dict get $f hold_fail] [dict get $f hold] [dict get $f spice_bittrue_max]]
    if {[dict exists $f ref_file]} {
        puts [format "  against %s: largest difference %.4f LSB (%s), %d beyond %.2f LSB" [dict get $f ref_file] \
                  [dict get $f ref_max] [dict get $f ref_code] [dict get $f ref_fail] [dict get $f hold]]
    }
    puts [format "  offset: best-fit line at 0 V (bit-true) %.4f LSB after, %.4f before; 2048 - T\[2048\] (ngspice) %.4f after, %.4f before (bit-true %.4f); worst carry step %.4f LSB at %d after, %.4f at %d before" \
              [dict get $f offset] [dict get $f offset_before] [dict get $f offset_mid] [dict get $f offset_mid_before] [dict get $f offset_mid_bittrue] \
              [dict get $f carry_dnl] [dict get $f carry_dnl_code] [dict get $f carry_dnl_before] [dict get $f carry_dnl_code_before]]
}

flow::main {
    flow::setup $argv {form short params {} ref {} cal {}}
    if {[flow::opt block] ne "adc"} { error "carry is the ADC's bench: BLOCK=adc" }
    source [file join $flow::top benches adc beh.tcl]
    set form [flow::opt form]
    if {![dict exists $carry::forms $form]} { error "unknown form '$form' (have: [dict keys $carry::forms])" }
    lassign [behflow::params_file [flow::opt params]] pfile pdesc
    set p [beh::params $pfile]
    if {[dict get $p kit] ne [flow::opt kit]} { error "parameter file $pfile is for kit [dict get $p kit], not [flow::opt kit]" }
    set tpl [file join $flow::top benches adc beh.cir]
    set dir [flow::dir carry $form]
    file delete -force {*}[glob -nocomplain -directory $dir *]
    set calf [file join $flow::top flow cal.tcl]
    flow::inputs [list $pfile $tpl [file join $flow::top benches adc beh.tcl] [file join $flow::top flow dsp.tcl] \
                      [file join $flow::top flow bittrue.tcl] [file join $flow::top flow levels.tcl] \
                      [file join $flow::top flow density.tcl] \
                      [file join $flow::top rtl sar.v] [file join $flow::top rtl sar_tb_log.v] \
                      {*}[expr {[file exists $calf] ? [list $calf] : {}}]]
    lassign [carry::measure $p $form $dir $tpl [flow::opt cal]] f ref
    dict set f params $pfile
    if {[flow::opt ref] ne ""} {
        set rf [file normalize [flow::opt ref]]
        lassign [carry::hold_check [dict get $f spice_levels] [carry::ref_levels $rf] $carry::hold] mx fails wc
        dict set f ref_file $rf; dict set f ref_max $mx; dict set f ref_fail $fails; dict set f ref_code $wc
    }
    flow::write_results [file join $dir results.tcl] $f
    carry::write_reference [file join $dir reference.tcl] $ref $f $p $pfile
    carry::write_reference [file join $dir reference_spice.tcl] $ref $f $p $pfile 1
    puts "  parameters: $pfile ($pdesc); reference [file join $dir reference.tcl]"
    carry::report $f $ref
}
