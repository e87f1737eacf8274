# The C-DAC (issue 14), both kits: its weights bench held against
# independent figures, its rows, the behavioural converter on its
# extracted weights, and the brief's planted faults that live in it.
# The reference flow "cdac" (tests/run.tcl): make BLOCK=cdac FORM=short
# MCRUNS=4 signoff on both kits, into the shared run folder.

# The bench's procs in this test's process, for a kit.
proc cdac_load {kit} {
    use_kit $kit
    dict set flow::opt block cdac
    uplevel #0 [list source [file join $t::top benches cdac bench.tcl]]
    if {![info exists ::beh::keys]} { uplevel #0 [list source [file join $t::top benches adc beh.tcl]] }
}
proc cdac_results {build kit args} {
    set f [file join $build $kit cdac {*}$args results.tcl]
    if {![file exists $f]} { error "no results file $f" }
    flow::read_results $f
}

# Capacitances of both sides as the bench reads them (dict side -> pin ->
# F): ideal units of cu, each group's units moved by the extra units given
# (dict "side group" -> units), the top plate's parasitic a fraction of
# its side's array.
proc cdac_caps {cu extra par} {
    set caps [dict create]
    foreach side {p n} {
        set sum 0.0
        foreach g [bench::groups] {
            set u [expr {[bench::units $g] + ([dict exists $extra "$side $g"] ? [dict get $extra "$side $g"] : 0.0)}]
            dict set caps $side [bench::pin $side $g] [expr {$u * $cu}]
            set sum [expr {$sum + $u * $cu}]
        }
        dict set caps $side top$side [expr {$sum * (1 + [dict get $par $side])}]
    }
    return $caps
}

# Each worst value the bench reports, on unequal inputs in both orders: the
# calibrated and uncalibrated groups' largest and smallest errors, the top
# plate's worse side. Swapping min and max (or p and n) fails one order.
test cdac_weights_extremes {
    cdac_load sky130
    foreach {extra want} {
        {{p b8} 2.0 {n b8} 2.0 {p b6} -1.0 {n b6} -1.0} {cal_err_max b8 cal_err_min b6}
        {{p b8} -2.0 {n b8} -2.0 {p b6} 1.0 {n b6} 1.0} {cal_err_max b6 cal_err_min b8}
        {{p b4} 0.03 {n b4} 0.03 {p b0} -0.02 {n b0} -0.02} {uncal_err_max b4 uncal_err_min b0}
        {{p b4} -0.03 {n b4} -0.03 {p b0} 0.02 {n b0} 0.02} {uncal_err_max b0 uncal_err_min b4}
    } {
        set w [bench::weights [cdac_caps 10e-15 $extra {p 0.01 n 0.01}]]
        dict for {fig g} $want {
            expect {abs([dict get $w $fig] - [dict get $w err_$g]) < 1e-9} "$fig is group $g's error ($extra): $fig [dict get $w $fig], err_$g [dict get $w err_$g]"
        }
        foreach g [bench::groups] {
            if {[dict get $w err_$g] > [dict get $w [expr {$g in [bench::c cal_groups] ? "cal_err_max" : "uncal_err_max"}]] + 1e-12} { error "$g above the max" }
            if {[dict get $w err_$g] < [dict get $w [expr {$g in [bench::c cal_groups] ? "cal_err_min" : "uncal_err_min"}]] - 1e-12} { error "$g below the min" }
        }
    }
    foreach {par worse} {{p 0.02 n 0.01} p {p 0.01 n 0.02} n} {
        set w [bench::weights [cdac_caps 10e-15 {} $par]]
        expect {abs([dict get $w top_ratio] - [dict get $par $worse]) < 1e-9} "top_ratio the worse side ($worse) of $par: [dict get $w top_ratio]"
    }
    # A group moved by a known amount reads back at that amount against the
    # uncalibrated groups' unit: +10 units on the MSB of both sides is +80
    # LSB (the calibration's view: beyond its 64), the weight the converter
    # sees 258 x 520/530 units; +1 unit on b4 is +8 LSB less its share of
    # the 41 units it now makes with the others.
    set w [bench::weights [cdac_caps 10e-15 {{p b8} 10.0 {n b8} 10.0} {p 0 n 0}]]
    expect {abs([dict get $w err_b8] - 80.0) < 1e-9} "MSB +10 units: error 80 LSB, got [dict get $w err_b8]"
    expect {abs([dict get $w n_b8] - 266.0*520/530) < 1e-9} "MSB +10 units: weight 266 x 520/530 units, got [dict get $w n_b8]"
    set w [bench::weights [cdac_caps 10e-15 {{p b4} 1.0 {n b4} 1.0} {p 0 n 0}]]
    expect {abs([dict get $w err_b4] - 8*(17*40/41.0 - 16)) < 1e-9} "b4 +1 unit: error 8 (17 x 40/41 - 16) LSB, got [dict get $w err_b4]"
}

# The parameter file the bench writes: weights and levels at atten times
# the measured ratios, and the DAC shift that keeps the scaled swing centred.
# The bit-true converter on it (noise off) puts 0 V at code 2048 and a
# quarter of full scale 1024/atten codes above it, to the code.
test cdac_params_centred {
    cdac_load sky130
    uplevel #0 [list source [file join $t::top flow dsp.tcl]]
    uplevel #0 [list source [file join $t::top flow bittrue.tcl]]
    set base [file join $t::top tests cases adc_beh_ideal_sky130.tcl]
    foreach par {0.0 0.05} {
        set w [bench::weights [cdac_caps 10e-15 {} [list p $par n $par]]]
        set f [bench::write_params $w $base [file join $::rundir beh$par.tcl]]
        set p [beh::params $f]
        set att [expr {1/(1+$par)}]
        expect {abs([lindex [dict get $p weights] 0] - 2048*$att) < 1e-3} "MSB weight 2048 x $att: [lindex [dict get $p weights] 0]"
        expect {abs([lindex [dict get $p rdac_levels] 7] - 7*$att) < 1e-3} "top R-DAC level 7 x $att"
        set m [bt::model $p]
        set dict_lsb [beh::lsb $p]
        foreach {v want} [list 0.0 2048 [expr {0.5*[dict get $p vref]}] [expr {2048 + 1024/$att}]] {
            set u [expr {($v + [dict get $p vref]) / $dict_lsb + 0.3}]
            set code [dsp::code [bt::raw $m $u] [dict get $p corr_weights] 12]
            expect {abs($code - $want) <= 1.0} "atten $att: $v V (+0.3 LSB) converts to about $want, got $code"
        }
    }
}

# A weights log that cannot be read whole is refused: a CAP line garbled,
# a group missing, no log at all.
test input_cdac_weights_log {
    cdac_load sky130
    set good [cdac_caps 10e-15 {} {p 0.01 n 0.01}]
    set lines {}
    dict for {side pins} $good { dict for {pin v} $pins { lappend lines "CAP 0 $side $pin $v" } }
    expect {[dict size [bench::caps [join $lines \n]]] == 1} "the whole log reads"
    set bad [lreplace $lines 3 3 "CAP 0 p bp5 1.0e-1x"]
    expect {[catch {bench::caps [join $bad \n]}]} "a garbled value is refused"
    set short [lsearch -all -inline -not $lines "CAP 0 n bn3 *"]
    expect {[catch {bench::weights [dict get [bench::caps [join $short \n]] 0]}]} "a missing group is refused"
    set dir [file join $::rundir empty]
    file mkdir $dir
    expect {[catch {bench::pvt_figures $dir tt}]} "no log: refused"
    # The hand analysis' parameter file the weights are written over:
    # missing, refused.
    dict set flow::opt build [file join $::rundir nobuild]
    set rc [catch {bench::hand_file beh.tcl} e]
    expect {$rc && [string match *hand* $e]} "no hand analysis: refused ($e)"
}

# The behavioural benches asked for the extracted weights of a run folder
# that has none: refused, no result written.
test input_beh_weights_missing {
    lassign [make_run $::rundir KIT=sky130 BLOCK=adc FORM=short WEIGHTS=extracted beh] rc out
    expect {$rc != 0 && [string match "*no extracted weights*" $out]} "make beh WEIGHTS=extracted without them fails: $out"
    expect {![file exists [file join $::rundir sky130 adc beh short results.tcl]]} "no result written"
    lassign [make_run $::rundir KIT=sky130 BLOCK=adc FORM=short WEIGHTS=extracted:nokit density] rc out
    expect {$rc != 0 && [string match "*no PVT corner 'nokit'*" $out]} "an unknown corner refused: $out"
}

foreach kit [kits] {
    set K [list @KIT@ $kit]

    # Every C-DAC row met (or standing on the unmet list) in the reference
    # flow's short form; the Monte Carlo rows (4 runs there) judged on the
    # committed datasheet.
    test cdac_rows_$kit -needs cdac [string map $K {
        set rows [spec::rows {-block cdac -kits @KIT@}]
        set rc [catch {exec tclsh [file join $t::top flow check.tcl] -build $::mainbuild -kit @KIT@ -rows $rows} out]
        puts $out
        expect {$rc == 0} "the C-DAC's rows to pass:\n$out"
        foreach row $rows {
            set v [expr {[spec::is_unmet $row @KIT@] ? "UNMET" : "PASS"}]
            expect {[regexp "(?n)^$v +$row +@KIT@ " $out]} "$row $v on @KIT@"
        }
        expect {![regexp {(?n)^STALE} $out]} "no stale result"
    }]

    # Independent of the bench (no ngspice on the array, no R+C
    # extraction): each group's drawn MIM area and perimeter, read from the
    # layout's LVS extraction, times the kit's density and fringe (the hand
    # analysis' probe of single devices) against the bench's extracted
    # capacitance at the nominal corner: every group within 10 % of its
    # drawn value, and within 0.5 % of the groups' common ratio. Magic's
    # extraction adds each unit's own top-to-bottom plate fringe beside the
    # device (measured: +6.1 % on SKY130, +3.6 % on SG13G2, the same for
    # every group to 0.1 %: a gain of the array, not a ratio error); a
    # factor 2 or two groups swapped is 50 % or more. Then the same
    # comparison on the extraction's groups swapped (b6 and b5) and one
    # halved must fail.
    test cdac_weights_drawn_$kit -needs cdac [string map $K {
        cdac_load @KIT@
        set hand [flow::read_results [file join $::mainbuild @KIT@ adc hand results.tcl]]
        set ca [dict get $hand mim_ca]; set cp [dict get $hand mim_cp]
        set lay [file join $::mainbuild @KIT@ cdac lvs cdac_layout.spice]
        set mim [string tolower [kit::get mim]]
        set drawn [dict create]
        foreach line [split [regsub -all {\n\+} [flow::slurp $lay] " "] \n] {
            set w [regexp -all -inline {\S+} [string tolower $line]]
            if {[llength $w] < 4 || [lindex $w 3] ne $mim} continue
            set ww ""; set ll ""
            foreach t [lrange $w 4 end] {
                if {[regexp {^w=(.*)$} $t -> v]} { set ww [flow::length_um $v] }
                if {[regexp {^l=(.*)$} $t -> v]} { set ll [flow::length_um $v] }
            }
            expect {$ww ne "" && $ll ne ""} "W and L on $line"
            set k [lsort [lrange $w 1 2]]
            dict set drawn $k [expr {([dict exists $drawn $k] ? [dict get $drawn $k] : 0.0) + $ca*$ww*$ll + $cp*2*($ww+$ll)}]
        }
        set r [cdac_results $::mainbuild @KIT@ sim pex [lindex [spec::pvt_corners @KIT@] 0]]
        # {worst |ratio - 1|, where; worst |ratio / mean ratio - 1|, where}
        proc compare {r drawn} {
            set q [dict create]
            foreach side {p n} {
                foreach g [bench::groups] {
                    set k [lsort [list top$side [bench::pin $side $g]]]
                    if {![dict exists $drawn $k]} { return [list 1e9 "no drawn capacitor between $k" 1e9 ""] }
                    dict set q "$side $g" [expr {[dict get $r c_${side}_$g] / [dict get $drawn $k]}]
                }
            }
            set mean [expr {[tcl::mathop::+ {*}[dict values $q]] / [dict size $q]}]
            set wa 0.0; set aa ""; set wr 0.0; set ar ""
            dict for {at v} $q {
                if {abs($v - 1) > $wa} { set wa [expr {abs($v - 1)}]; set aa $at }
                if {abs($v / $mean - 1) > $wr} { set wr [expr {abs($v / $mean - 1)}]; set ar $at }
            }
            list $wa $aa $wr $ar
        }
        proc fails {c} { expr {[lindex $c 0] > 0.10 || [lindex $c 2] > 0.005} }
        lassign [compare $r $drawn] wa aa wr ar
        puts "worst |extracted / drawn - 1| [format %.4f $wa] at $aa; worst spread about the common ratio [format %.5f $wr] at $ar"
        expect {$wa <= 0.10} "every group within 10 % of its drawn capacitance: [format %.4f $wa] at $aa"
        expect {$wr <= 0.005} "every group within 0.5 % of the common ratio: [format %.5f $wr] at $ar"
        set swapped $r
        foreach side {p n} { dict set swapped c_${side}_b6 [dict get $r c_${side}_b5]; dict set swapped c_${side}_b5 [dict get $r c_${side}_b6] }
        expect {[fails [compare $swapped $drawn]]} "b6 and b5 swapped fail"
        set halved $r
        dict set halved c_n_b3 [expr {[dict get $r c_n_b3] / 2}]
        expect {[fails [compare $halved $drawn]]} "one group halved fails"
        set doubled $r
        foreach side {p n} { foreach g [bench::groups] { dict set doubled c_${side}_$g [expr {2 * [dict get $r c_${side}_$g]}] } }
        expect {[fails [compare $doubled $drawn]]} "every group doubled (a factor 2 in the bench) fails"
    }]

    # The top plate's parasitic from the C-only extraction (Magic's own
    # capacitors, no R network, no ngspice): every capacitor between a top
    # plate and a net that is none of its own bottom plates, summed, over
    # the bench's C_par at the nominal corner, within 10 %. The bench's
    # figure doubled or taken from the other side's array fails.
    test cdac_top_ratio_indep_$kit -needs cdac [string map $K {
        cdac_load @KIT@
        uplevel #0 [list source [file join $t::top flow pex.tcl]]
        set c0 [lindex [spec::pvt_corners @KIT@] 0]
        set rc [dict get [spec::corner_of @KIT@ $c0] -rc]
        set cfile [file join $::mainbuild @KIT@ cdac pex $rc cdac_c.spice]
        set par [dict create p 0.0 n 0.0]
        foreach c [pex::caps $cfile] {
            lassign $c name a b v
            set a [pex::net $a]; set b [pex::net $b]
            foreach side {p n} {
                set own [concat top$side [lmap g [bench::groups] { bench::pin $side $g }]]
                if {($a eq "top$side" && $b ni $own) || ($b eq "top$side" && $a ni $own)} {
                    dict set par $side [expr {[dict get $par $side] + $v}]
                }
            }
        }
        set r [cdac_results $::mainbuild @KIT@ sim pex $c0]
        foreach side {p n} {
            set q [expr {[dict get $r c_${side}_par] / [dict get $par $side]}]
            puts "side $side: bench [format %.3f [expr {[dict get $r c_${side}_par]*1e15}]] fF, C-only extraction [format %.3f [expr {[dict get $par $side]*1e15}]] fF"
            expect {abs($q - 1) <= 0.10} "side $side: the bench's parasitic within 10 % of the C-only extraction's ([format %.3f $q])"
            expect {abs(2*$q - 1) > 0.10} "twice the bench's figure would fail"
        }
    }]

    # make BLOCK=adc behext on the extracted weights (the reference flow's
    # nominal corner, copied into this run folder): the FFT before and after
    # calibration, the code density and the carries, each naming the
    # extracted parameter file; after calibration no missing code, DNL
    # within +-1 LSB.
    test cdac_behext_$kit -needs cdac [string map $K {
        set c0 [lindex [spec::pvt_corners @KIT@] 0]
        set src [file join $::mainbuild @KIT@ cdac sim pex $c0]
        set dst [file join $::rundir @KIT@ cdac sim pex $c0]
        file mkdir [file dirname $dst]
        file copy $src $dst
        make_ok $::rundir KIT=@KIT@ BLOCK=adc FORM=short behext
        set pfile [file normalize [file join $dst beh.tcl]]
        set b [flow::read_results [file join $::rundir @KIT@ adc beh short results.tcl]]
        set d [flow::read_results [file join $::rundir @KIT@ adc density short results.tcl]]
        set c [flow::read_results [file join $::rundir @KIT@ adc carry short results.tcl]]
        foreach {what r} [list beh $b density $d carry $c] {
            expect {[dict exists $r params] && [dict get $r params] eq $pfile} "$what ran on the extracted weights $pfile"
        }
        puts "SNDR before [dict get $b sndr] after [dict get $b sndr_cal] dB; DNL before [dict get $d dnl_before] after [dict get $d dnl]; missing [dict get $d missing]"
        expect {[string is double -strict [dict get $b sndr]] && [string is double -strict [dict get $b sndr_cal]]} "SNDR before and after calibration"
        expect {[spec::judge adc_dnl [dict get $d dnl]] eq "pass" && [dict get $d missing] == 0} "DNL and missing codes after calibration"
    }]
}

# The brief's planted faults in the C-DAC (spec/blocks.tcl: msb_missized,
# dac_net_opened, mim_spacing_cut), each a patch of tests/cases/ (written
# by tests/cases/make_cdac_patches.tcl) on a copy of the design, the
# unchanged flow run there.
foreach kit [kits] {
    set K [list @KIT@ $kit]

    # The MSB mis-sized beyond the calibration range, in the layout: its
    # extracted weight is past the calibrated bits' row, and the converter
    # on the extracted weights misses DNL or codes after calibration.
    # Just inside the range (cdac_msb_inside_*): corrected, both pass.
    foreach {case test want} {past fault_dac_msb_missized miss inside cdac_msb_inside pass} {
        test ${test}_$kit [string map [concat $K [list @CASE@ $case @WANT@ $want @TEST@ $test]] {
            set copy [design_copy [file join $::rundir design] cdac_msb_@CASE@_@KIT@.patch]
            make_copy_ok $copy $::rundir KIT=@KIT@ BLOCK=cdac FORM=short PEXCORNERS=nominal netlist postsim
            set r [cdac_results $::rundir @KIT@ sim pex [lindex [spec::pvt_corners @KIT@] 0]]
            set conv [expr {[spec::judge cdac_dnl [dict get $r dnl]] eq "pass" && [spec::judge cdac_missing [dict get $r missing]] eq "pass" ? "pass" : "miss"}]
            puts "MSB @CASE@: err_b8 [dict get $r err_b8] LSB; after calibration DNL [dict get $r dnl], missing [dict get $r missing] (before: [dict get $r dnl_before], [dict get $r missing_before]); wcal [dict get $r wcal]"
            expect {[spec::judge cdac_cal_err_max [dict get $r cal_err_max]] eq "@WANT@"} "cdac_cal_err_max @WANT@ at err_b8 [dict get $r err_b8]"
            # A case on the unmet list as a missed case still fails, as listed.
            set want @WANT@
            if {[spec::is_missed_case @TEST@ @KIT@]} {
                puts "listed as a missed case: [dict get $spec::missed [list @TEST@ @KIT@]]"
                set want miss
            }
            expect {$conv eq $want} "the converter after calibration: DNL and missing codes $want (DNL [dict get $r dnl], missing [dict get $r missing])"
            if {"@CASE@" eq "past"} {
                expect {[dict get $r err_b8] > 70 && [dict get $r err_b8] < 90} "about +80 LSB planted: [dict get $r err_b8]"
            } else {
                expect {[dict get $r err_b8] > 30 && [dict get $r err_b8] < 50} "about +40 LSB planted: [dict get $r err_b8]"
            }
        }]
    }

    # A DAC net opened in the layout: LVS fails.
    test fault_dac_net_opened_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] cdac_open_net_@KIT@.patch]
        make_copy_ok $copy $::rundir KIT=@KIT@ BLOCK=cdac lvs
        set r [cdac_results $::rundir @KIT@ lvs]
        expect {[spec::judge cdac_lvs [dict get $r mismatches]] eq "miss"} "cdac_lvs to fail: $r"
        expect {[dict get $r badnets] + [dict get $r badelements] + [dict get $r pin_diff] + (1 - [dict get $r unique]) > 0} "a connection differs (not only a size): $r"
    }]

    # A MiM spacing cut: both DRC decks fail.
    test fault_dac_mim_spacing_cut_$kit [string map $K {
        set copy [design_copy [file join $::rundir design] cdac_mim_spacing_cut_@KIT@.patch]
        make_copy_ok $copy $::rundir KIT=@KIT@ BLOCK=cdac drc
        set r [cdac_results $::rundir @KIT@ drc]
        expect {[spec::judge cdac_drc_magic [dict get $r magic_errors]] eq "miss"} "Magic DRC to fail: $r"
        expect {[spec::judge cdac_drc_klayout [dict get $r klayout_errors]] eq "miss"} "KLayout DRC to fail: $r"
    }]
}

# The committed C-DAC fault patches are what the generator writes from the
# layout scripts as they are now.
test cdac_patches_current {
    puts "[patches_current make_cdac_patches.tcl cdac_*.patch] patches current"
}

# The unmet list's missed cases: each names a test of tests/; one naming
# no test fails the item check, and each one is printed with the list.
test spec_missed_case_rules {
    source [file join $t::top flow check.tcl]
    set tests [check::test_names]
    lassign [check::items {} $tests] f0
    expect {$f0 == 0} "the tree passes"
    dict for {key reason} $spec::missed {
        lassign $key test kit
        expect {"${test}_$kit" in $tests} "the missed case ${test}_$kit is a test"
        expect {[llength [lsearch -all [check::unmet_list] "*case:${test}_$kit *"]] == 1} "${test}_$kit printed with the unmet list"
    }
    set saved $spec::missed
    spec::missed_case no_such_case sky130 "a case with no test"
    lassign [check::items {} $tests] f lines
    set spec::missed $saved
    expect {$f == 1 && [llength [lsearch -all $lines "FAIL*no_such_case_sky130*"]] == 1} "a missed case with no test fails:\n[join [lsearch -all -inline $lines FAIL*] \n]"
}

# The extraction's sanity gate on a block without transistors (its signal
# nets are its pins): the reference flow's R+C netlists copied, every
# parasitic capacitor removed or halved, must fail cdac_pex_match; the
# copies as they are pass it.
foreach kit [kits] {
    foreach {how scale} {asis 1 removed 0 halved 0.5} {
        test cdac_pexcheck_${how}_$kit -needs cdac [string map [list @KIT@ $kit @SCALE@ $scale @HOW@ $how] {
            file mkdir [file join $::rundir @KIT@ cdac]
            foreach d {netlist layout pex} {
                file copy -force [file join $::mainbuild @KIT@ cdac $d] [file join $::rundir @KIT@ cdac $d]
            }
            set n 0
            foreach f [glob [file join $::rundir @KIT@ cdac pex * cdac.spice]] {
                set out {}
                foreach line [split [flow::slurp $f] \n] {
                    if {[regexp -nocase {^(C\S+\s+\S+\s+\S+\s+)([0-9.eE+-]+)f(.*)$} $line -> head v tail]} {
                        incr n
                        if {@SCALE@ == 0} continue
                        set line "$head[expr {$v*@SCALE@}]f$tail"
                    }
                    lappend out $line
                }
                flow::spit $f [join $out \n]
            }
            expect {$n > 1000} "parasitic capacitors found in the R+C netlists: $n"
            exec tclsh [file join $t::top flow pexcheck.tcl] -kit @KIT@ -block cdac -build $::rundir
            set r [cdac_results $::rundir @KIT@ pexcheck]
            set want [expr {@SCALE@ == 1 ? "pass" : "miss"}]
            expect {[spec::judge cdac_pex_match [dict get $r cap_match]] eq $want} "cdac_pex_match @HOW@: $want ($r)"
            expect {[llength [dict get $r nets]] == 24} "the 24 signal pins judged: [dict get $r nets]"
        }]
    }
}
