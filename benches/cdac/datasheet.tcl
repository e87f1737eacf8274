# benches/cdac/datasheet.tcl -- the C-DAC's own sections of its datasheet
# (sourced by flow/datasheet.tcl after the bench): ds::body draws the plots
# and returns the Markdown lines before the common sign-off, corner and
# layout sections; ds::device_section lists the capacitors by group. Every
# number comes from a result file of the flow (sim, mc, hand, lvs, the
# behavioural benches); nothing is typed here.

# (if, not expr's ?: which would read "+0.000" back as the number 0.0)
proc ds::num {v fmt} { if {[string is double -strict $v]} { return [format $fmt $v] }; return $v }
proc ds::get {d k} { if {[dict exists $d $k]} { return [dict get $d $k] }; return none }

# The commit the design sources stand at, "+changes" when the tree differs.
proc ds::commit {} {
    if {[catch {exec git -C $flow::top rev-parse --short HEAD} h]} { return "no commit (not a git checkout)" }
    if {[catch {exec git -C $flow::top status --porcelain --untracked-files=no} st]} { set st "?" }
    expr {$st eq "" ? $h : "$h+changes"}
}

# The drawn capacitors of the layout's LVS extraction by net: dict
# "<side> <group>" -> {count area_um2 perimeter_um}, and "dummy" for the
# units with both plates on vss.
proc ds::drawn {} {
    set f [file join [flow::dir lvs] cdac_layout.spice]
    if {![file exists $f]} { return {} }
    set mim [string tolower [kit::get mim]]
    set out [dict create]
    foreach line [split [regsub -all {\n\+} [flow::slurp $f] " "] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 4 || [string tolower [lindex $w 3]] ne $mim} continue
        lassign $w - a b
        set p [dict create]
        foreach t [lrange $w 4 end] { if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set p [string tolower $k] [flow::length_um $v] } }
        set ww [dict get $p w]; set ll [dict get $p l]
        set key [ds::drawn_key [string tolower $a] [string tolower $b]]
        set old [expr {[dict exists $out $key] ? [dict get $out $key] : {0 0 0}}]
        lassign $old n ar pe
        dict set out $key [list [incr n] [expr {$ar + $ww*$ll}] [expr {$pe + 2*($ww + $ll)}]]
    }
    return $out
}
# The group of a capacitor from its two nets (a top plate and a bottom pin).
proc ds::drawn_key {a b} {
    foreach side {p n} {
        foreach g [bench::groups] {
            set pin [bench::pin $side $g]
            if {($a eq "top$side" && $b eq $pin) || ($b eq "top$side" && $a eq $pin)} { return "$side $g" }
        }
    }
    if {$a eq "vss" && $b eq "vss"} { return dummy }
    return "other $a $b"
}

# The weights table: drawn (area x density + perimeter x fringe, the kit's
# MIM as the hand analysis measured it), the schematic's and each corner's
# extraction, per group (the two sides' mean).
proc ds::weights_table {hand} {
    set ca [ds::get $hand mim_ca]; set cp [ds::get $hand mim_cp]
    set drawn [ds::drawn]
    set corners [flow::pvt_corners]
    set head "| group | units | drawn (fF) | schematic [ds::nominal] (fF) |"
    set rule "|---|---|---|---|"
    foreach c $corners { append head " extracted $c (fF) |"; append rule "---|" }
    append head " ideal weight (LSB) |"; append rule "---|"
    foreach c $corners { append head " error $c (LSB) |"; append rule "---|" }
    set out [list $head $rule]
    set sch [ds::results sim sch [ds::nominal]]
    foreach g [bench::groups] {
        set dr {}
        foreach side {p n} {
            if {[dict exists $drawn "$side $g"] && [string is double -strict $ca]} {
                lassign [dict get $drawn "$side $g"] n ar pe
                lappend dr [expr {($ca*$ar + $cp*$pe)*1e15}]
            }
        }
        set dv [expr {[llength $dr] == 2 ? ([lindex $dr 0] + [lindex $dr 1])/2 : "none"}]
        set line "| $g | [bench::units $g] | [ds::num $dv %.2f] |"
        foreach r [concat [list $sch] [lmap c $corners { ds::results sim pex $c }]] {
            append line " [ds::num [ds::side_mean $r $g] %.2f] |"
        }
        append line " [expr {[bench::c lsb_unit]*[bench::units $g]}] |"
        foreach c $corners { append line " [ds::num [ds::get [ds::results sim pex $c] err_$g] %+.3f] |" }
        lappend out $line
    }
    return $out
}

# A group's capacitance, the two sides' mean, in fF ("none" when not measured).
proc ds::side_mean {r g} {
    set p [ds::get $r c_p_$g]; set n [ds::get $r c_n_$g]
    if {![string is double -strict $p] || ![string is double -strict $n]} { return none }
    expr {($p + $n)/2*1e15}
}

# The top plate, per corner: its parasitic, the ratio, the reach it leaves.
proc ds::top_table {} {
    set out [list "| corner | C array p / n (pF) | C parasitic p / n (fF) | ratio p / n | reach C/(C+Cp) | full scale |" "|---|---|---|---|---|---|"]
    foreach c [flow::pvt_corners] {
        set r [ds::results sim pex $c]
        if {![dict exists $r atten]} { lappend out "| $c | none | none | none | none | none |"; continue }
        lappend out [format "| %s | %.3f / %.3f | %.1f / %.1f | %.4f / %.4f | %.4f | %+.3f dB |" $c \
            [expr {[dict get $r c_p_array]*1e12}] [expr {[dict get $r c_n_array]*1e12}] \
            [expr {[dict get $r c_p_par]*1e15}] [expr {[dict get $r c_n_par]*1e15}] \
            [dict get $r top_ratio_p] [dict get $r top_ratio_n] [dict get $r atten] [expr {20*log10([dict get $r atten])}]]
    }
    return $out
}

# The converter on the extracted weights: code density at each corner
# (the bench's own run, its form) and the FFT of make BLOCK=adc behext
# when it ran on this folder's nominal weights.
proc ds::conv_table {} {
    set out [list "| corner | form | DNL before (LSB) | DNL after (LSB) | INL after (LSB) | missing before / after | calibration |" "|---|---|---|---|---|---|---|"]
    foreach c [flow::pvt_corners] {
        set r [ds::results sim pex $c]
        lappend out "| $c | [ds::get $r form] | [ds::num [ds::get $r dnl_before] %+.3f] | [ds::num [ds::get $r dnl] %+.3f] | [ds::num [ds::get $r inl] %+.3f] | [ds::get $r missing_before] / [ds::get $r missing] | [ds::get $r cal_method] |"
    }
    return $out
}
proc ds::fft_lines {} {
    set want [file normalize [file join [flow::dir sim pex [ds::nominal]] beh.tcl]]
    set f [file join [flow::opt build] [flow::opt kit] adc beh full results.tcl]
    set r [flow::read_results $f]
    if {![dict exists $r params] || [dict get $r params] ne $want || [flow::stale $f] ne ""} {
        return [list "The FFT on these weights (`make KIT=[flow::opt kit] BLOCK=adc behext`) was not run on this folder's weights: no SNDR here." ""]
    }
    list "| FFT, N = [ds::get $r n], [ds::nominal] weights | before calibration | after calibration |" "|---|---|---|" \
        "| SNDR (dB) | [ds::num [ds::get $r sndr] %.2f] | [ds::num [ds::get $r sndr_cal] %.2f] |" \
        "| SFDR (dB) | [ds::num [ds::get $r sfdr] %.2f] | [ds::num [ds::get $r sfdr_cal] %.2f] |" \
        "| ENOB (bit) | [ds::num [ds::get $r enob] %.3f] | [ds::num [ds::get $r enob_cal] %.3f] |" "" \
        "(`make KIT=[flow::opt kit] BLOCK=adc behext` on the [ds::nominal] weights, full form, seed of the hand analysis' file; its limit is adc_sndr's [spec::limit_text adc_sndr], a row of the whole converter after extraction, not gated here.)" ""
}

# DNL and INL after and before calibration at the nominal corner (the
# bench's code density, dnl.tsv of its run).
proc ds::dnl_plot {file} {
    set tsv [file join [flow::dir sim pex [ds::nominal]] conv [flow::opt kit] adc density [ds::get [ds::results sim pex [ds::nominal]] form] dnl.tsv]
    if {![file exists $tsv]} { return 0 }
    set cols {{} {} {} {} {}}
    foreach line [split [flow::slurp $tsv] \n] {
        if {[string match "#*" $line] || [llength $line] != 5} continue
        set i 0
        foreach v $line { lset cols $i [concat [lindex $cols $i] [list $v]]; incr i }
    }
    plot::lines $file "Converter on the extracted weights, [flow::opt kit] [ds::nominal]: DNL and INL (code density)" \
        "code" "LSB" [list [list "DNL before calibration" [lindex $cols 0] [lindex $cols 2]] \
                          [list "DNL after calibration" [lindex $cols 0] [lindex $cols 1]] \
                          [list "INL after calibration" [lindex $cols 0] [lindex $cols 3]]]
    return 1
}

# The pattern of one side: each cell's group as a colour (gnuplot points).
proc ds::pattern_plot {file} {
    set map [cdac::pattern]
    set series {}
    # One colour a group, none repeated (gnuplot's own cycle repeats after 8).
    set colours {#1f1f9f #d62728 #2ca02c #ff7f0e #9467bd #8c564b #e377c2 #17becf #bcbd22 #000000 #7f7f7f #d8d8d8}
    set i 0
    foreach g [concat [bench::groups] dummy] {
        set xs {}; set ys {}
        for {set x -1} {$x <= $cdac::cols} {incr x} {
            for {set y -1} {$y <= $cdac::rows} {incr y} {
                set here [expr {[dict exists $map $x,$y] ? [dict get $map $x,$y] : "dummy"}]
                if {$here eq $g} { lappend xs $x; lappend ys $y }
            }
        }
        lappend series [list "$g ([expr {$g eq "dummy" ? [llength $xs] : [bench::units $g]}])" $xs $ys "pt 5 ps 1.1 lc rgb '[lindex $colours $i]'"]
        incr i
    }
    plot::points $file "C-DAC, one side: group of each unit (p side; the n side its mirror image)" \
        "column" "row" $series [list "set size ratio -1" "set xrange \[-2:[expr {$cdac::cols + 1}]\]" "set yrange \[-2:[expr {$cdac::rows + 1}]\]"]
}

# The Monte Carlo's sigmas beside the hand analysis'.
proc ds::mc_table {r} {
    set out [list "| group | units | sigma p (LSB) | sigma n (LSB) | hand analysis (LSB) | sigma of the converter's weight (LSB) |" "|---|---|---|---|---|---|"]
    foreach g [bench::groups] {
        lappend out "| $g | [bench::units $g] | [ds::num [ds::get $r sig_p_$g] %.4f] | [ds::num [ds::get $r sig_n_$g] %.4f] | [ds::num [ds::get $r hand_$g] %.4f] | [ds::num [ds::get $r sig_w_$g] %.4f] |"
    }
    return $out
}

proc ds::device_section {} {
    set drawn [ds::drawn]
    set out [list "## Devices" "" "The capacitors of the layout's LVS extraction (the schematic's match them: LVS), by group; every one a [kit::get mim] unit." "" \
        "| group | side | units | drawn area (um2) | drawn perimeter (um) |" "|---|---|---|---|---|"]
    foreach g [bench::groups] {
        foreach side {p n} {
            if {![dict exists $drawn "$side $g"]} { lappend out "| $g | $side | none | none | none |"; continue }
            lassign [dict get $drawn "$side $g"] n ar pe
            lappend out [format "| %s | %s | %d | %.2f | %.2f |" $g $side $n $ar $pe]
        }
    }
    if {[dict exists $drawn dummy]} {
        lassign [dict get $drawn dummy] n ar pe
        lappend out [format "| dummy (both plates vss) | both | %d | %.2f | %.2f |" $n $ar $pe]
    }
    foreach k [dict keys $drawn "other *"] { lappend out "| $k | | [lindex [dict get $drawn $k] 0] | | |" }
    lappend out ""
    return $out
}

proc ds::body {out name png} {
    set kit [flow::opt kit]
    set hand [flow::read_results [file join [flow::opt build] $kit adc hand results.tcl]]
    set mc [ds::results mc sch ramp n30]
    set L [list "# C-DAC, $kit: datasheet" ""]
    lappend L "Made by `make datasheet KIT=$kit BLOCK=cdac` (benches full form, Monte Carlo [ds::get $mc runs] runs, seed [bench::c mc_seed] + sample) at commit [ds::commit]; every figure below comes from that run's result files." ""
    lappend L "The 9-bit binary capacitive DAC of the converter, both sides: per side the binary groups b8..b0 (256..1 units), the redundant decision's br (8 units, after b4) and the unit bx that the R-DAC drives, 520 units of [kit::get mim] [ds::get $hand unit_side_um] um square ([ds::num [expr {[ds::get $hand mim_ca]*[ds::get $hand unit_side_um]**2*1e15 + [ds::get $hand mim_cp]*4*[ds::get $hand unit_side_um]*1e15}] %.2f] fF drawn), the size the hand analysis (README, milestone one) chose for the first uncalibrated bit's DNL; a ring of 96 dummy units a side with both plates on vss. Pins: `topp`, `topn` (the top plates, the comparator's side) and one bottom-plate pin a group and side (`bp8` .. `bpx`, `bn8` .. `bnx`), `vss` (dummies, shield)." ""
    lappend L "## Rows" ""
    lappend L {*}[ds::figure_table pvt] ""
    lappend L {*}[ds::figure_table mc] ""
    lappend L "## Weights" ""
    lappend L "Each group's capacitance to its side's top plate, the two sides' mean (AC analysis with every other pin at AC ground, `benches/cdac/bench.tcl`); drawn: the layout's LVS extraction's areas and perimeters times the kit's MIM density ([ds::num [expr {[ds::get $hand mim_ca]*1e15}] %.4f] fF/um2) and fringe ([ds::num [expr {[ds::get $hand mim_cp]*1e18}] %.1f] aF/um), measured by the hand analysis on 4 and 16 um squares. Error: the weight against the ideal binary ratio, in units of the uncalibrated groups' mean unit (b4 br b3 b2 b1 b0 bx, 40 units; the calibration measures with them), 8 LSB a unit, the two sides' mean." ""
    lappend L {*}[ds::weights_table $hand] ""
    lappend L "## Top plate" ""
    lappend L "The top plate's capacitance to everything but its own bottom plates (shield, dummies, substrate, the other side). Against an input sampled on the top plate it scales the DAC's reach by C/(C+Cp): the full scale the converter resolves shrinks by that factor (column full scale); the behavioural parameter file carries it as the weights' factor and `dac_shift` = (1 - reach) vref, which keeps the scaled swing centred on the DAC's midpoint." ""
    lappend L {*}[ds::top_table] ""
    lappend L "## The converter on the extracted weights" ""
    lappend L "The behavioural converter (the SAR logic `rtl/sar.v`, its foreground calibration run in ngspice) with each corner's extracted weights (`sim/pex/<corner>/beh.tcl` of the run folder): code density before and after calibration (`flow/density.tcl`, bit-true model with the hand analysis' noise)." ""
    lappend L {*}[ds::conv_table] ""
    lappend L {*}[ds::fft_lines]
    set dnlpng [file join $out $name-dnl.png]
    if {$png && [ds::dnl_plot $dnlpng]} { lappend L "!\[DNL and INL\]($name-dnl.png)" "" }
    lappend L "## Mismatch" ""
    lappend L "[ds::get $mc runs] runs of the schematic with the kit's MIM mismatch (sample s: seed [bench::c mc_seed] + s), each group's sigma against one fixed unit (the runs' mean), beside the hand analysis' (unit sigma [ds::num [expr {100*[ds::get $hand unit_su]}] %.3f] %, 8 LSB x su x sqrt(units)); rms ratio [ds::num [ds::get $mc hand_ratio] %.3f]. DNL sigma at b4's transition [ds::num [ds::get $mc dnl4_sigma] %.4f] LSB, MSB weight sigma [ds::num [ds::get $mc msb_sigma] %.4f] LSB." ""
    lappend L {*}[ds::mc_table $mc] ""
    lappend L "## Pattern" ""
    lappend L "Common centroid (`layout/cdac_pattern.tcl`): on a 26 x 20 grid, cell (i, j) and its point image (25 - i, 19 - j) belong to one group, so every group of an even count has its centroid on the grid's centre; the pairs are dealt out by distance from the centre, each to the group furthest behind its share, so each group spreads over every radius. The two one-unit groups (b0, bx) share the pair next to the centre, half a pitch off it each. A ring of dummies (d) surrounds the grid. The n side is the p side's mirror image." ""
    lappend L "| group | centroid x, y (pitches) | rms distance from the centre (pitches) |" "|---|---|---|"
    foreach m [cdac::moments [cdac::pattern]] { lassign $m g dx dy rms; lappend L [format "| %s | %+.3f, %+.3f | %.2f |" $g $dx $dy $rms] }
    lappend L "" "```" [cdac::text [cdac::pattern]] "```" ""
    set patpng [file join $out $name-pattern.png]
    if {$png} { ds::pattern_plot $patpng; lappend L "!\[pattern\]($name-pattern.png)" "" }
    return $L
}

# The C-DAC's design sources also hold the kit's MIM facts (kits/<kit>/*.tcl)
# and the pattern shared by the kits' layouts (layout/*.tcl): a change of
# either stales its datasheet.
rename ds::design_source ds::design_source_common
proc ds::design_source {path} {
    set rel [ds::design_source_common $path]
    if {$rel ne ""} { return $rel }
    set top $flow::top
    if {[string first $top/ $path] != 0} { return "" }
    set rel [string range $path [string length $top/] end]
    foreach pat [list kits/[flow::opt kit]/*.tcl layout/*.tcl] {
        if {[string match $pat $rel] && [llength [file split $rel]] == [llength [file split $pat]]} { return $rel }
    }
    return ""
}
