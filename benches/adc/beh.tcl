# benches/adc/beh.tcl -- the behavioural converter's bench (issue 6): the
# parameter file, the frame timing, the netlist fields of beh.cir, the
# SAR logic compiled for d_cosim, and the codes read back.
# Sourced by flow/beh.tcl (after flow::setup) and by the tests.

namespace eval beh {
    variable here [file dirname [file normalize [info script]]]
    # Keys a parameter file must give (format: one "key value" a line, as
    # flow::read_results reads; other keys, "#" and "_..." are ignored).
    variable keys {kit vdd vcm vref fs tstrack ncycles weights corr_weights
                   rdac_levels offset dac_shift cmp_noise ktc_noise seed}
    # Bench conditions, not design values.
    #   bits      code width: codes 0 .. 2^bits-1, 1 LSB = 2 vref / 2^bits
    #   rdac_bits the last cycles that index the R-DAC's levels
    #   tdig      delay of every digital event (bridges, d_cosim), edge time
    #   chold ron the ideal track/hold: 1 ps time constant
    #   steps_per_bit  the simulator's step ceiling is a bit period over it
    #   amp_dbfs  input amplitude against the differential full scale
    #   phase_deg a phase that keeps the sampled set free of symmetry
    #   forms     record length of each form of the FFT bench
    #   cal_pedestal_lsb  the calibration self-sample's constant pedestal
    #             (beh.cir says why)
    variable cond {
        bits 12 rdac_bits 3 tdig 10e-12 chold 1e-12 ron 1 steps_per_bit 4
        amp_dbfs -0.5 phase_deg 37.3
        forms {full 1024 short 256}
        cal_pedestal_lsb 0.25
    }
}
proc beh::c {key} { dict get $beh::cond $key }

# ---- the parameter file -----------------------------------------------------

# A file that gives a key twice, or a value that is not a number where one
# is read, is refused: read as it stands, the later line would win
# unseen, or the word would reach the deck or the model.
proc beh::params {file} {
    if {![file isfile $file]} { error "no parameter file $file" }
    if {[catch {flow::read_results $file} all]} { error "parameter file $file is not one \"key value\" a line: $all" }
    set seen [dict create]
    foreach line [split [flow::slurp $file] \n] {
        set k [lindex $line 0]
        if {$k in $beh::keys} {
            if {[dict exists $seen $k]} { error "parameter file $file gives '$k' twice" }
            dict set seen $k 1
        }
    }
    set p [dict create]
    foreach k $beh::keys {
        if {![dict exists $all $k]} { error "parameter file $file lacks '$k'" }
        dict set p $k [dict get $all $k]
    }
    set n [dict get $p ncycles]
    if {![string is integer -strict $n] || $n < 1} { error "$file: ncycles '$n' is not a count" }
    foreach k {weights corr_weights rdac_levels} {
        foreach v [dict get $p $k] {
            if {![string is double -strict $v]} { error "$file: $k holds '$v', not a number" }
        }
    }
    foreach k {weights corr_weights} {
        if {[llength [dict get $p $k]] != $n} { error "$file: $k has [llength [dict get $p $k]] entries, ncycles is $n" }
    }
    set levels [expr {1 << [c rdac_bits]}]
    if {[llength [dict get $p rdac_levels]] != $levels} { error "$file: rdac_levels needs $levels values" }
    foreach k {vdd vcm vref fs tstrack offset dac_shift cmp_noise ktc_noise seed} {
        if {![string is double -strict [dict get $p $k]]} { error "$file: $k is not a number" }
    }
    if {[dict get $p tstrack] >= 1.0 / [dict get $p fs]} { error "$file: tracking fills the whole frame" }
    return $p
}

# Frame timing: one frame 1/fs; tracking tstrack, then ncycles bit cycles
# of equal length filling the rest (a burst of the bit clock; one edge
# while tracking). Rising edge k (k = 0 .. ncycles+1) of frame m is at
# m T + tstrack + k tbit: edge 0 ends tracking, edge ncycles takes the
# last decision at the frame's end, which is where the next tracking
# starts, and edge ncycles+1, one bit period into that tracking, is the
# SAR's result edge (rtl/sar.v: raw, code and done come one edge after
# the last decision; the calibration's step is the next frame's edge 0).
proc beh::timing {p} {
    set T [expr {1.0 / [dict get $p fs]}]
    set ts [dict get $p tstrack]
    set n [dict get $p ncycles]
    dict create T $T tstrack $ts tbit [expr {($T - $ts) / $n}] ncycles $n
}

# The record: N samples, the input in bin J (the largest J below N/2 that
# is coprime with N), fin = J/N fs.
proc beh::gcd {a b} { while {$b} { lassign [list $b [expr {$a % $b}]] a b }; return $a }
proc beh::coherent {n fs} {
    for {set j [expr {$n / 2 - 1}]} {$j > 0} {incr j -1} {
        if {[beh::gcd $j $n] == 1} { return [list $j [expr {double($j) / $n * $fs}]] }
    }
    error "no coherent bin for N = $n"
}

# ---- netlist fields -----------------------------------------------------------

proc beh::lsb {p} { expr {2.0 * [dict get $p vref] / (1 << [c bits])} }

# Names of the DAC control nets, b[ncycles-1] (cycle 0) first.
proc beh::nets {prefix n} {
    set l {}
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { lappend l $prefix$k }
    return $l
}

# The DAC: vdac = -vref + dac_shift + LSB * (sum over the C-DAC cycles of
# b_k w_k + the R-DAC level picked by the last rdac_bits cycles' bits,
# cycle ncycles-3 the index's MSB). Analog bits are 0/1 (dac_bridge).
# dac_shift (V, 0 for the ideal converter) moves the DAC's whole output:
# weights scaled by a factor g (a C-DAC's top-plate parasitic) with
# dac_shift = (1 - g) vref scale the swing about its midpoint, as the
# array's bottom plates swing about Vcm; the calibration's self-sample
# (of v(dac)) carries it too, so it cancels there as in the array.
proc beh::dac_expr {p} {
    set n [dict get $p ncycles]
    set nr [c rdac_bits]
    set bits [beh::nets ab $n]
    set terms {}
    foreach w [lrange [dict get $p weights] 0 end-$nr] net [lrange $bits 0 end-$nr] {
        lappend terms "[format %.10g $w]*v($net)"
    }
    set rnets [lrange $bits end-[expr {$nr - 1}] end]
    set i 0
    foreach level [dict get $p rdac_levels] {
        set f {}
        for {set k 0} {$k < $nr} {incr k} {
            set net [lindex $rnets $k]
            set bit [expr {($i >> ($nr - 1 - $k)) & 1}]
            lappend f [expr {$bit ? "v($net)" : "(1-v($net))"}]
        }
        lappend terms "[format %.10g $level]*[join $f *]"
        incr i
    }
    format "%.10g + %.10g*(%s)" [expr {-[dict get $p vref] + [dict get $p dac_shift]}] [beh::lsb $p] [join $terms " + "]
}

# The bit clock as a repeating PWL of one frame, shifted by tstrack/2 so
# that the frame's cut falls in tracking, where the clock rests low. High
# for half a bit period after each rising edge. The result edge (edge
# ncycles+1) falls in the next frame's tracking, before the cut: it must
# end (high half a period, then the slow fall) before the cut.
proc beh::clock_pwl {t} {
    set e [c tdig]
    set shift [expr {[dict get $t tstrack] / 2.0}]
    set hi [expr {[dict get $t tbit] / 2.0}]
    # The falling edge, which the logic ignores, is slow: a fast one only
    # costs the simulator time steps.
    set f [expr {[dict get $t tbit] / 8}]
    set last [expr {[dict get $t tstrack] - $shift + ([dict get $t ncycles] + 1) * [dict get $t tbit] + $hi + $f / 2}]
    if {$last >= [dict get $t T]} {
        error "the result edge (a bit period into tracking) does not fit in half the tracking time: tbit [dict get $t tbit] s, tstrack [dict get $t tstrack] s"
    }
    set pts [list 0 0]
    for {set k 0} {$k <= [dict get $t ncycles] + 1} {incr k} {
        set r [expr {[dict get $t tstrack] - $shift + $k * [dict get $t tbit]}]
        lappend pts [expr {$r - $e / 2}] 0 [expr {$r + $e / 2}] 1 [expr {$r + $hi - $f / 2}] 1 [expr {$r + $hi + $f / 2}] 0
    }
    lappend pts [dict get $t T] 0
    return [list [join [lmap v $pts { format %.12g $v }]] $shift]
}

# A trrandom source: Gaussian, sigma, held for ts from td on; plain 0 when
# sigma is 0. (trrandom holds each draw; trnoise interpolates between
# draws, which lowers the variance between its grid points.)
proc beh::noise_source {sigma ts td} {
    if {$sigma == 0} { return "dc 0" }
    format "dc 0 trrandom(2 %.12g %.12g %.10g 0)" $ts $td $sigma
}

# The deck's fields for n frames. opts (a dict, all optional):
#   cal 1  cal_en = 1 from the start: the SAR calibrates its weights first
#          (its calibration frames count among the n), then converts.
proc beh::fields {p n title vvp {opts {}}} {
    set opts [dict merge {cal 0} $opts]
    set t [beh::timing $p]
    set T [dict get $t T]
    lassign [beh::coherent $n [dict get $p fs]] j fin
    set amp [expr {[dict get $p vref] * pow(10, [c amp_dbfs] / 20.0)}]
    lassign [beh::clock_pwl $t] pwl shift
    set nc [dict get $p ncycles]
    set e [c tdig]
    set tbit [dict get $t tbit]
    dict create TITLE $title VCM [dict get $p vcm] \
        HALFAMP [format %.12g [expr {$amp / 2}]] NEGHALFAMP [format %.12g [expr {-$amp / 2}]] \
        FIN [format %.12g $fin] PHASE [c phase_deg] \
        KTC [beh::noise_source [dict get $p ktc_noise] $T [expr {[dict get $t tstrack] / 2}]] \
        CMPNOISE [beh::noise_source [dict get $p cmp_noise] [expr {$tbit / 2}] 0] \
        CHOLD [c chold] RON [c ron] \
        DBITS [join [beh::nets db $nc]] ABITS [join [beh::nets ab $nc]] DRAW [join [beh::nets dr $nc]] \
        DCODE [join [beh::nets dc 12]] CALEN [expr {[dict get $opts cal] ? "dc 1" : "dc 0"}] \
        CALPED [format %.10g [expr {[c cal_pedestal_lsb] * [beh::lsb $p]}]] \
        MSB [expr {$nc - 1}] DAC [beh::dac_expr $p] OFFSET [format %.10g [dict get $p offset]] \
        TDIG $e CLKPWL $pwl CLKTD [format %.12g $shift] \
        TRST1 [expr {[dict get $t tstrack] / 8}] TRST1E [expr {[dict get $t tstrack] / 8 + $e}] \
        TRST2 [expr {[dict get $t tstrack] / 4}] TRST2E [expr {[dict get $t tstrack] / 4 + $e}] \
        TSTART [format %.12g [expr {[dict get $t tstrack] - $tbit / 2}]] TEDGE $e \
        TSTARTW [format %.12g [expr {$tbit - $e}]] TFRAME [format %.12g $T] \
        VVP $vvp SEED [expr {int([dict get $p seed])}] \
        TSTEP [format %.12g [expr {$tbit / [c steps_per_bit]}]] TSTOP [format %.12g [expr {$n * $T + 1.5 * $tbit}]]
}

# ---- running it -----------------------------------------------------------------

# Compile the SAR logic with its logging wrapper into dir; returns the
# .vvp file. The wrapper goes first: sar inherits its timescale.
# vparams: more parameters of the wrapper, {name value ...} (KAVG: the
# calibration's averaging, flow/cal.tcl).
proc beh::compile {dir ncycles {vparams {}}} {
    set vvp [file join $dir sar.vvp]
    file delete $vvp
    set rtl [file join $flow::top rtl]
    set pp [list -P sar_tb_log.NCYC=$ncycles]
    foreach {k v} $vparams { lappend pp -P sar_tb_log.$k=$v }
    set log [flow::run $dir iverilog.log iverilog -g2005 -o $vvp {*}$pp \
                 [file join $rtl sar_tb_log.v] [file join $rtl sar.v]]
    if {![file exists $vvp] || [regexp -nocase {(?n)^.*error.*$} $log]} {
        error "iverilog failed (see [file join $dir iverilog.log]): [string range $log 0 400]"
    }
    return $vvp
}

# Write the deck (template tpl) and the run folder's .spiceinit: XSPICE
# forces trtol=1 unless xtrtol is set there. opts: beh::fields' options
# and vparams (beh::compile's).
proc beh::deck {dir tpl p n title {opts {}}} {
    set vp [expr {[dict exists $opts vparams] ? [dict get $opts vparams] : {}}]
    set vvp [beh::compile $dir [dict get $p ncycles] $vp]
    flow::spit [file join $dir .spiceinit] "set xtrtol=7\n"
    set deck [file join $dir beh.cir]
    flow::spit $deck [flow::render [flow::slurp $tpl] [beh::fields $p $n $title [file tail $vvp] [dict remove $opts vparams]]]
    return $deck
}

# Run ngspice on the deck (one thread); returns {log seconds}.
proc beh::simulate {deck} {
    set dir [file dirname $deck]
    file delete [file join $dir sar_raw.txt] [file join $dir sar_code.txt]
    set t0 [clock milliseconds]
    set log [flow::run $dir beh.log ngspice -b [file tail $deck]]
    list $log [expr {([clock milliseconds] - $t0) / 1000.0}]
}

# The raw decisions of each conversion, in order, as the wrapper logged them.
# Every line must be "<time> <bits>": a line of another form is an error,
# never skipped (a damaged log could otherwise still hold N conversions).
proc beh::raws {dir n} {
    set f [file join $dir sar_raw.txt]
    if {![file exists $f]} { error "no SAR log $f: the simulation did not run (see [file join $dir beh.log])" }
    set raws {}
    set i 0
    foreach line [split [flow::slurp $f] \n] {
        incr i
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\d+)\s+([01]+)\s*$} $line -> t bits]} { error "$f line $i is not \"<time> <raw bits>\": '[string range $line 0 80]'" }
        lappend raws $bits
    }
    if {[llength $raws] != $n} { error "$f has [llength $raws] conversions, want $n" }
    return $raws
}

# The wrapper's second log (rtl/sar_tb_log.v): a dict with frac kavg
# cal_low (its header) and frames, a list of one dict a
# conversion: t raw code cal (1: a calibration frame) cal_done and wreg
# (the four weight registers, integers in LSB * 2^frac, cycle 0 first).
proc beh::code_log {dir} {
    set f [file join $dir sar_code.txt]
    if {![file exists $f]} { error "no SAR log $f: the simulation did not run (see [file join $dir beh.log])" }
    set d [dict create frames {}]
    set frames {}
    set i 0
    foreach line [split [flow::slurp $f] \n] {
        incr i
        if {[string trim $line] eq ""} continue
        if {[string match "#*" $line]} {
            foreach {k v} [lrange $line 1 end] { dict set d $k $v }
        } elseif {[regexp {^\s*\d+\s+[01]+(\s+\d+){7}\s*$} $line]} {
            lassign $line t raw code cal done w0 w1 w2 w3
            lappend frames [dict create t $t raw $raw code $code cal $cal cal_done $done wreg [list $w0 $w1 $w2 $w3]]
        } else {
            error "$f line $i is not a frame line (9 fields): '[string range $line 0 80]'"
        }
    }
    if {![dict exists $d frac]} { error "$f has no header line" }
    dict set d frames $frames
    return $d
}

# The input's samples in LSB above the code range's bottom, for an ideal
# quantiser beside the converter: the differential input at the
# track/hold's sampling instants t0 + m T (t0 where the switch's control
# crosses its threshold), less the hold's time constant. The switch opens
# at the simulator's first time point past t0, about 1 ps later: at the
# sine's steepest slope 0.04 LSB, so a few codes sitting on a threshold
# differ from the converter's (codes_off_ideal).
proc beh::ideal_inputs {p n t0} {
    set t [beh::timing $p]
    lassign [beh::coherent $n [dict get $p fs]] j fin
    set amp [expr {[dict get $p vref] * pow(10, [c amp_dbfs] / 20.0)}]
    set pi [expr {acos(-1)}]
    set ph [expr {[c phase_deg] * $pi / 180}]
    set lsb [beh::lsb $p]
    set tau [expr {[c ron] * [c chold]}]
    set u {}
    for {set m 0} {$m < $n} {incr m} {
        set ts [expr {$t0 + $m * [dict get $t T] - $tau}]
        lappend u [expr {($amp * sin(2 * $pi * $fin * $ts + $ph) + [dict get $p vref]) / $lsb}]
    }
    return $u
}
proc beh::ideal_codes {u} {
    set top [expr {(1 << [c bits]) - 1}]
    lmap v $u { expr {min($top, max(0, int(floor($v))))} }
}
