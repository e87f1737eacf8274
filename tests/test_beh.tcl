# The behavioural converter (issue 6, items 3-5): the SAR logic alone over
# every code, the Tcl FFT on a spectrum it must read exactly, and the
# behavioural view (make beh, short form) on both kits: the quantisation
# limit, the noise sum, a planted bit-order swap, FFT against sine fit,
# and the redundant cycle. Each run in the test's own folder.

# A parameter file in dir: the kit's ideal file with some keys changed.
proc beh_params {dir kit name changes} {
    set p [flow::read_results [file join $t::top tests cases adc_beh_ideal_$kit.tcl]]
    dict unset p #
    set p [dict merge $p $changes]
    set f [file join $dir $name.tcl]
    flow::spit $f [join [lmap {k v} $p { list $k $v }] \n]\n
    return $f
}
# make beh (short form) in a run folder of its own; its results.
proc beh_run {build kit args} {
    make_ok $build BLOCK=adc KIT=$kit FORM=short {*}$args beh
    set f [file join $build $kit adc beh short results.tcl]
    if {![file exists $f]} { error "no results file $f" }
    flow::read_results $f
}
proc lsb_volts {kit} { expr {2.0 * [dict get [flow::read_results [file join $t::top tests cases adc_beh_ideal_$kit.tcl]] vref] / 4096} }
# The FFT's SNDR and the sine fit's agree: tighter than a factor of 2 in
# noise power (3 dB), so a fit that doubles the noise is caught.
proc fit_agrees {sndr sndr_fit} { expr {abs($sndr - $sndr_fit) < 0.5} }
proc say {r keys} { join [lmap k $keys { format "%s=%.4g" $k [dict get $r $k] }] " " }

# ---- the SAR logic alone, every input level (Icarus, no simulator) ----
# The MSB may weigh 1984 .. 2112 LSB in the DAC with the correction
# holding the true weight: the redundant 64 absorbs it; one LSB past
# either end, a code is lost.
test beh_sar_every_code {
    foreach {msb want} {2048 PASS 2068 PASS 2028 PASS 2112 PASS 1984 PASS 2113 FAIL 1983 FAIL} {
        set vvp [file join $::rundir sar_$msb.vvp]
        exec iverilog -g2005 -o $vvp -P sar_exhaustive_tb.MSB_DAC=$msb \
            [file join $t::top tests cases sar_exhaustive_tb.v] [file join $t::top rtl sar.v]
        set out [exec vvp -n $vvp]
        set last [lindex [regexp -all -inline -line {^(?:PASS|FAIL).*$} $out] end]
        puts "MSB $msb: $last"
        expect {[string match "$want*" $last]} "MSB weight $msb: $want, got:\n$out"
        if {$want eq "PASS"} { expect {$last eq "PASS 4096"} "4096 conversions exact at MSB $msb" }
    }
}

# ---- the FFT and the fit on a record they must read exactly -----------
test beh_dsp_known_spectrum {
    source [file join $t::top flow dsp.tcl]
    set n 256; set j 127
    set pi [expr {acos(-1)}]
    # A sine of amplitude 1000 in bin J, a second harmonic 80 dB below
    # (aliased to bin N-2J = 2) and a tone at the Nyquist bin 90 dB below.
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {5 + 1000*sin(2*$pi*$j*$i/$n + 0.3) + 0.1*sin(2*$pi*2*$j*$i/$n + 1.1) + 0.01*(($i % 2) ? -1 : 1)}]
    }
    set f [dsp::fft_figures $x $j]
    # Powers: signal 1000^2/2, harmonic 0.1^2/2, Nyquist tone 0.01^2 (one bin).
    set sndr_want [dsp::db [expr {1000.0**2/2 / (0.1**2/2 + 0.01**2)}]]
    puts "FFT: [say $f {sndr sfdr spur_bin}], want SNDR [format %.4f $sndr_want] SFDR 80 spur bin 2"
    expect {abs([dict get $f sndr] - $sndr_want) < 1e-6} "SNDR $sndr_want"
    expect {abs([dict get $f sfdr] - 80) < 1e-6 && [dict get $f spur_bin] == 2} "SFDR 80 dB at bin 2"
    set g [dsp::sinefit4 $x [expr {2*$pi*$j/$n}]]
    expect {abs([dict get $g amp] - 1000) < 1e-3 && abs([dict get $g offset] - 5) < 1e-3} "fit amplitude and offset: $g"
    expect {abs([dict get $g w] - 2*$pi*$j/$n) < 1e-6} "fit frequency: $g"
    # The fit's residual holds the same harmonic and tone: the same SNDR.
    expect {abs([dict get $g sndr_fit] - $sndr_want) < 0.01} "sine-fit SNDR $sndr_want: $g"
    # Off the start frequency by 0.2 bin, the four-parameter fit finds it.
    set x2 {}
    for {set i 0} {$i < $n} {incr i} { lappend x2 [expr {1000*cos(2*$pi*($j+0.2)*$i/$n - 0.7)}] }
    set g2 [dsp::sinefit4 $x2 [expr {2*$pi*$j/$n}]]
    expect {abs([dict get $g2 w] - 2*$pi*($j+0.2)/$n) < 1e-9 && abs([dict get $g2 amp] - 1000) < 1e-6} "four-parameter fit converges: $g2"
    expect {abs([dict get $g2 phase] + 0.7) < 1e-6} "phase -0.7 rad: $g2"
    # Codes from raw decisions: weights, clipping.
    set w {2048 1024 512 256 128 64 64 32 16 8 4 2 1}
    expect {[dsp::code 1000000000000 $w 12] == 2048 && [dsp::code 0000001000000 $w 12] == 64} "one decision, its weight"
    expect {[dsp::code 1111111111111 $w 12] == 4095 && [dsp::code 0000000000000 $w 12] == 0} "clipped to 0 .. 4095"
    expect {[dsp::code 0111111111111 $w 12] == 2111} "the redundancy's reach"
}

foreach kit [kits] {
    set K [list @KIT@ $kit]

    # Noise off, ideal weights: the 12-bit quantisation limit. The ideal
    # compared with is an ideal 12-bit quantiser of the very same input
    # samples (-0.5 dBFS, N = 256, J = 127, the bench's phase), computed
    # beside the run (sndr_ideal); the textbook 6.02*12+1.76-0.5 = 73.5 dB
    # is held too. FFT and sine fit agree on this clean record. The run:
    # the reference flow "beh"'s make beh FORM=short on the ideal file
    # (its CAL=1 adds the calibrated figures beside these, from the same
    # conversions; behds_short_* reads it too).
    test beh_ideal_quantisation_$kit -needs beh [string map $K {
        set r [beh_ref @KIT@ short]
        puts [say $r {sndr sndr_ideal sndr_textbook sndr_fit sfdr enob n j fin codes_off_ideal secs_per_conv}]
        expect {[dict get $r n] == 256 && [dict get $r j] == 127} "N 256, J 127: $r"
        expect {abs([dict get $r sndr] - [dict get $r sndr_ideal]) < 0.5} "SNDR within 0.5 dB of the ideal quantiser's"
        expect {abs([dict get $r sndr] - 73.5) < 0.5} "SNDR within 0.5 dB of 73.5 dB"
        expect {[dict get $r codes_off_ideal] < 0.05 * 256} "codes equal to the ideal quantiser's but a few at a threshold"
        expect {[spec::judge adc_sndr [dict get $r sndr]] eq "pass"} "the SNDR row met by the ideal converter"
        expect {[fit_agrees [dict get $r sndr] [dict get $r sndr_fit]]} "FFT and sine fit agree (clean)"
        set doubled [expr {[dict get $r sndr_fit] - 10*log10(2)}]
        expect {![fit_agrees [dict get $r sndr] $doubled]} "a fit with twice the noise caught (clean)"
    }]

    # kT/C and comparator noise of 0.5 LSB rms each: SNDR as the power sum
    # says, quantisation LSB^2/12 + ktc^2 + cmp^2 (comparator noise enters
    # like input noise). FFT and sine fit agree on the noisy record.
    test beh_noise_sum_$kit [string map $K {
        set s [expr {0.5 * [lsb_volts @KIT@]}]
        set f [beh_params $::rundir @KIT@ noisy [list ktc_noise $s cmp_noise $s seed 11]]
        set r [beh_run $::rundir @KIT@ PARAMS=$f]
        puts [say $r {sndr sndr_analytic sndr_fit ktc_noise_lsb cmp_noise_lsb secs_per_conv}]
        expect {abs([dict get $r ktc_noise_lsb] - 0.5) < 1e-9 && abs([dict get $r cmp_noise_lsb] - 0.5) < 1e-9} "0.5 LSB each"
        expect {abs([dict get $r sndr_analytic] - 65.06) < 0.01} "analytic sum 65.06 dB"
        expect {abs([dict get $r sndr] - [dict get $r sndr_analytic]) < 1} "SNDR within 1 dB of the analytic sum"
        expect {[fit_agrees [dict get $r sndr] [dict get $r sndr_fit]]} "FFT and sine fit agree (noisy)"
        set doubled [expr {[dict get $r sndr_fit] - 10*log10(2)}]
        expect {![fit_agrees [dict get $r sndr] $doubled]} "a fit with twice the noise caught (noisy)"
        # Either noise alone counts: without the comparator's, 1.3 dB better.
        set f1 [beh_params $::rundir @KIT@ ktc_only [list ktc_noise $s seed 11]]
        set r1 [beh_run [file join $::rundir ktc] @KIT@ PARAMS=$f1]
        puts [say $r1 {sndr sndr_analytic}]
        expect {abs([dict get $r1 sndr] - [dict get $r1 sndr_analytic]) < 1} "kT/C alone: SNDR within 1 dB of its sum"
        expect {[dict get $r1 sndr] - [dict get $r sndr] > 0.5} "the comparator's noise lowers SNDR"
    }]

    # The comparator offset's sense: +10.25 LSB makes the comparator trip
    # as if the input were that much higher, so the codes' mean (the sine
    # fit's offset) rises from 2047.5 by 10.25 LSB; SNDR, DC left out, stays.
    test beh_offset_sense_$kit [string map $K {
        set f [beh_params $::rundir @KIT@ offset [list offset [expr {10.25 * [lsb_volts @KIT@]}]]]
        set r [beh_run $::rundir @KIT@ PARAMS=$f]
        puts [say $r {fit_offset offset_lsb sndr sndr_ideal}]
        expect {abs([dict get $r fit_offset] - (2047.5 + 10.25)) < 0.05} "codes up by 10.25 LSB: [dict get $r fit_offset]"
        expect {abs([dict get $r sndr] - [dict get $r sndr_ideal]) < 0.5} "offset leaves SNDR"
    }]

    # A bit-order swap planted in the behavioural view: two adjacent C-DAC
    # bits' DAC wiring swapped in the bench's netlist (SKY130 the lowest
    # C-DAC pair, 16 and 8 LSB; SG13G2 1024 and 512), a patch of the copy's
    # benches/adc/beh.cir -> the SNDR row fails.
    test beh_fault_bit_swap_$kit [string map $K {
        set pair [dict get {sky130 {4 3} sg13g2 {11 10}} @KIT@]
        set copy [design_copy [file join $::rundir design] beh_bit_swap_@KIT@.patch]
        make_copy_ok $copy $::rundir BLOCK=adc KIT=@KIT@ FORM=short PARAMS=[file join $copy tests cases adc_beh_ideal_@KIT@.tcl] beh
        set r [flow::read_results [file join $::rundir @KIT@ adc beh short results.tcl]]
        puts "swapped b$pair: [say $r {sndr sfdr sndr_ideal}]"
        expect {[spec::judge adc_sndr [dict get $r sndr]] eq "miss"} "the SNDR row to fail: [dict get $r sndr]"
        set ab [lmap k {12 11 10 9 8 7 6 5 4 3 2 1 0} { expr {$k == [lindex $pair 0] ? "ab[lindex $pair 1]" : ($k == [lindex $pair 1] ? "ab[lindex $pair 0]" : "ab$k")} }]
        set ran [flow::slurp [file join $::rundir @KIT@ adc beh short beh.cir]]
        expect {[string first "\[$ab\] to_analog" $ran] >= 0} "the deck that ran carries the swap"
    }]

    # The redundant cycle: the MSB 20 LSB heavier than binary. With the
    # correction holding the true weights the code stays within 1 dB of the
    # ideal; with the nominal correction it loses more than 6 dB.
    test beh_redundancy_$kit [string map $K {
        set true {2068 1024 512 256 128 64 64 32 16 8 4 2 1}
        set f1 [beh_params $::rundir @KIT@ msb_corrected [list weights $true corr_weights $true]]
        set r1 [beh_run [file join $::rundir corrected] @KIT@ PARAMS=$f1]
        set f2 [beh_params $::rundir @KIT@ msb_nominal [list weights $true]]
        set r2 [beh_run [file join $::rundir nominal] @KIT@ PARAMS=$f2]
        puts "corrected: [say $r1 {sndr sndr_ideal codes_off_ideal}]"
        puts "nominal:   [say $r2 {sndr sndr_ideal codes_off_ideal}]"
        expect {abs([dict get $r1 sndr] - [dict get $r1 sndr_ideal]) < 1} "corrected: within 1 dB of ideal"
        expect {[dict get $r2 sndr_ideal] - [dict get $r2 sndr] > 6} "nominal correction: more than 6 dB lost"
        expect {[spec::judge adc_sndr [dict get $r2 sndr]] eq "miss"} "nominal correction fails the SNDR row"
    }]
}

# Milestone one's frame adds up: the behavioural view run on the hand
# analysis' own parameter file (its noise budget) gives the SNDR the hand
# analysis predicts from the same noise, within 1 dB, on both kits.
foreach kit [kits] {
    test beh_agrees_with_hand_$kit [string map [list @KIT@ $kit] {
        make_ok $::rundir KIT=@KIT@ BLOCK=adc hand
        make_ok $::rundir KIT=@KIT@ BLOCK=adc beh FORM=short
        set hand [flow::read_results [file join $::rundir @KIT@ adc hand results.tcl]]
        set r [flow::read_results [file join $::rundir @KIT@ adc beh short results.tcl]]
        expect {[string match */@KIT@/adc/hand/beh.tcl [dict get $r params]]} "the hand analysis' parameters used: [dict get $r params]"
        set want [dict get $hand sndr_noise]
        expect {abs([dict get $r sndr] - $want) <= 1.0} "behavioural SNDR [dict get $r sndr] dB vs hand analysis $want dB"
    }]
}
