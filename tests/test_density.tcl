# The behavioural converter's statistics (issue 7): the bit-true model
# against the ngspice view, its calibration against the SAR's own, the
# code-density predictions for a mis-sized MSB, histogram against search,
# the planted faults (MSB beyond the calibration range, a bit-order swap in
# the calibration path: tests/cases/sar_cal_swap.patch), the row edges,
# the major-carry reference and its hold, the Monte Carlo's draws and the
# stretch-row forms. Both kits.

# The flow's procs in this test process, for kit k.
proc dt_load {kit} {
    uplevel #0 [list source [file join $t::top flow carry.tcl]]
    uplevel #0 [list source [file join $t::top flow behmc.tcl]]
    uplevel #0 [list source [file join $t::top benches adc beh.tcl]]
    set flow::opt [dict create kit $kit block adc build $::rundir form short]
    kit::load $kit
}
# The kit's ideal parameter dict with some keys changed.
proc dt_params {kit {changes {}}} {
    set p [beh::params [file join $t::top tests cases adc_beh_ideal_$kit.tcl]]
    dict merge $p $changes
}
proc dt_file {p name} {
    set f [file join $::rundir $name.tcl]
    bt::write_params $f $p "test parameters ($name)"
    return $f
}
# Weights with cycle k's DAC weight changed by d LSB.
proc dt_weight {p k d} {
    set w [dict get $p weights]
    lset w $k [expr {[lindex $w $k] + $d}]
    dict set p weights $w
}
proc dt_say {f keys} { join [lmap k $keys { format "%s=%.4g" $k [dict get $f $k] }] " " }
# Static figures (ramp histogram and search, noise off) before (nominal
# correction) and after (calibration method m) for p.
proc dt_static {p {method ideal}} {
    set cal [bt::calibrate $p [file join $::rundir cal] $method]
    dens::static [bt::model $p] [dict create before [bt::nominal $p] after [dict get $cal corr_weights]]
}
# Whether result r (flow::write_results' _inputs) was made from the copy
# top's rtl/sar.v, and that file differs from the design's: the planted
# fault is what ran.
proc dt_ran_patched_rtl {r top} {
    set sv [file join $top rtl sar.v]
    set i [lsearch -exact -index 0 [dict get $r _inputs] $sv]
    expr {$i >= 0 && [lindex [dict get $r _inputs] $i 1] eq [flow::md5 $sv]
          && [flow::md5 $sv] ne [flow::md5 [file join $t::top rtl sar.v]]}
}
# Codes whose value in a list (first code code0) is above x.
proc dt_codes_above {vals code0 x} {
    set out {}
    set c $code0
    foreach v $vals { if {$v > $x} { lappend out $c }; incr c }
    return $out
}

foreach kit [kits] {
    set K [list @KIT@ $kit]

    # The bit-true model decides as the ngspice view does: a mismatched
    # converter (unit sigma 1 %, R-DAC 2 %, offset 0.37 LSB), noise off, at
    # 48 random levels and at 0.002 LSB either side of seven carries (the
    # bit-true model's own transition levels): the same raw words, the same
    # codes under the nominal and a calibrated correction, and the
    # Verilog's own code (nominal registers) equal to dsp::code.
    test bittrue_matches_ngspice_$kit [string map $K {
        dt_load @KIT@
        set p [dt_params @KIT@]
        bt::seed 77
        set p [bt::draw $p 0.01 0.02]
        dict set p offset [expr {0.37 * [beh::lsb $p]}]
        set m [bt::model $p]
        set cal [bt::calibrate $p [file join $::rundir cal] ideal]
        set corrs [dict create nominal [bt::nominal $p] calibrated [dict get $cal corr_weights]]
        set lv [dict get [dens::search $m [dict create n [bt::nominal $p]]] n]
        set us {}
        for {set i 0} {$i < 48} {incr i} { lappend us [expr {4096 * rand()}] }
        foreach c {512 1024 1536 2048 2560 3072 3584} {
            set t [lindex $lv [expr {$c - 1}]]
            lappend us [expr {$t - 0.002}] [expr {$t + 0.002}]
        }
        set r [lv::run $p $us [file join $::rundir spice] "bit-true proof"]
        set braws [bt::raws $m $us 0]
        set same 0
        foreach a [dict get $r raws] b $braws { if {$a eq $b} { incr same } }
        puts "raw words equal: $same of [llength $us] ([dict get $r secs] s in ngspice)"
        expect {$same == [llength $us]} "every raw word equal"
        dict for {name corr} $corrs {
            set sc [bt::codes [dict get $r raws] $corr 12]
            set bc [bt::codes $braws $corr 12]
            expect {$sc eq $bc} "codes equal under the $name correction"
        }
        # Codes either side of each carry differ: the levels straddle it.
        set bc [bt::codes $braws [bt::nominal $p] 12]
        set k 48
        foreach c {512 1024 1536 2048 2560 3072 3584} {
            expect {[lindex $bc $k] == $c - 1 && [lindex $bc [expr {$k + 1}]] == $c} "codes [expr {$c - 1}]/$c either side of its level"
            incr k 2
        }
        set lg [beh::code_log [file join $::rundir spice]]
        set vc [lmap x [dict get $lg frames] { dict get $x code }]
        expect {$vc eq [bt::codes $braws [bt::nominal $p] 12]} "the Verilog's code equals dsp::code (nominal weights)"
    }]

    # With noise the two views agree in distribution: 150 conversions at
    # each of three levels (one at a carry), comparator noise 0.45 LSB and
    # kT/C 0.1 LSB: the codes' mean within 0.15 LSB, their spread within
    # a third.
    test bittrue_noise_$kit [string map $K {
        dt_load @KIT@
        set lsb [beh::lsb [dt_params @KIT@]]
        set p [dt_params @KIT@ [list cmp_noise [expr {0.45 * $lsb}] ktc_noise [expr {0.1 * $lsb}] seed 31]]
        set us [concat [lrepeat 150 1000.5] [lrepeat 150 2048.25] [lrepeat 150 300.8]]
        set r [lv::run $p $us [file join $::rundir spice] "noise"]
        set sc [bt::codes [dict get $r raws] [bt::nominal $p] 12]
        bt::seed 31
        set bc [bt::codes [bt::raws [bt::model $p] $us 1] [bt::nominal $p] 12]
        foreach a {0 150 300} {
            set x [lrange $sc $a [expr {$a + 149}]]; set y [lrange $bc $a [expr {$a + 149}]]
            lassign [list [dsp::mean $x] [dsp::mean $y]] mx my
            set sx [expr {sqrt([dsp::mean [lmap v $x { expr {($v - $mx) ** 2} }]])}]
            set sy [expr {sqrt([dsp::mean [lmap v $y { expr {($v - $my) ** 2} }]])}]
            puts [format "level %.2f: ngspice mean %.3f sd %.3f, bit-true mean %.3f sd %.3f" [lindex $us $a] $mx $sx $my $sy]
            expect {abs($mx - $my) < 0.15} "means within 0.15 LSB at [lindex $us $a]"
            expect {$sy > 0.75 * $sx && $sy < 1.33 * $sx} "spreads within a third at [lindex $us $a]"
        }
    }]

    # The bit-true emulation of the SAR's calibration (the Monte Carlo's)
    # against cal::run (the SAR's own, in ngspice), noise off: the same
    # weight registers on two mismatch draws. The comparison sees a fault
    # in the SAR's calibration path: with tests/cases/sar_cal_swap.patch
    # (cycle i's weight into cycle i^1's register) on a copy of the
    # design, the copy's flow/cal.tcl on the first draw gives registers
    # hundreds of LSB off the emulation's.
    test cal_emulation_$kit [string map $K {
        dt_load @KIT@
        foreach seed {11 12} {
            bt::seed $seed
            set p [bt::draw [dt_params @KIT@] 0.003 0.05]
            dict set p offset [expr {(rand() - 0.5) * [beh::lsb $p]}]
            set e [bt::calibrate $p [file join $::rundir c$seed] emulate]
            set r [bt::calibrate $p [file join $::rundir c$seed] cal::run]
            puts "seed $seed: true [lmap w [lrange [dict get $p weights] 0 3] { format %.3f $w }]; emulate [dict get $e wcal]; cal::run [dict get $r wcal]"
            expect {[dict get $e wcal] eq [dict get $r wcal]} "the same weights (seed $seed)"
            dict set draw $seed [list $p $e]
        }
        lassign [dict get $draw 11] p e
        set copy [design_copy [file join $::rundir design] sar_cal_swap.patch]
        set dir [file join $::rundir c11_swap]
        file mkdir $dir
        set pf [file join $dir params.tcl]
        bt::write_params $pf $p "seed 11's draw, for the patched copy's cal::run"
        exec tclsh [file join $copy flow cal.tcl] -params $pf -dir [file join $dir cal] 2>@1
        set r [flow::read_results [file join $dir cal results.tcl]]
        expect {[dt_ran_patched_rtl $r $copy]} "the calibration ran the patched copy's rtl/sar.v"
        set d [tcl::mathfunc::max {*}[lmap a [dict get $e wcal] b [dict get $r wcal] { expr {abs($a - $b)} }]]
        puts "seed 11, sar_cal_swap.patch: emulate [dict get $e wcal]; the copy's cal::run [dict get $r wcal] ($d LSB apart)"
        expect {$d > 100} "the emulation and the patched SAR's calibration disagree: $d LSB"
    }]

    # The MSB mis-sized by k LSB (its DAC weight 2048 + k), noise off, the
    # rest ideal. Before calibration (nominal correction):
    #  - heavier (0 < k <= 64): no missing code; the transfer folds back by
    #    k at mid-scale (the MSB's decision waits until 2048 + k, the lower
    #    cycles with the redundant 64 reach codes 2048 .. 2047 + k first,
    #    then the MSB's branch starts again at 2048): those k codes come
    #    twice, histogram DNL +1 each; the first-level search sees the fold
    #    as code 2047 + k of width k + 1: DNL +k.
    #  - lighter (k < 0): the MSB trips at 2048 - |k| and its branch starts
    #    at code 2048: codes 2048 - |k| .. 2047 missing, DNL -1.
    #  - k = +80, past the redundancy: the lower cycles stop at 2111, code
    #    2111 takes 2048 + 80 - 2111 = 17 LSB more (+17 in the histogram),
    #    codes 2048 .. 2110 come twice; the search: +80 at 2111.
    # After calibration (the true weight in the correction): every k in
    # -8 .. +64 exact (DNL 0, no missing code); +65: code 2112 missing
    # (adc_missing fails), code 2111 twice as wide; +80: codes 2112 ..
    # 2127 missing and code 2111 at +16: adc_dnl fails too.
    test density_msb_k_$kit [string map $K {
        dt_load @KIT@
        set t0 [clock milliseconds]
        foreach k {8 -8 40 64 65 80} {
            set s [dt_static [dt_weight [dt_params @KIT@] 0 $k]]
            set b [dict get $s before]; set a [dict get $s after]
            set hb [dict get $b hist]; set sb [dict get $b search]
            puts [format "k %+d before: hist DNL %+.3f/%+.3f missing %d, search DNL %+.3f at %d; after: DNL %+.3f/%+.3f missing %d" \
                      $k [dict get $hb dnl_max] [dict get $hb dnl_min] [dict get $b missing] [dict get $sb dnl_max] \
                      [dict get $sb dnl_max_code] [dict get $a dnl_max] [dict get $a dnl_min] [dict get $a missing]]
            set plus1 [dt_codes_above [dict get $hb dnl_list] 1 0.5]
            if {$k > 0 && $k <= 64} {
                expect {[dict get $b missing] == 0} "k $k before: no missing code"
                set want {}
                for {set c 2048} {$c < 2048 + $k} {incr c} { lappend want $c }
                expect {$plus1 eq $want} "k $k before: codes 2048 .. [expr {2047 + $k}] at +1 (got [lrange $plus1 0 5] ...)"
                expect {abs([dict get $hb dnl_max] - 1) < 0.05} "k $k before: histogram DNL max +1"
                expect {abs([dict get $sb dnl_max] - $k) < 0.03 * $k + 0.05 && [dict get $sb dnl_max_code] == 2047 + $k} "k $k before: search DNL +$k at [expr {2047 + $k}] (in LSB of the end-point width, 3 %)"
            }
            if {$k < 0} {
                set want {}
                for {set c [expr {2048 + $k}]} {$c < 2048} {incr c} { lappend want $c }
                expect {[dict get $b missing_codes] eq $want} "k $k before: missing [lindex $want 0] .. 2047 (got [dict get $b missing_codes])"
                expect {abs([dict get $b dnl_min] + 1) < 1e-9} "k $k before: DNL -1"
            }
            if {$k == 80} {
                expect {[dict get $b missing] == 0} "k 80 before: no missing code"
                expect {[llength $plus1] == 64 && abs([dict get $hb dnl_max] - 17) < 0.03 * 17 + 0.05 && [dict get $hb dnl_max_code] == 2111} "k 80 before: 63 codes at +1 and 2111 at +17"
                expect {abs([dict get $sb dnl_max] - 80) < 0.03 * 80} "k 80 before: search +80"
            }
            if {$k <= 64} {
                expect {abs([dict get $a dnl_max]) < 0.07 && abs([dict get $a dnl_min]) < 0.07 && [dict get $a missing] == 0} "k $k after calibration: DNL 0, no missing code"
                expect {[spec::judge adc_dnl [dict get $a dnl]] eq "pass" && [spec::judge adc_missing [dict get $a missing]] eq "pass"} "k $k after: the rows met"
            }
            if {$k == 65} {
                expect {[dict get $a missing_codes] eq {2112}} "k 65 after: code 2112 missing"
                expect {[spec::judge adc_missing [dict get $a missing]] eq "miss"} "k 65 after: adc_missing fails"
            }
            if {$k == 80} {
                set want {}
                for {set c 2112} {$c < 2128} {incr c} { lappend want $c }
                expect {[dict get $a missing_codes] eq $want} "k 80 after: 2112 .. 2127 missing"
                expect {abs([dict get $a dnl_max] - 16) < 0.1} "k 80 after: DNL +16 at 2111"
                expect {[spec::judge adc_dnl [dict get $a dnl]] eq "miss"} "k 80 after: adc_dnl fails"
            }
        }
        puts "[expr {([clock milliseconds] - $t0) / 1000.0}] s"
    }]

    # The same through the bench (make density, short form) with the
    # flow's calibration (cal::run, the SAR's own in ngspice): the MSB 40
    # LSB heavier is put right; 80 LSB heavier, the brief's planted fault,
    # fails adc_dnl after calibration (the SAR's measurement of the MSB
    # saturates where its lower cycles end, so code 2111 stays 17 LSB wide).
    test density_planted_msb_$kit [string map $K {
        dt_load @KIT@
        foreach {k want} {40 pass 80 miss} {
            set f [dt_file [dt_weight [dt_params @KIT@] 0 $k] msb$k]
            make_ok [file join $::rundir b$k] BLOCK=adc KIT=@KIT@ FORM=short PARAMS=$f density
            set r [flow::read_results [file join $::rundir b$k @KIT@ adc density short results.tcl]]
            puts "MSB +$k: [dt_say $r {dnl_before missing_before dnl missing dnl_hist dnl_search}] wcal [dict get $r wcal]"
            expect {[dict get $r cal_method] eq "cal::run"} "the SAR's calibration ran"
            expect {[spec::judge adc_dnl [dict get $r dnl_before]] eq "miss"} "MSB +$k before calibration: adc_dnl fails (the fold)"
            expect {[spec::judge adc_dnl [dict get $r dnl]] eq $want} "MSB +$k after calibration: adc_dnl $want"
            if {$k == 40} { expect {[dict get $r missing] == 0} "MSB +40 after calibration: no missing code" }
        }
    }]

    # DNL from the histogram against DNL from the search, noise off, a
    # mismatch draw after calibration: code for code within 0.08 LSB (the
    # sine histogram's N = 2^18 quantises a width to 1/40 of a code at
    # mid-scale). A swapped pair of adjacent weights (32 and 16) in the
    # search's correction puts them 16 LSB apart; in the histogram's it
    # changes nothing (it reorders segments of codes, each as wide as
    # before), which is why the DNL reported is the worst of both methods:
    # that figure fails adc_dnl. The same swap in the DAC fails adc_dnl. The figure reported is
    # the worst of both signs: -0.8 when the MSB is 0.8 LSB light, +16 (a
    # miss) when the minimum alone (-1) would pass.
    test density_hist_vs_search_$kit [string map $K {
        dt_load @KIT@
        bt::seed 5
        set p [bt::draw [dt_params @KIT@] 0.003 0.05]
        dict set p offset [expr {0.2 * [beh::lsb $p]}]
        set m [bt::model $p]
        set corr [dict get [bt::calibrate $p [file join $::rundir cal] ideal] corr_weights]
        set swapped $corr
        lset swapped 7 [lindex $corr 8]; lset swapped 8 [lindex $corr 7]
        set s [dens::sine_hist $m $p [dict create right $corr swapped $swapped] 18]
        set lv [dens::search $m [dict create right $corr swapped $swapped]]
        proc diff {a b} { set d 0.0; foreach x $a y $b { set d [expr {max($d, abs($x - $y))}] }; return $d }
        set hr [dens::hist_figures [dict get $s hist right] sine]
        set hs [dens::hist_figures [dict get $s hist swapped] sine]
        set gr [dens::search_figures [dict get $lv right] 12]
        set gs [dens::search_figures [dict get $lv swapped] 12]
        set d0 [diff [dict get $hr dnl_list] [dict get $gr dnl_list]]
        set d1 [diff [dict get $hs dnl_list] [dict get $gr dnl_list]]
        set d2 [diff [dict get $hr dnl_list] [dict get $gs dnl_list]]
        puts [format "histogram vs search: %.4f LSB (fewest hits %d); histogram swapped %.2f; search swapped %.2f; DNL hist %+.3f/%+.3f search %+.3f/%+.3f" \
                  $d0 [dict get $hr hits_min] $d1 $d2 [dict get $hr dnl_max] [dict get $hr dnl_min] [dict get $gr dnl_max] [dict get $gr dnl_min]]
        expect {$d0 < 0.08} "histogram and search agree code for code within 0.08 LSB: $d0"
        expect {abs([dict get $hr dnl_max] - [dict get $gr dnl_max]) < 0.08 && abs([dict get $hr dnl_min] - [dict get $gr dnl_min]) < 0.08} "their extremes agree"
        expect {$d2 > 10} "a swapped pair in the search's correction is caught: $d2 LSB apart"
        # In the histogram's it cannot be: the swap reorders code segments of
        # equal width. Hence the DNL reported takes the search's as well.
        expect {$d1 < 0.5} "the histogram is blind to it: $d1"
        set w [dens::worst [expr {max([dict get $hs dnl_max], [dict get $gs dnl_max])}] [expr {min([dict get $hs dnl_min], [dict get $gs dnl_min])}]]
        expect {[spec::judge adc_dnl $w] eq "miss" && [spec::judge adc_dnl [dict get $hs dnl]] eq "pass"} "the worst of both fails adc_dnl ($w), the histogram's alone passes"
        # The swap in the DAC (the converter's fault).
        set q [dict get $p weights]
        set w7 [lindex $q 7]; lset q 7 [lindex $q 8]; lset q 8 $w7
        set f [dict get [dens::static [bt::model [dict set p weights $q]] [dict create after $corr]] after]
        puts "DAC 32/16 swapped: [dt_say $f {dnl dnl_max dnl_min missing}] hist [dict get $f hist dnl] search [dict get $f search dnl]"
        expect {[spec::judge adc_dnl [dict get $f dnl]] eq "miss"} "a bit-order swap in the DAC fails adc_dnl"
        # Worst of both signs.
        set f [dict get [dt_static [dt_weight [dt_params @KIT@] 0 -0.8]] before]
        puts "MSB -0.8: [dt_say $f {dnl dnl_max dnl_min}]"
        expect {abs([dict get $f dnl] + 0.8) < 0.07 && [dict get $f dnl_max] < 0.1} "MSB 0.8 light: DNL -0.8 reported, not the max"
        set f [dict get [dt_static [dt_weight [dt_params @KIT@] 0 80]] after]
        expect {abs([dict get $f dnl] - 16) < 0.1 && [dict get $f dnl_min] == -1.0} "MSB +80 calibrated: +16 reported, not the min"
        expect {[spec::judge adc_dnl [dict get $f dnl_min]] eq "pass" && [spec::judge adc_dnl [dict get $f dnl]] eq "miss"} "min alone would pass, the worst fails"
    }]

    # A bit-order swap planted in the calibration path
    # (tests/cases/sar_cal_swap.patch on a copy of the design: 2048 <->
    # 1024, 512 <-> 256 registers; make density in the copy, whose
    # cal::run calibrates the patched rtl/sar.v) fails adc_dnl after
    # calibration, through the bench; the histogram alone cannot see it
    # (the swap only reorders code segments of equal width), the search
    # can.
    test density_cal_swap_$kit [string map $K {
        dt_load @KIT@
        set copy [design_copy [file join $::rundir design] sar_cal_swap.patch]
        set f [file join $copy tests cases adc_beh_ideal_@KIT@.tcl]
        make_copy_ok $copy $::rundir BLOCK=adc KIT=@KIT@ FORM=short PARAMS=$f density
        set r [flow::read_results [file join $::rundir @KIT@ adc density short results.tcl]]
        puts "sar_cal_swap.patch: [dt_say $r {dnl_before dnl dnl_hist dnl_max_search dnl_min_search missing}] corr [dict get $r corr_after]"
        expect {[dict get $r cal_method] eq "cal::run" && [dt_ran_patched_rtl $r $copy]} "the SAR's calibration ran on the patched copy's rtl/sar.v"
        expect {[lrange [dict get $r corr_after] 0 3] eq {1024 2048 256 512}} "the swap reached the correction"
        expect {[spec::judge adc_dnl [dict get $r dnl_before]] eq "pass"} "before calibration the row is met"
        expect {[spec::judge adc_dnl [dict get $r dnl]] eq "miss"} "after the swapped calibration adc_dnl fails"
        expect {abs([dict get $r dnl_hist]) < 1} "the histogram alone is blind to it"
    }]

    # Row edges, both sides, bit-true static figures: a fold of 0.95 LSB
    # at the 128 LSB carries (that cycle's DAC weight 0.95 over its
    # correction) passes adc_dnl, 1.05 fails; 0.95 light passes adc_missing,
    # 1.05 light loses a code; an offset of +-0.95 LSB passes adc_offset,
    # +-1.05 fails, with its sign.
    test density_edges_$kit [string map $K {
        dt_load @KIT@
        foreach {d want} {0.95 pass 1.05 miss} {
            set f [dict get [dt_static [dt_weight [dt_params @KIT@] 4 $d]] before]
            puts "128 LSB cycle +$d: [dt_say $f {dnl dnl_max dnl_min missing}]"
            expect {[spec::judge adc_dnl [dict get $f dnl]] eq $want} "fold $d: adc_dnl $want"
            set f [dict get [dt_static [dt_weight [dt_params @KIT@] 4 -$d]] before]
            puts "128 LSB cycle -$d: [dt_say $f {dnl dnl_max dnl_min missing}]"
            expect {[spec::judge adc_missing [dict get $f missing]] eq $want} "light $d: adc_missing $want"
        }
        foreach {o want} {0.95 pass 1.05 miss -0.95 pass -1.05 miss} {
            set p [dt_params @KIT@]
            dict set p offset [expr {$o * [beh::lsb $p]}]
            set f [dict get [dt_static $p] after]
            puts "offset $o: [dt_say $f {offset offset_mid}]"
            expect {abs([dict get $f offset] - $o) < 0.01} "offset $o LSB measured with its sign"
            expect {[spec::judge adc_offset [dict get $f offset]] eq $want} "offset $o: adc_offset $want"
        }
    }]

    # Major carries (make carry, short form, the calibration emulated: the
    # SAR's own is tested above): ngspice and the bit-true
    # model give the same levels within 0.005 LSB, and the committed
    # reference's within 0.01 LSB; the hold of 0.25 LSB: a view with its
    # carries 0.2 LSB off passes, 0.3 LSB off fails.
    test carry_reference_$kit [string map $K {
        dt_load @KIT@
        set ref [file join $t::top tests cases adc_carry_@KIT@.tcl]
        make_ok $::rundir BLOCK=adc KIT=@KIT@ FORM=short PARAMS=[file join $t::top tests cases adc_beh_ideal_@KIT@.tcl] REF=$ref CALMETHOD=emulate carry
        set r [flow::read_results [file join $::rundir @KIT@ adc carry short results.tcl]]
        puts "[dt_say $r {hold_max spice_bittrue_max ref_max offset offset_mid}] [dict get $r spice_levels]"
        expect {[dict get $r spice_codes] eq {1024 2048 3072}} "the short list"
        expect {[dict get $r spice_bittrue_max] < 0.005} "ngspice and bit-true within 0.005 LSB"
        expect {[dict get $r ref_max] < 0.01 && [dict get $r ref_fail] == 0} "the committed reference within 0.01 LSB"
        set reflv [carry::ref_levels $ref]
        foreach {o fails} {0.2 0 -0.2 0 0.3 3 -0.3 3} {
            set p [dt_params @KIT@]
            dict set p offset [expr {$o * [beh::lsb $p]}]
            set s [carry::spice_search $p {1024 2048 3072} [dict create after [bt::nominal $p]] [file join $::rundir o$o] [file join $t::top benches adc beh.cir]]
            set lv [dict create]
            foreach {c v} [dict get $s after] { dict set lv $c $v }
            lassign [carry::hold_check $lv $reflv 0.25] mx nf
            puts "offset $o LSB: carries moved by up to $mx LSB, $nf beyond the hold"
            expect {$nf == $fails} "offset $o: $fails carries beyond 0.25 LSB"
        }
    }]

    # The Monte Carlo's draws: over 2000 seeds, the mid-scale step (MSB
    # against every lower binary weight and the R-DAC's unit) has the hand
    # analysis' sigma 8 su sqrt(512) within 5 %, an R-DAC step the string's
    # (rs sqrt(7/8), the taps share the string's total) within 10 %, the
    # offset before trim 5 LSB within 5 % and after trim inside +-0.5 LSB;
    # a seed gives the same draw twice; make behmc writes its yields.
    test behmc_draws_$kit [string map $K {
        dt_load @KIT@
        set p0 [dt_params @KIT@]
        set mm {su 0.003 rs 0.05}
        set os [list [spec::get cmp_offset_sigma -max] [spec::get cmp_offset_trimmed -max]]
        set steps {}; set rsteps {}; set obs {}; set oas {}
        for {set i 0} {$i < 2000} {incr i} {
            lassign [behmc::sample $p0 $mm $os [expr {4242 + $i}]] p ob oa
            set w [dict get $p weights]; set l [dict get $p rdac_levels]
            set rest [expr {[tcl::mathop::+ {*}[lrange $w 1 5]] + [tcl::mathop::+ {*}[lrange $w 7 9]] + [lindex $l 7] * 8.0 / 7}]
            lappend steps [expr {[lindex $w 0] - $rest}]
            lappend rsteps [expr {[lindex $l 4] - [lindex $l 3]}]
            lappend obs $ob; lappend oas $oa
        }
        proc sd {v} { set m [dsp::mean $v]; expr {sqrt([dsp::mean [lmap x $v { expr {($x - $m) ** 2} }]])} }
        set want [expr {8 * 0.003 * sqrt(512)}]
        puts [format "mid-scale step sd %.4f (want %.4f); R-DAC step sd %.4f (want %.4f); offset sd %.3f, trimmed %.3f .. %.3f" \
                  [sd $steps] $want [sd $rsteps] [expr {0.05 * sqrt(7 / 8.0)}] [sd $obs] [tcl::mathfunc::min {*}$oas] [tcl::mathfunc::max {*}$oas]]
        expect {abs([sd $steps] / $want - 1) < 0.05} "mid-scale step sigma"
        expect {abs([sd $rsteps] / (0.05 * sqrt(7 / 8.0)) - 1) < 0.1} "R-DAC step sigma"
        expect {abs([sd $obs] / 5.0 - 1) < 0.05} "offset sigma before trim"
        expect {[tcl::mathfunc::max {*}[lmap v $oas { expr {abs($v)} }]] <= 0.5} "trimmed offsets inside +-0.5 LSB"
        set a [behmc::draw $p0 $mm $os 4300 emulate $::rundir]
        set b [behmc::draw $p0 $mm $os 4300 emulate $::rundir]
        expect {$a eq $b} "seed 4300 drawn twice: the same"
        make_ok $::rundir BLOCK=adc KIT=@KIT@ hand
        make_ok $::rundir BLOCK=adc KIT=@KIT@ RUNS=3 behmc
        set r [flow::read_results [file join $::rundir @KIT@ adc behmc n3 results.tcl]]
        puts [dt_say $r {yield_all yield_all_before yield_dnl yield_sndr yield_offset_before dnl_worst sndr_worst}]
        foreach k {yield_dnl yield_missing yield_sndr yield_offset yield_all yield_dnl_before yield_offset_before} {
            expect {[dict get $r $k] >= 0 && [dict get $r $k] <= 1} "$k a fraction"
        }
        expect {[dict get $r runs] == 3 && [flow::stale [file join $::rundir @KIT@ adc behmc n3 results.tcl]] eq ""} "3 draws, a fresh result"
    }]

    # The stretch rows' forms on the ideal converter (noise off): each
    # within 0.5 dB of an ideal quantiser of the same samples; the
    # undersampled input coherent above fs, aliasing to fs/10 within a bin;
    # the low-rate mode's frame 6.25 us with the same bit cycle. The runs:
    # the reference flow "beh"'s make beh FORM=under_short and slow_short
    # on the ideal file (with CAL=1, whose calibrated figures come beside
    # these from the same conversions; behds_short_* reads them too).
    test beh_stretch_$kit -needs beh [string map $K {
        dt_load @KIT@
        set u [beh_ref @KIT@ under_short]
        puts [dt_say $u {sndr_under sndr_ideal fin fin_alias j n}]
        set fs [dict get $u fs]
        expect {abs([dict get $u fin] - $fs * (1 + [dict get $u j] / double([dict get $u n]))) < 1e-3} "fin = fs + J fs/N"
        expect {[beh::gcd [dict get $u j] [dict get $u n]] == 1} "J coprime with N"
        expect {abs([dict get $u fin_alias] - $fs / 10) <= $fs / [dict get $u n]} "alias within a bin of fs/10"
        expect {abs([dict get $u sndr_under] - [dict get $u sndr_ideal]) < 0.5} "undersampled SNDR at the ideal quantiser's"
        set s [beh_ref @KIT@ slow_short]
        puts [dt_say $s {sndr_slow sndr_ideal fs fin tbit tstrack}]
        expect {abs([dict get $s fs] - 160e3) < 1e-6 && abs([dict get $s tbit] - 120e-9 / 13) < 1e-15} "160 kS/s, the same bit cycle"
        expect {abs([dict get $s tstrack] + 13 * [dict get $s tbit] - 6.25e-6) < 1e-15} "frame 6.25 us"
        expect {abs([dict get $s sndr_slow] - [dict get $s sndr_ideal]) < 0.5} "low-rate SNDR at the ideal quantiser's"
    }]
}

# The behavioural datasheet from the short forms (ideal parameters, the
# ideal calibration for speed): every converter row and stretch row in its
# table with a verdict, the yield table, the carry table, both plots. The
# hand analysis and the three make beh runs (FORM=short, under_short,
# slow_short, CAL=1) are the reference flow "beh"'s (the same make
# targets and variables), copied into this run folder; density, carry and
# behmc run here.
foreach kit [kits] {
    test behds_short_$kit -needs beh [string map [list @KIT@ $kit] {
        set pf [file join $t::top tests cases adc_beh_ideal_@KIT@.tcl]
        set v [list BLOCK=adc KIT=@KIT@ PARAMS=$pf CALMETHOD=ideal]
        foreach form {short under_short slow_short} {
            set r [beh_ref @KIT@ $form]
            expect {[dict get $r cal_method] eq "ideal" && [dict exists $r sndr_cal]} "the reference flow's $form run with CAL=1, the ideal calibration: $r"
        }
        file mkdir [file join $::rundir @KIT@ adc beh]
        file copy [file join $::mainbuild @KIT@ adc hand] [file join $::rundir @KIT@ adc hand]
        foreach form {short under_short slow_short} {
            file copy [file join $::mainbuild @KIT@ adc beh $form] [file join $::rundir @KIT@ adc beh $form]
        }
        make_ok $::rundir {*}$v FORM=short density
        make_ok $::rundir {*}$v FORM=short carry
        make_ok $::rundir {*}$v RUNS=2 behmc
        set out [file join $::rundir reports]
        set log [exec tclsh [file join $t::top flow behds.tcl] -kit @KIT@ -block adc -build $::rundir -form short -out $out]
        puts $log
        set md [flow::slurp [file join $out adc-beh-@KIT@.md]]
        foreach row {adc_rate adc_missing adc_dnl adc_sndr adc_offset adc_sndr_under adc_sndr_slow} {
            expect {[regexp "\\| $row \\| \[^\n\]*\\| (PASS|FAIL|stretch: pass|stretch: miss) \\|" $md]} "a line with a verdict for $row"
        }
        expect {[string first "## Monte Carlo yield" $md] > 0 && [string first "## Major-carry reference" $md] > 0} "yield and carry sections"
        expect {[regexp {\| 2048 \| 2048 \| 2048\.0000} $md]} "the 2048 carry at 2048 LSB"
        foreach png {fft dnl} { expect {[file size [file join $out adc-beh-@KIT@-$png.png]] > 10000} "the $png plot drawn" }
    }]
}
