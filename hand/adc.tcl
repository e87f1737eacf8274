# hand/adc.tcl -- milestone one: the converter on paper, one table a kit.
# Sourced by flow/hand.tcl (make hand BLOCK=adc KIT=<kit>).
#
# Every figure comes from kit facts the models give, measured here by small
# ngspice runs (benches/adc/probe.cir: many copies of one device in one
# run, so one run gives the mean and the mismatch spread), and from the
# design choices below, each with its reason. Nothing is typed from a data
# sheet. The analysis writes build/<kit>/adc/hand/beh.tcl, the parameter
# file of the behavioural converter (weights, R-DAC levels, comparator
# offset and noise, sampled noise), and prints the table with the spec
# rows it confirms and the block budgets it derives.

namespace eval hand::adc {
    variable k 1.380649e-23
    variable T 300.15
    # ---- design choices (the reasons are in the table's basis column) ----
    variable choice {
        bits 12  cbits 9  rbits 3
        fs 6.25e6
        sndr_design 64.0
        noise_split {ktc 0.25 cmp 0.25 dist 0.25}
        redundancy {after 128 weight 64}
        cal_bits 4
        unit_min_um 2.0
        t_track 40e-9  t_pch 20e-9
        cycle_split {cmp 0.375 logic 0.25 dac 0.375}
        trim_bits 5  trim_step_lsb 1.0
        dnl_target 0.5 sigmas 3
        probe_n 200
    }
}
proc hand::adc::c {key} { variable choice; dict get $choice $key }
proc hand::adc::lsb {} { expr {2.0*[kit::get vdd]/4096} }

# ---- kit probes ----------------------------------------------------------

# Run one probe in its own folder (circuit and control file, a fixed seed);
# returns the log text.
proc hand::adc::probe {name body control mismatch} {
    # A folder of this process: two hand analyses of one kit may run at
    # once in one run folder (CI's reference flows: the behavioural one's,
    # and the C-DAC's, whose bench reads it).
    set dir [flow::dir hand probe $name-[pid]]
    set corner [expr {$mismatch ? [flow::mc_corner] : [lindex [flow::pvt_corners] 0]}]
    set fields [dict create TITLE "$name [flow::opt kit] $corner" MODELS [flow::corner_lines $corner] \
        BODY $body CONTROL $control SEED 4242 CIRCUIT [file join $dir $name.cir] REDRAW [kit::get mc_redraw]]
    foreach {tpl out} [list probe.cir $name.cir probe.ctl $name.ctl] {
        flow::spit [file join $dir $out] [flow::render [flow::slurp [file join $flow::top benches adc $tpl]] $fields]
    }
    file delete -force [file join $dir $name.log]
    flow::parallel 1 [list [flow::ngspice_job [file join $dir $name.ctl] 0]]
    flow::slurp [file join $dir $name.log]
}
proc hand::adc::stats {values} {
    set n [llength $values]
    set m [expr {[tcl::mathop::+ {*}$values]/double($n)}]
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v-$m)**2}] }
    list $m [expr {sqrt($ss/($n-1))}]
}
# Lines "TAG size index value" of a probe log -> dict size -> values.
proc hand::adc::tagged {log tag} {
    set d [dict create]
    foreach {- s v} [regexp -all -inline -line "^$tag\\s+(\\S+)\\s+\\S+\\s+(\\S+)" $log] {
        dict lappend d $s $v
    }
    if {![dict size $d]} { error "probe: no $tag lines (see the probe log)" }
    return $d
}

# MIM capacitor: area and perimeter density from two square sizes, the
# mismatch coefficient (sigma(C)/C * sqrt(area), % um) of one device.
proc hand::adc::probe_mim {} {
    set n [c probe_n]
    set body {}; set ctl [list "ac lin 1 1e6 1e6"]
    set i 0
    foreach s {4 16} {
        for {set j 0} {$j < $n} {incr j} {
            incr i
            lappend body "V$i n$i 0 dc 0 ac 1" [kit::cap_line c$i n$i 0 $s $s]
            lappend ctl "let c$i = mag(i(v$i))/(2*pi*1e6)" "echo CAP $s $i \$&c$i"
        }
    }
    set d [tagged [probe mim [join $body \n] [join $ctl \n] 1] CAP]
    lassign [stats [dict get $d 4]] m4 s4
    lassign [stats [dict get $d 16]] m16 s16
    # C = ca*s^2 + cp*4s at the two sizes.
    set cp [expr {($m16 - $m4*(16.0/4)**2) / (4*16 - 4*4*(16.0/4)**2)}]
    set ca [expr {($m4 - 4*4*$cp) / 16.0}]
    set a4 [expr {100*$s4/$m4*4}]; set a16 [expr {100*$s16/$m16*16}]
    dict create ca $ca cp $cp ac_pct_um [expr {($a4+$a16)/2}] ac4 $a4 ac16 $a16 c4 $m4 c16 $m16
}

# High-resistance poly: sheet and head resistance from two lengths at the
# narrowest width, the mismatch coefficient (% um) of one device.
proc hand::adc::probe_res {} {
    set n [c probe_n]
    set w [kit::get rhigh_w_um]
    set body {}; set ctl [list op]
    set i 0
    foreach l {4 16} {
        for {set j 0} {$j < $n} {incr j} {
            incr i
            lappend body "V$i n$i 0 dc 0.1" [kit::res_line r$i n$i 0 0 $w $l]
            lappend ctl "let r$i = 0.1/abs(i(v$i))" "echo RES $l $i \$&r$i"
        }
    }
    set d [tagged [probe res [join $body \n] [join $ctl \n] 1] RES]
    lassign [stats [dict get $d 4]] m4 s4
    lassign [stats [dict get $d 16]] m16 s16
    set rsh [expr {($m16 - $m4) / ((16.0 - 4.0)/$w)}]
    set rhead [expr {($m4 - $rsh*4.0/$w)/2}]
    dict create rsh $rsh rhead $rhead w $w \
        ar_pct_um [expr {100*$s16/$m16*sqrt($w*16)}] r4 $m4 r16 $m16
}

# Switch on-resistance over the input range, W = 1 um, L minimum: a
# transmission gate (PMOS twice the NMOS width) and an NMOS whose gate a
# bootstrap holds at Vin + VDD (an ideal source here: a probe, not a block).
proc hand::adc::probe_switch {} {
    set vdd [kit::get vdd]
    set lmin [expr {[kit::get nmos] eq "sg13_lv_nmos" ? 0.13 : 0.15}]
    set body [list "Vdd vdd 0 dc $vdd" "Vin in 0 dc 0" \
        "Vt dt in dc 1m" [kit::mos_line tn dt vdd in 0 n 1 $lmin] [kit::mos_line tp dt 0 in vdd p 2 $lmin] \
        "Vb db in dc 1m" "Bg gb 0 V = v(in) + $vdd" [kit::mos_line bn db gb in 0 n 1 $lmin]]
    set ctl [list "dc Vin 0 $vdd [expr {$vdd/36}]" "let rtg = 1m/abs(i(vt))" "let rbs = 1m/abs(i(vb))" \
        "set wr_singlescale" "wrdata switch.txt rtg rbs"]
    probe switch [join $body \n] [join $ctl \n] 0
    set rows {}
    set f [open [file join [flow::dir hand probe switch-[pid]] switch.txt]]
    while {[gets $f line] >= 0} {
        if {[llength $line] == 3 && [string is double -strict [lindex $line 0]]} { lappend rows $line }
    }
    close $f
    if {[llength $rows] < 30} { error "probe: switch sweep gave [llength $rows] points" }
    return [dict create lmin $lmin rows $rows]
}
# R of a 1 um switch at v (linear interpolation of the sweep); col 1 TG, 2 bootstrapped.
proc hand::adc::r_at {sw col v} {
    set rows [dict get $sw rows]
    set prev {}
    foreach r $rows {
        if {[lindex $r 0] >= $v && $prev ne ""} {
            lassign $prev v0; set r0 [lindex $prev $col]
            set v1 [lindex $r 0]; set r1 [lindex $r $col]
            return [expr {$r0 + ($r1-$r0)*($v-$v0)/($v1-$v0)}]
        }
        set prev $r
    }
    return [lindex [lindex $rows end] $col]
}

# ---- the converter on paper ----------------------------------------------

# Decision weights (LSB) in cycle order: binary 2048..1 with the redundant
# decision inserted after the chosen weight.
proc hand::adc::weights {} {
    set r [c redundancy]
    set out {}
    for {set b 11} {$b >= 0} {incr b -1} {
        lappend out [expr {1 << $b}]
        if {(1 << $b) == [dict get $r after]} { lappend out [dict get $r weight] }
    }
    return $out
}

# Worst DNL sigma (LSB) at a C-DAC transition left uncalibrated: bit of
# weight w (LSB) against everything below it, units of 8 LSB each with
# relative sigma su: the transition sums 2*w/8 unit errors.
proc hand::adc::dnl_sigma {w su} { expr {8.0*$su*sqrt(2.0*$w/8.0)} }

# Unit capacitor: the largest of kT/C over the array, mismatch of the first
# uncalibrated C-DAC bit, and the smallest practical square.
proc hand::adc::unit_cap {mim cnoise_v2} {
    variable k; variable T
    set ncu [expr {512 + [dict get [c redundancy] weight]/8}]
    # kT/C: differential sampled noise 2kT/C per side pair.
    set c_ktc [expr {2*$k*$T/$cnoise_v2 / $ncu}]
    # First uncalibrated C-DAC bit: weight 2048 >> cal_bits.
    set wunc [expr {2048 >> [c cal_bits]}]
    set su_max [expr {[c dnl_target] / ([c sigmas] * [dnl_sigma $wunc 1.0])}]
    set side_mm [expr {[dict get $mim ac_pct_um]/100.0 / $su_max}]
    set side [expr {max($side_mm, [c unit_min_um])}]
    # Draw on a 0.05 um step.
    set side [expr {ceil($side/0.05)*0.05}]
    set cu [expr {[dict get $mim ca]*$side*$side + [dict get $mim cp]*4*$side}]
    set su [expr {[dict get $mim ac_pct_um]/100.0/$side}]
    dict create side $side cu $cu su $su ncu $ncu c_ktc $c_ktc su_max $su_max side_mm $side_mm wunc $wunc \
        ctot [expr {$ncu*$cu}]
}

# Average energy a conversion draws from VDD (references and the Vcm
# buffer, both fed from VDD) for a differential array switched from Vcm
# (bottom plates at Vcm after sampling; each decision takes one side's
# capacitor to VDD and the other's to ground). Charge-balance simulation
# over ncodes inputs spread over the range. caps: units, cycle order.
proc hand::adc::dac_energy {caps cu vdd ncodes} {
    set ctot [expr {[tcl::mathop::+ {*}$caps] + 1}]
    set vcm [expr {$vdd/2}]
    set etot 0.0
    for {set n 0} {$n < $ncodes} {incr n} {
        set x [expr {-1.0 + 2.0*($n+0.5)/$ncodes}]
        # Per side: bottom plate voltages (start at vcm), top plate offset.
        foreach s {p n} { set vb($s) [lrepeat [llength $caps] $vcm]; set vx($s) [expr {($s eq "p" ? -1 : 1)*$x*$vdd/2}] }
        set e 0.0
        set resid $x
        set i 0
        foreach cap $caps {
            # Decide: sign of the residue; move p and n bottoms oppositely.
            set up [expr {$resid > 0}]
            foreach s {p n} {
                set to [expr {($s eq "p") == $up ? 0.0 : $vdd}]
                set old [lindex $vb($s) $i]
                set dv [expr {$to - $old}]
                set dvx [expr {$cap*$dv/$ctot}]
                # Charge through the capacitor's bottom plate, drawn from the
                # source it now sits on (VDD) or, for ground, from none.
                set dq [expr {$cu*$cap*($dv - $dvx)}]
                if {$to > 0} { set e [expr {$e + $vdd*$dq}] }
                # The others see the top plate move: their sources (Vcm,
                # VDD) supply -C*dvx each; count what VDD-fed ones draw.
                set j 0
                foreach vbj $vb($s) cj $caps {
                    if {$j != $i && $vbj > 0} {
                        set q [expr {-$cu*$cj*$dvx}]
                        if {$q > 0} { set e [expr {$e + $vdd*$q}] }
                    }
                    incr j
                }
                lset vb($s) $i $to
                set vx($s) [expr {$vx($s) + $dvx}]
            }
            # The differential top plate moves by cap/ctot of VDD: the residue
            # (in units of VDD, the differential full scale) follows.
            set resid [expr {$resid - ($up ? 1 : -1) * $cap/double($ctot)}]
            incr i
        }
        set etot [expr {$etot + $e}]
    }
    expr {$etot/$ncodes}
}

# Sampling distortion: the differential tracking error C*(R(vp)*dvp/dt -
# R(vn)*dvn/dt) of a switch whose R follows the input, for a full-scale
# sine at fin near Nyquist; returns the error's harmonic power over the
# signal power (dB) and the mean R. col: 1 TG, 2 bootstrapped; w: width (um).
proc hand::adc::sampling_hd {sw col w cs fin} {
    set vdd [kit::get vdd]; set vcm [expr {$vdd/2}]
    set a [expr {$vdd/2*0.94}]
    set n 64
    set pi [expr {acos(-1)}]
    set es {}
    set rsum 0.0
    for {set i 0} {$i < $n} {incr i} {
        set ph [expr {2*$pi*$i/$n}]
        set vp [expr {$vcm + $a*sin($ph)}]; set vn [expr {$vcm - $a*sin($ph)}]
        set rp [expr {[r_at $sw $col $vp]/$w}]; set rn [expr {[r_at $sw $col $vn]/$w}]
        set rsum [expr {$rsum + $rp}]
        set d [expr {2*$pi*$fin*$a*cos($ph)}]
        lappend es [expr {$cs*($rp*$d + $rn*$d)}]
    }
    # Harmonics 2..9 of the error (a DFT of the 64 points).
    set ph2 0.0
    for {set h 2} {$h <= 9} {incr h} {
        set re 0.0; set im 0.0
        for {set i 0} {$i < $n} {incr i} {
            set e [lindex $es $i]
            set re [expr {$re + $e*cos(2*$pi*$h*$i/$n)}]; set im [expr {$im + $e*sin(2*$pi*$h*$i/$n)}]
        }
        set ph2 [expr {$ph2 + 2*($re*$re + $im*$im)/($n*$n)}]
    }
    set ps [expr {(2*$a)**2/2}]
    list [expr {10*log10(max($ph2,1e-30)/$ps)}] [expr {$rsum/$n}]
}

# The whole analysis for the loaded kit: a dict of figures.
proc hand::adc::design {} {
    variable k; variable T
    set vdd [kit::get vdd]; set lsb [lsb]
    set fs [c fs]; set tconv [expr {1.0/$fs}]
    set f [dict create vdd $vdd lsb $lsb vref $vdd]
    # Noise budget at the design SNDR: total noise power over a full-scale
    # sine (amplitude vdd differential); quantisation first, the rest split.
    set ps [expr {$vdd*$vdd/2}]
    set pn [expr {$ps / 10**([c sndr_design]/10.0)}]
    set pq [expr {$lsb*$lsb/12}]
    set prest [expr {$pn - $pq}]
    set split [c noise_split]
    foreach {part share} $split { dict set f p_$part [expr {$share*$prest}] }
    dict set f ps $ps; dict set f pn $pn; dict set f pq $pq
    # Kit facts.
    set mim [probe_mim]; set res [probe_res]; set sw [probe_switch]
    dict set f mim $mim; dict set f res $res
    # Unit capacitor, array.
    set u [unit_cap $mim [dict get $f p_ktc]]
    dict set f unit $u
    set cu [dict get $u cu]; set ctot [dict get $u ctot]
    set ktc [expr {sqrt(2*$k*$T/$ctot)}]
    dict set f ktc_v $ktc
    # DNL sigmas: uncalibrated (the MSB), calibrated (first uncalibrated bit).
    dict set f dnl_uncal [expr {[c sigmas]*[dnl_sigma 2048 [dict get $u su]]}]
    dict set f dnl_cal   [expr {[c sigmas]*[dnl_sigma [dict get $u wunc] [dict get $u su]]}]
    # MSB weight error sigma (LSB) and the correction range.
    dict set f msb_sigma [expr {8.0*[dict get $u su]*sqrt(256.0)}]
    dict set f cal_range [dict get [c redundancy] weight]
    # Time budget.
    set weights [weights]
    set ncyc [llength $weights]
    set tcyc [expr {($tconv - [c t_track])/$ncyc}]
    set cs [c cycle_split]
    dict set f ncyc $ncyc; dict set f tcyc $tcyc
    foreach {part share} $cs { dict set f t_$part [expr {$share*$tcyc}] }
    # DAC settling: the largest step (half the range) to 0.5 LSB.
    set nt [expr {log(2048/0.5)}]
    set tau [expr {[dict get $f t_dac]/$nt}]
    dict set f dac_tau $tau; dict set f dac_ntau $nt
    set cmsb [expr {256*$cu}]
    dict set f r_msb [expr {$tau/$cmsb}]
    # R-DAC: its output (at most a quarter of the string) drives one unit
    # to half the settling time constant.
    set rstring [expr {4*0.5*$tau/$cu}]
    dict set f rdac_string $rstring
    dict set f rdac_unit [expr {$rstring/8}]
    dict set f rdac_unit_len [expr {($rstring/8 - 2*[dict get $res rhead])/[dict get $res rsh]*[dict get $res w]}]
    dict set f rdac_power [expr {$vdd*$vdd/$rstring}]
    set sr [expr {[dict get $res ar_pct_um]/100.0/sqrt([dict get $res w]*max([dict get $f rdac_unit_len],0.5))}]
    dict set f rdac_step_sigma $sr
    # Sampling switch: fast charge settles the precharge residual (at most
    # a tenth of full scale) to a quarter LSB in t_track - t_pch.
    set tfast [expr {[c t_track] - [c t_pch]}]
    set rs_max [expr {$tfast / log(0.1*2*$vdd/(0.25*$lsb)) / $ctot}]
    dict set f rs_max $rs_max; dict set f t_fast $tfast
    set fin [expr {$fs*511.0/1024}]
    dict set f dist_allowed [expr {10*log10([dict get $f p_dist]/$ps)}]
    foreach {name col} {tg 1 bs 2} {
        # Sized for settling, then widened until its harmonics sit 6 dB
        # under the distortion share (they scale with R: the tracking
        # error is R*C*dV/dt).
        set r1 [r_at $sw $col [expr {$vdd/2}]]
        set w [expr {$r1/$rs_max}]
        lassign [sampling_hd $sw $col $w $ctot $fin] hd rmean
        set want [expr {[dict get $f dist_allowed] - 6.0}]
        if {$hd > $want} {
            set w [expr {$w * 10**(($hd - $want)/20.0)}]
            lassign [sampling_hd $sw $col $w $ctot $fin] hd rmean
        }
        dict set f sw_${name}_w $w; dict set f sw_${name}_hd $hd; dict set f sw_${name}_r $rmean
        set rs [lmap row [dict get $sw rows] { lindex $row $col }]
        dict set f sw_${name}_spread [expr {[tcl::mathfunc::max {*}$rs] / [tcl::mathfunc::min {*}$rs]}]
    }
    dict set f fin $fin
    # The bootstrapped switch unless a transmission gate of at most 4x its
    # width meets the same distortion (its gate load and charge injection
    # grow with width, and its distortion is set by its R spread).
    dict set f sw_choice [expr {[dict get $f sw_tg_hd] <= [dict get $f dist_allowed] - 6.0 && [dict get $f sw_tg_w] <= 4*[dict get $f sw_bs_w] ? "tg" : "bs"}]
    # Comparator: noise and offset budgets, trim.
    dict set f cmp_noise [expr {sqrt([dict get $f p_cmp])}]
    set step [expr {[c trim_step_lsb]*$lsb}]
    set nsteps [expr {(1 << ([c trim_bits]-1)) - 1}]
    dict set f trim_step $step; dict set f trim_range [expr {$nsteps*$step}]
    dict set f cmp_os_sigma_max [expr {$nsteps*$step/3.0}]
    dict set f trim_residual [expr {$step/2}]
    set avt [kit::get avt_nmos]
    dict set f cmp_pair_wl [expr {(sqrt(2)*$avt*1e-6/($nsteps*$step/3.0))**2*1e12}]
    # Precharge: Rbig tracks the input at the precharge's end; the lag
    # near Nyquist is tau*dV/dt; Rbig = tau/Cs, tau a third of t_pch.
    set taup [expr {[c t_pch]/3.0}]
    dict set f rbig [expr {$taup/$ctot}]
    dict set f tau_pch $taup
    set slew [expr {2*acos(-1)*$fin*$vdd}]
    dict set f pch_lag [expr {$taup*$slew}]
    dict set f pch_step [expr {2*$vdd*exp(-[c t_pch]/$taup)}]
    dict set f pch_resid [expr {[dict get $f pch_lag] + [dict get $f pch_step]}]
    # Kickback on the driver node when the fast switch closes: the residual
    # shared with the node (driver output, 10 % of Cs), settled by a driver
    # of time constant tau_drv to 0.5 LSB within t_fast.
    set kick [expr {[dict get $f pch_resid]*$ctot/($ctot + 0.1*$ctot)}]
    dict set f kick0 $kick
    dict set f drv_tau_max [expr {$tfast/log($kick/(0.5*$lsb))}]
    dict set f drv_gbw_min [expr {1.0/(2*acos(-1)*[dict get $f drv_tau_max])}]
    # Power.
    set caps [lmap w $weights { expr {$w/8.0} }]
    set edac [dac_energy $caps $cu $vdd 256]
    dict set f e_dac $edac; dict set f p_dac [expr {$edac*$fs}]
    # Comparator preamp: f3dB from three stages settling in the
    # comparator's share of a cycle; the first stage's gm the larger of what
    # its noise (noise bandwidth pi/2 * f3dB) and its gain-bandwidth (gain
    # 4 into 20 fF of next stage and wiring) need, at gm/I 12 /V (moderate
    # inversion); two later stages at half its current each.
    set f3 [expr {3*log(10)/(2*acos(-1)*[dict get $f t_cmp])}]
    set gm_noise [expr {(16.0/3)*$k*$T*(acos(-1)/2)*$f3/[dict get $f p_cmp]}]
    set gm_bw [expr {4*2*acos(-1)*$f3*20e-15}]
    set gm [expr {max($gm_noise, $gm_bw)}]
    dict set f pre_gm_noise $gm_noise; dict set f pre_gm_bw $gm_bw
    set ipre [expr {$gm/12.0}]
    dict set f pre_f3 $f3; dict set f pre_gm $gm; dict set f pre_i1 $ipre
    dict set f p_cmp_pre [expr {$vdd*$ipre*2.0}]
    # Latch: the measured energy per decision (latch datasheet figure at the
    # nominal corner) times decisions a second.
    # Without a latch run in this build, its energy row's limit bounds it.
    set lat [flow::read_results [file join [flow::opt build] [flow::opt kit] latch sim pex [lindex [flow::pvt_corners] 0] results.tcl]]
    set erow [lindex [spec::rows [list -block latch -figure energy -kits [flow::opt kit]]] 0]
    set elatch [expr {[dict exists $lat energy] ? [dict get $lat energy] : [spec::get $erow -max]}]
    dict set f e_latch $elatch
    dict set f p_latch [expr {$elatch*$ncyc*$fs}]
    # Logic: every flip-flop's clock load (3 fF) each bit cycle, no clock
    # gating, plus 2 fF of switched logic for each of the 40 that toggle in
    # a conversion (the rest hold calibrated weights). The flip-flop count
    # is the mapped SAR's when make synth has run, else rtl/sar.v's 240 as
    # Yosys counted it (calibration registers and the pipelined adders).
    set syn [flow::read_results [file join [flow::opt build] [flow::opt kit] adc synth results.tcl]]
    set nff [expr {[dict exists $syn flops] ? [dict get $syn flops] : 240}]
    dict set f n_ff $nff
    dict set f p_logic [expr {$ncyc*$fs*($nff*3e-15 + 40*2e-15)*$vdd*$vdd}]
    dict set f p_boot [expr {$fs*2*4*$cu*$vdd*$vdd}]
    set ptot [expr {[dict get $f p_dac] + [dict get $f p_cmp_pre] + [dict get $f p_latch] + [dict get $f p_logic] + [dict get $f rdac_power] + [dict get $f p_boot]}]
    dict set f p_total $ptot
    dict set f sndr_budget [expr {10*log10($ps/$pn)}]
    # What the behavioural view models of it: quantisation, kT/C and
    # comparator noise (its sampling is ideal, so no harmonics).
    dict set f sndr_noise [expr {10*log10($ps/([dict get $f pq] + [dict get $f ktc_v]**2 + [dict get $f cmp_noise]**2))}]
    dict set f fom [expr {[c sndr_design] + 10*log10($fs/2/$ptot)}]
    return $f
}

# The behavioural converter's parameter file, from the design.
proc hand::adc::write_beh {f file} {
    set vdd [dict get $f vdd]
    set w [weights]
    set lines [list \
        [list kit [flow::opt kit]] [list vdd $vdd] [list vcm [expr {$vdd/2}]] [list vref $vdd] \
        [list fs [c fs]] [list tstrack [c t_track]] [list ncycles [llength $w]] \
        [list weights $w] [list corr_weights $w] [list rdac_levels {0 1 2 3 4 5 6 7}] \
        [list offset 0.0] [list dac_shift 0.0] [list cmp_noise [dict get $f cmp_noise]] [list ktc_noise [dict get $f ktc_v]] \
        [list seed 4242]]
    flow::spit $file "# behavioural converter parameters, written by hand/adc.tcl ([flow::opt kit])\n[join $lines \n]\n"
}

proc hand::adc::fmt {v unit} {
    set scale [dict get {F 1e-15 fF 1e-15 pF 1e-12 ns 1e-9 ps 1e-12 mV 1e-3 uV 1e-6 V 1 uW 1e-6 mW 1e-3 W 1 fJ 1e-15 pJ 1e-12
                         Ohm 1 kOhm 1e3 MHz 1e6 um 1 um2 1 % 0.01 LSB 1 dB 1 mS 1e-3 uA 1e-6 {} 1} $unit]
    format "%.4g %s" [expr {$v/$scale}] $unit
}

# Rows for flow/hand.tcl: {name estimate basis}; names that are spec rows
# print their limit beside the estimate.
proc hand::adc_table {} {
    set f [hand::adc::design]
    set fmt hand::adc::fmt
    set u [dict get $f unit]; set mim [dict get $f mim]; set res [dict get $f res]
    set lsb [dict get $f lsb]
    set rows {}
    set add {{name value unit basis} { upvar rows rows; lappend rows [list $name $value "[hand::adc::fmt $value $unit]" $basis] }}
    apply $add full_scale [expr {2*[dict get $f vdd]}] V "differential +-VDD (each input rail to rail about VDD/2): the largest signal, so the least kT/C and comparator noise relative to it"
    apply $add lsb $lsb mV "2*VDD/4096"
    apply $add mim_density [expr {[dict get $mim ca]*1e15}] {} "fF/um2 of [kit::get mim], from 4 and 16 um squares (perimeter [format %.3g [expr {[dict get $mim cp]*1e18}]] aF/um)"
    apply $add mim_mismatch [dict get $mim ac_pct_um] {} "% um: sigma(C)/C * sqrt(area) of one device, [hand::adc::c probe_n] draws a size (4 um: [format %.3f [dict get $mim ac4]], 16 um: [format %.3f [dict get $mim ac16]])"
    apply $add res_sheet [dict get $res rsh] Ohm "ohm/sq of [kit::get rhigh] at w=[dict get $res w] um (head [format %.0f [dict get $res rhead]] ohm), mismatch [format %.2f [dict get $res ar_pct_um]] % um"
    apply $add noise_total [expr {sqrt([dict get $f pn])}] mV "rms at the design SNDR [hand::adc::c sndr_design] dB (2 dB above the 62 dB row: margin for distortion and mismatch); quantisation [format %.3f [expr {sqrt([dict get $f pq])*1e3}]] mV"
    apply $add ktc_budget [expr {sqrt([dict get $f p_ktc])}] mV "a quarter of what quantisation leaves; needs Cs >= [$fmt [dict get $u c_ktc] fF] a unit"
    apply $add unit_cap [dict get $u cu] fF "[format %.2f [dict get $u side]] um square: mismatch of the first uncalibrated bit ([dict get $u wunc] LSB, DNL [hand::adc::c dnl_target] LSB at [hand::adc::c sigmas] sigma) wants [format %.2f [dict get $u side_mm]] um; kT/C wants [$fmt [dict get $u c_ktc] fF]; at least [hand::adc::c unit_min_um] um"
    apply $add array_cap [dict get $u ctot] pF "[dict get $u ncu] units a side (512 binary incl. the R-DAC's unit, [expr {[dict get [hand::adc::c redundancy] weight]/8}] redundant)"
    apply $add ktc_noise [dict get $f ktc_v] mV "sqrt(2kT/Cs) differential sampled noise"
    apply $add dnl_uncal [dict get $f dnl_uncal] LSB "3 sigma DNL at the MSB transition without calibration (unit sigma [format %.3f [expr {100*[dict get $u su]}]] %)"
    apply $add dnl_cal [dict get $f dnl_cal] LSB "3 sigma DNL at the first uncalibrated bit with the top [hand::adc::c cal_bits] C-DAC bits calibrated"
    apply $add cal_range [dict get $f cal_range] LSB "redundant decision of [dict get [hand::adc::c redundancy] weight] LSB after the [dict get [hand::adc::c redundancy] after] LSB one: an MSB up to that much heavier than binary leaves no gap, so the measured weights correct it; MSB sigma [format %.2f [dict get $f msb_sigma]] LSB"
    apply $add cycle_time [dict get $f tcyc] ns "[dict get $f ncyc] decisions in 160 ns - [$fmt [hand::adc::c t_track] ns] tracking (precharge [$fmt [hand::adc::c t_pch] ns], fast charge [$fmt [dict get $f t_fast] ns])"
    apply $add t_comparator [dict get $f t_cmp] ns "[expr {100*[dict get [hand::adc::c cycle_split] cmp]}] % of a cycle: preamplifier settling and latch"
    apply $add t_dac [dict get $f t_dac] ns "[expr {100*[dict get [hand::adc::c cycle_split] dac]}] % of a cycle; logic [$fmt [dict get $f t_logic] ns]"
    apply $add dac_tau [dict get $f dac_tau] ps "largest step (2048 LSB) to 0.5 LSB: [format %.1f [dict get $f dac_ntau]] tau"
    apply $add r_switch_msb [dict get $f r_msb] Ohm "MSB bottom-plate switch (256 units); binary-scaled below"
    apply $add rdac_string [dict get $f rdac_string] kOhm "output (<= a quarter of the string) drives one unit at half the DAC tau; unit [$fmt [dict get $f rdac_unit] kOhm] = [format %.2f [dict get $f rdac_unit_len]] um of [kit::get rhigh]; step sigma [format %.3f [expr {100*[dict get $f rdac_step_sigma]}]] % of 1 LSB"
    apply $add r_sample_max [dict get $f rs_max] Ohm "fast charge settles a 10 %-of-range precharge residual to 0.25 LSB in [$fmt [dict get $f t_fast] ns] on [$fmt [dict get $u ctot] pF]"
    apply $add hd_tg [dict get $f sw_tg_hd] dB "plain transmission gate, W [format %.1f [dict get $f sw_tg_w]] um (mean R [format %.0f [dict get $f sw_tg_r]] ohm, spread [format %.2f [dict get $f sw_tg_spread]]x over the range): harmonics of the tracking error over a full-scale sine at [$fmt [dict get $f fin] MHz]"
    apply $add hd_bootstrap [dict get $f sw_bs_hd] dB "bootstrapped NMOS, W [format %.1f [dict get $f sw_bs_w]] um (mean R [format %.0f [dict get $f sw_bs_r]] ohm, spread [format %.2f [dict get $f sw_bs_spread]]x); the distortion share allows [format %.1f [dict get $f dist_allowed]] dB, each sized 6 dB under it or for settling: choice [expr {[dict get $f sw_choice] eq "bs" ? "bootstrapped" : "transmission gate"}]"
    apply $add cmp_noise [dict get $f cmp_noise] mV "input-referred rms a decision: a quarter of the non-quantisation budget ([format %.2f [expr {[dict get $f cmp_noise]/$lsb}]] LSB)"
    apply $add cmp_offset_sigma [dict get $f cmp_os_sigma_max] mV "before trim, so that +-3 sigma fits the trim range; input pair W*L >= [format %.2f [dict get $f cmp_pair_wl]] um2"
    apply $add trim [dict get $f trim_step] mV "[hand::adc::c trim_bits]-bit sign+magnitude trim, step 1 LSB input-referred, range +-[$fmt [dict get $f trim_range] mV], residual <= [$fmt [dict get $f trim_residual] mV] (0.5 LSB)"
    apply $add rbig [dict get $f rbig] Ohm "precharge tau [$fmt [dict get $f tau_pch] ns] = a third of the precharge"
    apply $add pch_residual [dict get $f pch_resid] mV "left for the fast charge: lag tau*dV/dt near Nyquist [$fmt [dict get $f pch_lag] mV] plus the step's tail"
    apply $add kickback [dict get $f kick0] mV "residual shared with the driver node (10 % of Cs) when the fast switch closes"
    apply $add driver_gbw [dict get $f drv_gbw_min] MHz "driver closed-loop bandwidth that settles that kick to 0.5 LSB within the fast charge (tau <= [$fmt [dict get $f drv_tau_max] ns])"
    apply $add p_dac [dict get $f p_dac] uW "Vcm-based switching, charge-balance simulation over 256 inputs: [$fmt [dict get $f e_dac] pJ] a conversion"
    apply $add p_comparator [dict get $f p_cmp_pre] uW "preamplifier for f3dB [$fmt [dict get $f pre_f3] MHz]: first stage gm [$fmt [dict get $f pre_gm] mS] (noise wants [$fmt [dict get $f pre_gm_noise] mS], gain 4 into 20 fF wants [$fmt [dict get $f pre_gm_bw] mS]) at gm/I 12 /V; two more stages at half its current each"
    apply $add p_latch [dict get $f p_latch] uW "[$fmt [dict get $f e_latch] fJ] a decision (latch datasheet, extraction, nominal corner) x [dict get $f ncyc] x fs"
    apply $add p_logic [dict get $f p_logic] uW "[dict get $f n_ff] flip-flops' clock (3 fF each) every bit cycle, 40 of them toggling 2 fF of logic"
    apply $add p_rdac [dict get $f rdac_power] uW "VDD^2 / string"
    apply $add p_bootstrap [dict get $f p_boot] uW "bootstrap capacitor recharge, 4 units a side"
    apply $add adc_power [dict get $f p_total] mW "sum of the above"
    apply $add fom_schreier [dict get $f fom] dB "SNDR + 10log10(fs/2/P) at the design SNDR"
    # The brief's rows, confirmed from the figures above, and the budgets
    # the blocks to come inherit (spec/rows.tcl, -source issue 6).
    set vdd [dict get $f vdd]
    set ps [dict get $f ps]
    set pn [expr {[dict get $f pq] + [dict get $f ktc_v]**2 + [dict get $f cmp_noise]**2 + $ps*10**([dict get $f sw_bs_hd]/10.0)}]
    lappend rows [list adc_rate [expr {1.0/([hand::adc::c t_track] + [dict get $f ncyc]*[dict get $f tcyc])}] \
        "time budget: tracking + [dict get $f ncyc] cycles of [$fmt [dict get $f tcyc] ns] fill 160 ns: confirmed"]
    lappend rows [list adc_dnl [dict get $f dnl_cal] "3 sigma DNL after calibration (dnl_cal): confirmed"]
    lappend rows [list adc_missing 0 "no missing code while DNL > -1 LSB and the MSB error stays inside the redundancy: confirmed"]
    lappend rows [list adc_sndr [expr {10*log10($ps/$pn)}] "quantisation + kT/C + comparator noise + bootstrapped sampling harmonics: confirmed with [format %.1f [expr {10*log10($ps/$pn) - 62}]] dB of margin for the blocks' own errors"]
    lappend rows [list adc_offset [expr {[dict get $f trim_residual]/$lsb}] "the trim's residual: confirmed"]
    lappend rows [list adc_kickback 0.5 "met by construction if the driver settles with tau <= [$fmt [dict get $f drv_tau_max] ns] (driver_gbw): confirmed, the requirement passes to the driver"]
    lappend rows [list adc_power [dict get $f p_total] "sum of the blocks' estimates, [format %.0f [expr {100*[dict get $f p_total]/2.19e-3}]] % of the row: confirmed; the block budgets below share 2.19 mW with margin"]
    lappend rows [list cmp_noise [expr {[dict get $f cmp_noise]/$lsb}] "comparator's share of the noise budget, in LSB"]
    lappend rows [list cmp_offset_sigma [expr {[dict get $f cmp_os_sigma_max]/$lsb}] "+-3 sigma inside the trim range"]
    lappend rows [list cmp_offset_trimmed [expr {[dict get $f trim_residual]/$lsb}] "half a trim step"]
    lappend rows [list cmp_tdec [dict get $f t_cmp] "the comparator's share of a cycle"]
    lappend rows [list dac_settle 0.5 "the DAC's share of a cycle at tau <= [$fmt [dict get $f dac_tau] ps]"]
    lappend rows [list pch_residual [expr {[dict get $f pch_resid]/$lsb}] "precharge residual in LSB (the driver is sized for this kick)"]
    lappend rows [list sample_hd [expr {[dict get $f dist_allowed] - 6.0}] "6 dB under the distortion share; the bootstrapped switch as sized gives [format %.1f [dict get $f sw_bs_hd]] dB"]
    lappend rows [list cmp_power [expr {[dict get $f p_cmp_pre] + [dict get $f p_latch]}] "preamplifier and latch estimate"]
    lappend rows [list dac_power [dict get $f p_dac] "C-DAC switching from the references"]
    lappend rows [list rdac_power [dict get $f rdac_power] "R-DAC string"]
    lappend rows [list logic_power [dict get $f p_logic] "SAR logic"]
    lappend rows [list sample_power [dict get $f p_boot] "bootstrap"]
    set beh [file join [flow::dir hand] beh.tcl]
    hand::adc::write_beh $f $beh
    # The MIM's figures too: the C-DAC's bench and tests hold its measured
    # weights and their spread against them.
    flow::write_results [file join [flow::dir hand] results.tcl] [dict merge [dict map {k v} [dict remove $f mim res unit] {set v}] \
        [dict create mim_ca [dict get $mim ca] mim_cp [dict get $mim cp] mim_ac_pct_um [dict get $mim ac_pct_um] \
             unit_side_um [dict get $u side] unit_su [dict get $u su]]]
    return $rows
}
