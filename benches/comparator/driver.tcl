# benches/comparator/driver.tcl -- runs one comparator job: ngspice in pipe
# mode, driven from Tcl.
#   tclsh driver.tcl DECK
# DECK (written by bench.tcl) is a dict: mode pvt|ramp|bisect, the
# circuit files, and the numbers the searches use. The benches whose
# analysis is fixed (decide, recovery, kick, noise) are ngspice decks with
# their own .control; they are sourced and their output passed through. The
# adaptive ones are here, in Tcl, one decision a transient run:
#   trim   the trip point of every trim code (bisection) at a PVT corner;
#   ramp   per mismatch sample: the offset by a staircase input, then the
#          foreground trim search the SAR's trim mode will do (find the
#          code whose trip point lies nearest zero), and on sample 0 the
#          trim's reach;
#   bisect per mismatch sample: the offset by bisection (cross-check).
# In pvt mode the trim sweep runs first; decide and recovery then take its
# code-0 trip point as the centre of their inputs (VOS, see with_vos).
# Lines printed: TRIM code trip, VOS trip, SAMPLE s offset [code residual],
# REACH s trip(lo) trip(0) trip(hi) (the ends of the codes), all trip
# points and offsets in LSB.
# Sample i uses seed (seed + i).

set deck [lindex $argv 0]
set f [open $deck]; set D [read $f]; close $f
proc D {k} { dict get $::D $k }

# ---- ngspice in pipe mode ----
set sp [open "|ngspice -p 2>@1" r+]
fconfigure $sp -buffering line -blocking 1 -translation auto
set marker 0
# Send one command; return its output lines (passed through to the log).
proc sp {cmd {quiet 0}} {
    global sp marker
    incr marker
    puts $sp $cmd
    puts $sp "echo @@done$marker@@"
    set out {}
    while {1} {
        if {[gets $sp line] < 0} { error "ngspice ended during: $cmd" }
        if {[string match "*@@done$marker@@*" $line] && ![string match "*echo*" $line]} break
        if {[regexp {^ngspice \d+ ->} $line]} continue
        lappend out $line
        if {!$quiet} { puts $line }
    }
    return $out
}
proc value {lines name} {
    foreach l $lines {
        if {[regexp "^$name\\s*=\\s*(\[-+0-9.eE\]+)" $l -> v]} { return $v }
    }
    return ""
}

# ---- one decision ----
set vdd [D vdd]
set lsb [D lsb]
# Trim code -16..15: the offset-binary word trim4..trim0 = code + trim_mid
# (16: code 0 is the reset word 10000), as bench::trim_bits maps it.
proc set_code {code} {
    set w [expr {$code + [D trim_mid]}]
    if {$w < 0 || $w > 31} { error "trim code $code outside the 5-bit word" }
    foreach k {0 1 2 3 4} {
        sp "alter vt$k dc = [expr {(($w >> $k) & 1) * $::vdd}]" 1
    }
}
set ndec 0
# The inputs: Vcm +- v/2 for a differential PWL {t v t v ...} (volts).
proc set_inputs {pwl} {
    set p {}; set n {}
    foreach {t v} $pwl {
        lappend p $t [expr {[D vcm] + $v/2.0}]
        lappend n $t [expr {[D vcm] - $v/2.0}]
    }
    sp "alter @vp\[pwl\] = \[ [join $p] \]" 1
    sp "alter @vn\[pwl\] = \[ [join $n] \]" 1
}
# Decide at a differential input x (LSB) with the code set: 1 if dout wins.
proc decide {x} {
    incr ::ndec
    set_inputs [list 0 [expr {$x * $::lsb}]]
    set out [sp "tran [D tstep] [D tstop] 0 [D tmax]" 1]
    set r [sp "meas tran vdp find v(dout) at=[D tread]" 1]
    set s [sp "meas tran vdn find v(doutb) at=[D tread]" 1]
    set p [value $r vdp]; set n [value $s vdn]
    sp "destroy all" 1
    if {$p eq "" || $n eq ""} { error "no decision read (tran: [join [lrange $out end-3 end] { | }])" }
    expr {$p > $n}
}
# Trip point (LSB) of the code set, by bisection in [lo, hi]: the middle of
# the last interval. A trip point outside the interval comes out at its edge.
proc trip {lo hi steps} {
    for {set i 0} {$i < $steps} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[decide $mid]} { set hi $mid } else { set lo $mid }
    }
    expr {($lo + $hi) / 2.0}
}

# ---- the trim sweep (PVT) ----
# The trip point (LSB) at code 0, the trip circuit loaded.
proc trip0 {} {
    sp "source [D circuit]" 1
    set_code 0
    set t0 [trip [expr {-[D trip_span]}] [D trip_span] [D trip_steps]]
    puts [format "TRIM 0 %.5f" $t0]
    return $t0
}
# A copy of a deck with its trip-point parameter (.param vos=0) set to t0
# LSB: the decisions it times are then 0.5 LSB either side of the trip point.
proc with_vos {cir t0} {
    set f [open $cir]; set text [read $f]; close $f
    set v [format %.6e [expr {$t0 * $::lsb}]]
    if {[regsub -line {^\.param vos=0$} $text ".param vos=$v" text] != 1} { error "driver: no '.param vos=0' line in $cir" }
    set out [file rootname $cir].vos.cir
    set f [open $out w]; puts -nonewline $f $text; close $f
    puts [format "VOS %.5f" $t0]
    return $out
}
# Every code's trip point (codes lo..hi); returns the code-0 one.
proc trim_sweep {} {
    set t0 [trip0]
    lassign [D codes] lo hi
    set w [D trim_window]
    foreach dir {1 -1} end [list $hi $lo] {
        set prev $t0
        for {set c $dir} {$dir > 0 ? $c <= $end : $c >= $end} {incr c $dir} {
            set_code $c
            if {$dir > 0} { set t [trip $prev [expr {$prev + $w}] [D trim_steps]] } \
            else { set t [trip [expr {$prev - $w}] $prev [D trim_steps]] }
            puts [format "TRIM %d %.5f" $c $t]
            set prev $t
        }
    }
    return $t0
}

# ---- Monte Carlo ----
proc redraw {s} {
    sp "setseed [expr {[D seed] + $s}]" 1
    sp [D redraw] 1
}
# Offset by the staircase: level k (LSB) applied from the middle of the
# reset before rising edge k; the first positive decision puts the trip
# point between levels k-1 and k. Beyond the first or last level: the
# span's end (saturated).
proc ramp_offset {} {
    set_code 0
    set_inputs [D ramp_pwl]
    sp "tran [D tstep] [D ramp_tstop] 0 [D tmax]" 1
    set levels [D ramp_levels]
    set first -1
    set k 0
    foreach t [D ramp_reads] {
        set p [value [sp "meas tran vdp find v(dout) at=$t" 1] vdp]
        set n [value [sp "meas tran vdn find v(doutb) at=$t" 1] vdn]
        if {$p eq "" || $n eq ""} { error "ramp decision $k not read" }
        if {$p > $n} { set first $k; break }
        incr k
    }
    sp "destroy all" 1
    set_inputs {0 0}
    incr ::ndec [llength $levels]
    if {$first == 0} { return [expr {-[D ramp_span]}] }
    if {$first < 0} { return [D ramp_span] }
    expr {([lindex $levels [expr {$first - 1}]] + [lindex $levels $first]) / 2.0}
}
# The SAR's trim mode: with the inputs shorted, find the code c where the
# decision changes (trip(c) < 0 <= trip(c+1)) by binary search over the
# codes; then measure the trip points of c and c+1 and keep the code whose
# trip point is nearer zero. Codes stop at the ends of the word: an offset
# beyond the trim's reach keeps the end code and its (large) residual.
proc trim_search {} {
    lassign [D search_codes] lo hi
    set_code $hi
    if {[decide 0]} {
        return [list $hi [trip -[D trip_span] 0 [D trip_steps]]]
    }
    set_code $lo
    if {![decide 0]} {
        return [list $lo [trip 0 [D trip_span] [D trip_steps]]]
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        set_code $mid
        if {[decide 0]} { set lo $mid } else { set hi $mid }
    }
    set w [D search_window]
    set_code $lo
    set tlo [trip -$w 0 [D search_steps]]
    set_code $hi
    set thi [trip 0 $w [D search_steps]]
    if {abs($tlo) <= abs($thi)} { return [list $lo $tlo] }
    return [list $hi $thi]
}

sp "set noaskquit" 1
switch -- [D mode] {
    pvt {
        # The trim sweep first: its code-0 trip point is the centre of the
        # decide and recovery decks' inputs (their vos); without the sweep
        # that trip point is measured alone.
        set t0 ""
        if {"trim" in [D parts]} { set t0 [trim_sweep] }
        foreach part [D parts] {
            if {$part eq "trim"} continue
            set cir [dict get [D files] $part]
            if {$part in {decide recovery}} {
                if {$t0 eq ""} { set t0 [trip0] }
                set cir [with_vos $cir $t0]
            }
            sp "source $cir"
        }
    }
    ramp - bisect {
        sp "source [D circuit]" 1
        for {set s [D first]} {$s < [D last]} {incr s} {
            redraw $s
            if {[D mode] eq "bisect"} {
                set_code 0
                set x [trip -[D bisect_span] [D bisect_span] [D bisect_steps]]
                puts [format "SAMPLE %d %.5f" $s $x]
                continue
            }
            set x [ramp_offset]
            lassign [trim_search] code res
            puts [format "SAMPLE %d %.5f %d %.5f" $s $x $code $res]
            if {$s == 0} {
                lassign [D search_codes] lo hi
                set r {}
                foreach c [list $lo 0 $hi] {
                    set_code $c
                    lappend r [trip -[D trip_span] [D trip_span] [D reach_steps]]
                }
                puts [format "REACH %d %.5f %.5f %.5f" $s {*}$r]
            }
        }
    }
    default { error "driver: unknown mode [D mode]" }
}
puts "DECISIONS $ndec"
puts $sp quit
catch {close $sp}
puts DRIVER-DONE
