# flow/dsp.tcl -- the converter's arithmetic, in Tcl: code reconstruction
# from the SAR's raw decisions, a radix-2 FFT and the coherent-sampling
# figures (SNDR, SFDR, ENOB), and the IEEE 1241 sine fits (three
# parameters at a known frequency, four with the frequency fitted).
# Pure procs on lists of numbers; nothing here knows a kit or a bench.

namespace eval dsp {}

proc dsp::db {ratio} { expr {10.0 * log10($ratio)} }
proc dsp::enob {sndr} { expr {($sndr - 1.76) / 6.02} }
proc dsp::mean {x} { expr {[tcl::mathop::+ {*}$x] / double([llength $x])} }

# ---- code reconstruction ------------------------------------------------

# The code of one conversion: raw decisions as a string of 0/1 in cycle
# order (cycle 0 first, as the SAR's raw[12:0] prints MSB first) weighted
# by the digital correction's weights, rounded to the nearest integer
# (half up) and clipped to 0 .. 2^bits-1: an integer, as rtl/sar.v's code
# output (calibrated weights have fractional bits; integer weights give
# the plain sum). For weights that are multiples of 2^-frac, as the
# calibration writes them, the double sum is exact and the code is the
# Verilog's bit for bit.
proc dsp::code {raw weights bits} {
    if {[string length $raw] != [llength $weights]} {
        error "raw word '$raw' has [string length $raw] decisions, the correction [llength $weights] weights"
    }
    set sum 0
    foreach bit [split $raw ""] w $weights {
        if {$bit eq "1"} { set sum [expr {$sum + $w}] } elseif {$bit ne "0"} { error "raw word '$raw' is not 0/1" }
    }
    set top [expr {(1 << $bits) - 1}]
    set c [expr {entier(floor($sum + 0.5))}]
    expr {$c < 0 ? 0 : ($c > $top ? $top : $c)}
}
proc dsp::codes {raws weights bits} { lmap r $raws { dsp::code $r $weights $bits } }

# ---- FFT ------------------------------------------------------------------

# In-place iterative radix-2 FFT of a real sequence (length a power of 2).
# Returns {re im}, bins 0 .. N-1.
proc dsp::fft {x} {
    set n [llength $x]
    set bits 0
    while {(1 << $bits) < $n} { incr bits }
    if {(1 << $bits) != $n || $n < 2} { error "FFT length $n is not a power of 2" }
    # Bit-reversed order.
    set re [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set r 0
        for {set b 0} {$b < $bits} {incr b} { if {$i & (1 << $b)} { set r [expr {$r | (1 << ($bits - 1 - $b))}] } }
        lset re $r [expr {double([lindex $x $i])}]
    }
    set im [lrepeat $n 0.0]
    set pi [expr {acos(-1)}]
    for {set len 2} {$len <= $n} {set len [expr {$len * 2}]} {
        set half [expr {$len / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos(-2.0 * $pi * $k / $len)}]
            set wi [expr {sin(-2.0 * $pi * $k / $len)}]
            for {set s $k} {$s < $n} {incr s $len} {
                set t [expr {$s + $half}]
                set ar [lindex $re $s]; set ai [lindex $im $s]
                set br [lindex $re $t]; set bi [lindex $im $t]
                set tr [expr {$br * $wr - $bi * $wi}]
                set ti [expr {$br * $wi + $bi * $wr}]
                lset re $s [expr {$ar + $tr}]; lset im $s [expr {$ai + $ti}]
                lset re $t [expr {$ar - $tr}]; lset im $t [expr {$ai - $ti}]
            }
        }
    }
    list $re $im
}

# One-sided power of each bin 0 .. N/2 (mean-square units of x): bins 1 ..
# N/2-1 carry both halves of the spectrum, DC and N/2 one.
proc dsp::spectrum {x} {
    lassign [dsp::fft $x] re im
    set n [llength $x]
    set p {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set m2 [expr {([lindex $re $k] ** 2 + [lindex $im $k] ** 2) / double($n) / $n}]
        lappend p [expr {($k == 0 || $k == $n / 2) ? $m2 : 2.0 * $m2}]
    }
    return $p
}

# Coherent figures of a sine in bin j (rectangular window, the signal in
# one bin, DC left out): SNDR over every other bin, SFDR against the
# largest other bin, ENOB from SNDR. Returns a dict.
proc dsp::fft_figures {x j} {
    set p [dsp::spectrum $x]
    if {$j < 1 || $j >= [llength $p] - 1} { error "signal bin $j outside 1 .. N/2-1" }
    set sig [lindex $p $j]
    set noise 0.0; set spur 0.0; set spur_bin 0
    for {set k 1} {$k < [llength $p]} {incr k} {
        if {$k == $j} continue
        set v [lindex $p $k]
        set noise [expr {$noise + $v}]
        if {$v > $spur} { set spur $v; set spur_bin $k }
    }
    if {$noise <= 0 || $spur <= 0} { error "no noise in the spectrum: is the record constant?" }
    set sndr [dsp::db [expr {$sig / $noise}]]
    dict create sndr $sndr sfdr [dsp::db [expr {$sig / $spur}]] enob [dsp::enob $sndr] \
        spur_bin $spur_bin signal_power $sig noise_power $noise
}

# ---- sine fits (IEEE 1241) -------------------------------------------------

# Solve A x = b by Gaussian elimination with partial pivoting (A a list of
# rows).
proc dsp::solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} { lset a $i [concat [lindex $a $i] [lindex $b $i]] }
    for {set c 0} {$c < $n} {incr c} {
        set piv $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $piv $c])} { set piv $r }
        }
        if {[lindex $a $piv $c] == 0} { error "singular fit matrix" }
        set tmp [lindex $a $c]; lset a $c [lindex $a $piv]; lset a $piv $tmp
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set f [expr {[lindex $a $r $c] / double([lindex $a $c $c])}]
            if {$f == 0} continue
            set row [lindex $a $r]
            set prow [lindex $a $c]
            for {set k $c} {$k <= $n} {incr k} { lset row $k [expr {[lindex $row $k] - $f * [lindex $prow $k]}] }
            lset a $r $row
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {[lindex $a $i $n] / double([lindex $a $i $i])}] }
    return $x
}

# Least squares of y on the columns cols (a list of equal-length lists):
# the normal equations, solved.
proc dsp::lsq {cols y} {
    set m [llength $cols]
    set ata {}; set aty {}
    for {set i 0} {$i < $m} {incr i} {
        set ci [lindex $cols $i]
        set row {}
        for {set k 0} {$k < $m} {incr k} {
            set s 0.0
            foreach u $ci v [lindex $cols $k] { set s [expr {$s + $u * $v}] }
            lappend row $s
        }
        lappend ata $row
        set s 0.0
        foreach u $ci v $y { set s [expr {$s + $u * $v}] }
        lappend aty $s
    }
    dsp::solve $ata $aty
}

# Time axis of a fit: sample index centred on the record (better
# conditioned than 0 .. N-1 when the frequency is fitted).
proc dsp::taxis {n} {
    set t {}
    for {set i 0} {$i < $n} {incr i} { lappend t [expr {$i - ($n - 1) / 2.0}] }
    return $t
}

# Three-parameter fit at a known frequency w (rad a sample):
# y = a cos(w t) + b sin(w t) + c, t centred. Returns {a b c}.
proc dsp::sinefit3 {y w} {
    set t [dsp::taxis [llength $y]]
    set cs [lmap u $t { expr {cos($w * $u)} }]
    set sn [lmap u $t { expr {sin($w * $u)} }]
    dsp::lsq [list $cs $sn [lrepeat [llength $y] 1.0]] $y
}

# Residual of y against a cos(w t) + b sin(w t) + c.
proc dsp::residual {y a b c w} {
    lmap u [dsp::taxis [llength $y]] v $y { expr {$v - ($a * cos($w * $u) + $b * sin($w * $u) + $c)} }
}

# Four-parameter fit (IEEE 1241): start from the three-parameter fit at w0,
# then iterate least squares on a, b, c and the frequency step dw (the
# model linearised in w) until dw is negligible. Returns a dict: amp,
# phase (rad, of a cosine at sample 0), offset, w (rad a sample),
# iterations, resid_ms (mean square residual) and sndr_fit
# = 10 log10((amp^2/2) / resid_ms).
proc dsp::sinefit4 {y w0 {maxit 30}} {
    set n [llength $y]
    set t [dsp::taxis $n]
    lassign [dsp::sinefit3 $y $w0] a b c
    set w $w0
    set it 0
    while {$it < $maxit} {
        incr it
        set cs [lmap u $t { expr {cos($w * $u)} }]
        set sn [lmap u $t { expr {sin($w * $u)} }]
        set dw [lmap u $t co $cs si $sn { expr {$u * (-$a * $si + $b * $co)} }]
        lassign [dsp::lsq [list $cs $sn [lrepeat $n 1.0] $dw] $y] a b c step
        set w [expr {$w + $step}]
        if {abs($step) < 1e-13 * $w0} break
    }
    # The amplitude and offset that go with the final frequency.
    lassign [dsp::sinefit3 $y $w] a b c
    set r [dsp::residual $y $a $b $c $w]
    set ms [expr {[tcl::mathop::+ {*}[lmap v $r { expr {$v * $v} }]] / double($n)}]
    set amp [expr {hypot($a, $b)}]
    # a cos(w t) + b sin(w t) = amp cos(w t + ph), t = i - (n-1)/2.
    set ph [expr {atan2(-$b, $a) - $w * ($n - 1) / 2.0}]
    set pi [expr {acos(-1)}]
    set ph [expr {$ph - 2 * $pi * floor(($ph + $pi) / (2 * $pi))}]
    dict create amp $amp phase $ph offset $c w $w iterations $it resid_ms $ms \
        sndr_fit [dsp::db [expr {$amp * $amp / 2.0 / $ms}]]
}
