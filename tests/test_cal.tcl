# The foreground weight calibration and the digital correction (issue 7,
# item 4): rtl/sar.v measures the weights of its top 4 C-DAC cycles with
# its own lower cycles (flow/cal.tcl runs it on the behavioural bench), and
# corrects every conversion with them. Tests: the logic alone in Icarus
# (exact weights, the correction against dsp::code over every input level,
# the sequence); the calibration's accuracy on both kits without and with
# the hand analysis' noise and a comparator offset; the Verilog code
# against dsp::code in the behavioural bench; a bit-order swap planted in
# the calibration path (tests/cases/sar_cal_swap.patch on a copy of the
# design), caught by the weights and by the SNDR row.

source [file join $t::top flow cal.tcl]

# ---- the logic alone: an integer model of DAC and comparator ----------------
# Weights and offset in 1/16 LSB; the input held at the end of tracking
# is the input level or, in a calibration frame, the DAC's own pattern.
# NOISE: a Gaussian comparator noise (sigma in 1/16 LSB) in the
# calibration frames only, which dithers the weights below an LSB.
# A frame is the edge that ends tracking, NCYC decision edges and the
# result edge (raw, code and done come one edge after the last decision,
# rtl/sar.v); the next frame's first edge is the calibration's step edge,
# so cal_done is seen after the first normal frame that follows the
# calibration frames.
# Prints "CAL <frames> <w0> <w1> <w2> <w3>" when a calibration ends, then
# "C <input in 1/16 LSB> <raw> <code>" a normal conversion.
set ::cal_tb {
`timescale 1ns/1ps
module cal_tb;
    parameter NCYC = 13;
    parameter W0 = 2048*16, W1 = 1024*16, W2 = 512*16, W3 = 256*16;
    parameter OFF = 0;
    parameter KAVG = 5;
    parameter NOISE = 0;
    parameter NLEV = 0;          // normal conversions after the calibration, a level each
    reg clk = 0, rst_n = 1, start = 0, cal_en = 0;
    reg comp;
    wire sample, done, cal_sample, cal_done;
    wire [NCYC-1:0] b, raw;
    wire [11:0] code;
    wire [63:0] wcal;
    sar #(.NCYC(NCYC), .KAVG(KAVG)) dut (.clk(clk), .rst_n(rst_n), .start(start),
        .comp(comp), .cal_en(cal_en), .trim_en(1'b0), .sample(sample), .b(b), .done(done), .raw(raw),
        .cal_sample(cal_sample), .code(code), .cal_done(cal_done), .wcal(wcal));
    integer w [0:NCYC-1];
    integer held, n, e, frames, calframes, nz, seed;
    initial begin
        w[0] = W0; w[1] = W1; w[2] = W2; w[3] = W3; w[4] = 128*16; w[5] = 64*16;
        w[6] = 64*16; w[7] = 32*16; w[8] = 16*16; w[9] = 8*16; w[10] = 4*16; w[11] = 2*16; w[12] = 16;
    end
    function integer level;
        input [NCYC-1:0] word;
        integer k;
        begin
            level = 0;
            for (k = 0; k < NCYC; k = k + 1) if (word[NCYC-1-k]) level = level + w[k];
        end
    endfunction
    task tick; begin #1 clk = 1; #1 clk = 0; end endtask
    task frame;
        input integer uin;
        begin
            if (cal_sample) calframes = calframes + 1;
            held = cal_sample ? level(b) : uin;
            start = 1; comp = 0; tick; start = 0;
            for (e = 0; e < NCYC; e = e + 1) begin
                nz = (cal_sample && NOISE > 0) ? $dist_normal(seed, 0, NOISE) : 0;
                comp = (held + OFF + nz - level(b)) > 0;
                tick;
            end
            comp = 0;
            tick;                // the result edge
        end
    endtask
    task calibrate;
        begin
            cal_en = 1; frames = 0; calframes = 0;
            while (!cal_done && frames < 4000) begin frame(0); frames = frames + 1; end
            $display("CAL %0d %0d %0d %0d %0d %0d", calframes, frames, wcal[63:48], wcal[47:32], wcal[31:16], wcal[15:0]);
        end
    endtask
    initial begin
        seed = 5;
        #1 rst_n = 0; #1 rst_n = 1;
        calibrate;
        for (n = 0; n < NLEV; n = n + 1) begin
            frame(n * 16 + 8);
            $display("C %0d %b %0d", n * 16 + 8, raw, code);
        end
        // cal_done holds while cal_en stays 1: no second calibration.
        frame(0);
        if (cal_sample || !cal_done) $display("FAIL a second calibration started with cal_en held");
        // cal_en low for a conversion re-arms it: the same weights again.
        cal_en = 0; frame(0);
        if (cal_done) $display("FAIL cal_done stayed with cal_en low");
        calibrate;
        $finish;
    end
endmodule
}
# The testbench on rtl/sar.v of the design, or of the copy `top`
# (design_copy: a planted fault).
proc cal_tb_run {dir name pars {top {}}} {
    if {$top eq ""} { set top $t::top }
    set tb [file join $dir cal_tb.v]
    flow::spit $tb $::cal_tb
    set vvp [file join $dir $name.vvp]
    set pp {}
    foreach {k v} $pars { lappend pp -P cal_tb.$k=$v }
    exec iverilog -g2005 -o $vvp {*}$pp $tb [file join $top rtl sar.v] 2>@1
    exec vvp -n $vvp
}
# Whether result r (flow::write_results' _inputs) was made from the copy
# top's rtl/sar.v, and that file differs from the design's: the planted
# fault is what ran.
proc cal_ran_patched {r top} {
    set sv [file join $top rtl sar.v]
    set i [lsearch -exact -index 0 [dict get $r _inputs] $sv]
    expr {$i >= 0 && [lindex [dict get $r _inputs] $i 1] eq [flow::md5 $sv]
          && [flow::md5 $sv] ne [flow::md5 [file join $t::top rtl sar.v]]}
}
proc cal_tb_weights {out} {
    set l [regexp -all -inline -line {^CAL .*$} $out]
    if {[llength $l] != 2} { error "want two calibrations, got:\n[string range $out 0 2000]" }
    lmap x $l { lrange $x 1 end }
}

test cal_sar_logic {
    # Integer weights: every weight exact, with offsets either side and the
    # MSB 64 LSB light, 52 LSB heavy with a -18.75 LSB offset (x/16 LSB).
    set cases {
        {33408 16704 8144 4128   50}
        {32128 16704 8144 4128  -37}
        {33408 16704 8144 4128    0}
        {33600 16384 8192 4096 -300}
        {31744 16384 8192 4096  -60}
    }
    set i 0
    foreach c $cases {
        lassign $c w0 w1 w2 w3 off
        set out [cal_tb_run $::rundir c[incr i] [list W0 $w0 W1 $w1 W2 $w2 W3 $w3 OFF $off]]
        expect {![string match *FAIL* $out]} "the sequence: $out"
        foreach cal [cal_tb_weights $out] {
            lassign $cal ncal nfr r0 r1 r2 r3
            puts "true $w0 $w1 $w2 $w3 offset $off /16 LSB: measured $r0 $r1 $r2 $r3 ($ncal calibration frames of $nfr)"
            expect {$ncal == 16 * 32 && $nfr == $ncal + 2} "512 calibration frames between two normal ones: $cal"
            expect {[list $r0 $r1 $r2 $r3] eq [list $w0 $w1 $w2 $w3]} "exact integer weights: $cal"
        }
    }
    # The range's edges (lower weights nominal, offset x/16 LSB): the MSB
    # 63 LSB heavy is measured, 66 LSB heavy is not (the lower cycles reach
    # 2111 LSB); an offset of -31.5 LSB is cancelled, -32.5 LSB is not.
    foreach {w0 off ok} {33776 8 1 33824 8 0 32768 -504 1 32768 -520 0} {
        set out [cal_tb_run $::rundir edge [list W0 $w0 OFF $off]]
        lassign [lindex [cal_tb_weights $out] 0] ncal nfr r0 r1 r2 r3
        set exact [expr {[list $r0 $r1 $r2 $r3] eq [list $w0 16384 8192 4096]}]
        puts "edge: MSB [expr {$w0/16.0}] LSB, offset [expr {$off/16.0}] LSB: measured [expr {$r0/16.0}] [expr {$r1/16.0}] [expr {$r2/16.0}] [expr {$r3/16.0}] ([expr {$exact ? "exact" : "wrong"}])"
        expect {$exact == $ok} "edge case MSB $w0/16 offset $off/16: [expr {$ok ? "measured" : "out of range"}]"
    }
    # Fractional weights, dithered by noise in the calibration frames:
    # every input level converted (without noise) after the calibration; the Verilog code equals dsp::code of the raw word with
    # the measured weights, bit for bit (4096 conversions, rounding of
    # fractional sums included), and stays within 1 LSB of the input
    # plus the offset (clipped at the top).
    set out [cal_tb_run $::rundir frac {W0 33413 W1 16707 W2 8150 W3 4133 OFF 50 NOISE 7 NLEV 4096}]
    lassign [lindex [cal_tb_weights $out] 0] ncal nfr r0 r1 r2 r3
    set corr [concat [lmap r [list $r0 $r1 $r2 $r3] { cal::lsb_of $r 4 }] [lrange $cal::nominal 4 end]]
    puts "fractional: true 2088.3125 1044.1875 509.375 258.3125, measured [lrange $corr 0 3]"
    expect {[llength [lsearch -all -regexp [lrange $corr 0 3] {\.}]] > 0} "some fractional weight measured: $corr"
    set bad 0; set far 0; set nconv 0
    foreach {- u raw code} [regexp -all -inline -line {^C (\d+) ([01]+) (\d+)$} $out] {
        incr nconv
        if {[dsp::code $raw $corr 12] != $code} { incr bad; if {$bad < 5} { puts "differ: $raw Verilog $code Tcl [dsp::code $raw $corr 12]" } }
        # The input (u + offset) in LSB; the code is its floor, give or take
        # the weights' fractions.
        if {abs($code - min(4095.5, ($u + 50) / 16.0)) > 1} { incr far }
    }
    puts "$nconv conversions: $bad codes differ from dsp::code, $far more than 1 LSB off the level"
    expect {$nconv == 4096 && $bad == 0} "Verilog code = dsp::code over 4096 conversions"
    expect {$far == 0} "codes within 1 LSB of the input level"
    # The planted swap (tests/cases/sar_cal_swap.patch on a copy of the
    # design: cycle i's weight into cycle i^1's register): the registers
    # are wrong by hundreds of LSB.
    set copy [design_copy [file join $::rundir design] sar_cal_swap.patch]
    set out [cal_tb_run $::rundir swap {W0 33408 W1 16704 W2 8144 W3 4128 OFF 50} $copy]
    lassign [lindex [cal_tb_weights $out] 0] ncal nfr r0 r1 r2 r3
    puts "sar_cal_swap.patch: registers [expr {$r0/16.0}] [expr {$r1/16.0}] [expr {$r2/16.0}] [expr {$r3/16.0}] LSB"
    expect {abs($r0/16.0 - 2088) > 100 && abs($r3/16.0 - 258) > 100} "swapped weights wrong"
}

# ---- the behavioural bench (ngspice) ------------------------------------------

# A parameter file in dir: base with keys changed.
proc cal_params {dir name base changes} {
    set f [file join $dir $name.tcl]
    cal::params_with $base $f $changes "test_cal: $name"
    return $f
}
proc cal_line {r} {
    format "wcal %-42s err %-32s %4d frames %5.1f s, code vs dsp::code %d/%d differ" [dict get $r wcal] \
        [join [lmap e [dict get $r wcal_err] { format %+.4f $e }]] [dict get $r frames] [dict get $r secs] \
        [dict get $r code_mismatch] [dict get $r code_checked]
}
# The cases of (a): the MSB 2048+e, the 1024 20 LSB heavy, 512 and 256 a
# few LSB off; an offset of a few LSB with the noise.
set ::cal_cases {-40 2.7 -10 -3.4 10 1.3 40 -2.2}
set ::cal_cases_noise {-40 2.7 40 -2.2}
proc cal_weights {e} { list [expr {2048 + $e}] 1044 509 258 128 64 64 32 16 8 4 2 1 }

foreach kit [kits] {
    set K [list @KIT@ $kit]

    # (a) without noise or offset: each weight within 0.5 LSB.
    test cal_accuracy_ideal_$kit [string map $K {
        set base [file join $t::top tests cases adc_beh_ideal_@KIT@.tcl]
        foreach {e off} $::cal_cases {
            set f [cal_params $::rundir ideal_$e $base [list weights [cal_weights $e]]]
            set r [cal::run $f [file join $::rundir ideal_$e] -kavg 1]
            puts "@KIT@ e=[format %+d $e] ideal:       [cal_line $r]"
            expect {[dict get $r wcal_err_max] <= 0.5} "within 0.5 LSB: [dict get $r wcal_err]"
            expect {[dict get $r code_mismatch] == 0 && [dict get $r code_checked] > 0} "Verilog code = dsp::code"
            expect {[dict get $r corr_weights] eq [concat [dict get $r wcal] 128 64 64 32 16 8 4 2 1]} "corr_weights: [dict get $r corr_weights]"
        }
    }]

    # (a) with the hand analysis' noise (comparator and kT/C) and an
    # offset of a few LSB: each weight within 1 LSB (the design's
    # averaging, KAVG 5), the offset cancelled. The two outer cases of
    # (a) (::cal_cases_noise: the MSB 40 LSB light with +2.7 LSB of
    # offset, 40 LSB heavy with -2.2 LSB; the ideal test above runs all
    # four): each sign of the MSB's error and of the offset, at the
    # largest error. A calibration takes about 15 s here (529 frames).
    test cal_accuracy_noise_$kit [string map $K {
        make_ok $::rundir KIT=@KIT@ BLOCK=adc hand
        set base [file join $::rundir @KIT@ adc hand beh.tcl]
        set hand [flow::read_results $base]
        set lsb [expr {2.0 * [dict get $hand vref] / 4096}]
        foreach {e off} $::cal_cases_noise {
            set f [cal_params $::rundir noise_$e $base [list weights [cal_weights $e] offset [expr {$off * $lsb}] seed [expr {100 + $e}]]]
            set r [cal::run $f [file join $::rundir noise_$e]]
            puts "@KIT@ e=[format %+d $e] offset [format %+.1f $off] LSB, noise [format %.2f [dict get $r cmp_noise_lsb]] LSB: [cal_line $r]"
            expect {abs([dict get $r offset_lsb] - $off) < 1e-6 && [dict get $r cmp_noise_lsb] > 0.3} "the offset and the hand's noise present"
            expect {[dict get $r kavg] == 5 && [dict get $r cal_frames] == 512} "the design's averaging"
            expect {[dict get $r wcal_err_max] <= 1.0} "within 1 LSB: [dict get $r wcal_err]"
            expect {[dict get $r code_mismatch] == 0} "Verilog code = dsp::code"
        }
    }]

    # (b) the correction: with fractional calibrated weights (true weights
    # off by fractions, the hand's noise), the code the Verilog logs for
    # each of 256 conversions of a sine equals dsp::code of its raw word
    # and the calibrated weights, bit for bit; read here from the
    # wrapper's log, beside cal::run's own count.
    test cal_code_matches_dsp_$kit [string map $K {
        make_ok $::rundir KIT=@KIT@ BLOCK=adc hand
        set base [file join $::rundir @KIT@ adc hand beh.tcl]
        set f [cal_params $::rundir frac $base [list weights {2061.37 1030.81 509.44 257.9 128 64 64 32 16 8 4 2 1} seed 7]]
        set dir [file join $::rundir cal]
        set r [cal::run $f $dir -kavg 2 -convert 256]
        puts "@KIT@: [cal_line $r]"
        set corr [dict get $r corr_weights]
        expect {[llength [lsearch -all -regexp [lrange $corr 0 3] {\.}]] >= 2} "fractional weights: $corr"
        set lg [beh::code_log $dir]
        set normal [lrange [dict get $lg frames] end-255 end]
        set bad 0; set codes {}
        foreach x $normal {
            expect {[dict get $x cal] == 0 && [dict get $x cal_done] == 1} "a normal frame after the calibration"
            if {[dsp::code [dict get $x raw] $corr 12] != [dict get $x code]} { incr bad }
            lappend codes [dict get $x code]
        }
        set spread [expr {[tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes]}]
        puts "256 conversions of the sine (codes over $spread LSB): $bad differ; cal::run counted [dict get $r code_mismatch]"
        expect {$bad == 0 && [dict get $r code_mismatch] == 0} "Verilog code = dsp::code, bit for bit"
        expect {$spread > 3000} "the sine spans the range"
    }]

    # (c) a bit-order swap planted in the calibration path
    # (tests/cases/sar_cal_swap.patch on a copy of the design: cycle i's
    # measured weight written to cycle i^1's register), calibrated and
    # converted by the copy's own flow (flow/cal.tcl, make beh): the
    # calibrated weights are wrong, and the coherent FFT (make beh, short
    # form) with those corr_weights misses the SNDR row; the design's
    # calibration of the same converter meets it. The true weights: MSB
    # +40, 1024 +20 LSB, the hand's noise.
    test cal_fault_swap_$kit [string map $K {
        make_ok $::rundir KIT=@KIT@ BLOCK=adc hand
        set base [file join $::rundir @KIT@ adc hand beh.tcl]
        set f [cal_params $::rundir true $base [list weights [cal_weights 40]]]
        set copy [design_copy [file join $::rundir design] sar_cal_swap.patch]
        foreach name {good swapped} {
            set dir [file join $::rundir cal_$name]
            set build [file join $::rundir beh_$name]
            if {$name eq "good"} {
                set r [cal::run $f $dir]
            } else {
                exec tclsh [file join $copy flow cal.tcl] -params $f -dir $dir 2>@1
                set r [flow::read_results [file join $dir results.tcl]]
                expect {[cal_ran_patched $r $copy]} "the calibration ran the patched copy's rtl/sar.v"
            }
            puts "@KIT@ $name: [cal_line $r]"
            puts "  corr_weights [dict get $r corr_weights] ([dict get $r params_cal])"
            set b [beh_run_short $build @KIT@ [dict get $r params_cal] [expr {$name eq "good" ? "" : $copy}]]
            puts "  make beh FORM=short PARAMS=params_cal: SNDR [format %.2f [dict get $b sndr]] dB, SFDR [format %.2f [dict get $b sfdr]] dB ([spec::judge adc_sndr [dict get $b sndr]])"
            dict set res $name [list $r $b]
        }
        lassign [dict get $res good] r b
        expect {[dict get $r wcal_err_max] <= 1.0} "unfaulted calibration within 1 LSB"
        expect {[spec::judge adc_sndr [dict get $b sndr]] eq "pass"} "unfaulted: the SNDR row met"
        lassign [dict get $res swapped] r b
        expect {[dict get $r wcal_err_max] > 100} "the swap makes the weights wrong: [dict get $r wcal_err]"
        expect {[dict get $b sndr] < 62 && [spec::judge adc_sndr [dict get $b sndr]] eq "miss"} "swapped: SNDR below 62 dB"
    }]
}

# make beh (short form) in a run folder of its own with a parameter file,
# in the design or in a copy of it (design_copy).
proc beh_run_short {build kit params {copy {}}} {
    if {$copy eq ""} {
        make_ok $build BLOCK=adc KIT=$kit FORM=short PARAMS=$params beh
    } else {
        make_copy_ok $copy $build BLOCK=adc KIT=$kit FORM=short PARAMS=$params beh
    }
    set f [file join $build $kit adc beh short results.tcl]
    if {![file exists $f]} { error "no results file $f" }
    flow::read_results $f
}
