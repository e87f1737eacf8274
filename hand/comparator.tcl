# hand/comparator.tcl -- hand analysis of the comparator (issue 8): gain per
# stage, bandwidth, input-referred noise, offset before trim, trim step and
# range, power, beside the milestone's budgets. Sourced by flow/hand.tcl
# (make hand BLOCK=comparator KIT=<kit>); needs the netlist (make netlist).
#
# Device sizes come from the schematic's netlist; what the models give is
# measured by small ngspice probes at the nominal corner (one device, or the
# netlist's own stage at its operating point), and the figures follow from
# first-order formulas stated beside each. Nothing is typed from a data
# sheet. The bench's conditions (benches/comparator/conditions.tcl) are
# the operating conditions.

namespace eval hand::cmp {
    variable k 1.380649e-23
    variable gamma 0.6667
}

# The nominal PVT corner (the one the Monte Carlo's corner matches).
proc hand::cmp::nominal {} {
    set mc [spec::corner_of [flow::opt kit] [flow::mc_corner]]
    foreach c [flow::pvt_corners] {
        set d [spec::corner_of [flow::opt kit] $c]
        if {[dict get $d -fet] eq [dict get $mc -fet] && [dict get $d -temp] == [dict get $mc -temp]} { return $c }
    }
    error "no PVT corner matches the mismatch corner"
}

# Subcircuits of a SPICE netlist: name -> list of {name model nets params}.
proc hand::cmp::subckts {file} {
    set out [dict create]; set cur ""
    foreach line [split [regsub -all {\n\+} [flow::slurp $file] " "] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set h [string tolower [lindex $w 0]]
        if {$h eq ".subckt"} { set cur [string tolower [lindex $w 1]]; dict set out $cur {}; continue }
        if {$h eq ".ends"} { set cur ""; continue }
        if {$cur eq "" || ![string match {[xXmM]*} $h]} continue
        set nets {}; set params [dict create]
        foreach t [lrange $w 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set params [string tolower $k] [string trim $v '] } else { lappend nets $t }
        }
        # A fixed-width device names its width in the model (SKY130's
        # res_xhigh_po_0p69: 0.69 um), the netlist then gives no W.
        if {![dict exists $params w] && [regexp {_(\d+)p(\d+)$} [lindex $nets end] -> wi wf]} {
            dict set params w $wi.$wf
        }
        dict lappend out $cur [list [lindex $w 0] [lindex $nets end] [lrange $nets 0 end-1] $params]
    }
    return $out
}
proc hand::cmp::dev {subs cell name} {
    foreach d [dict get $subs $cell] { if {[string equal -nocase [lindex $d 0] $name]} { return $d } }
    return {}
}
proc hand::cmp::wl {d} {
    set p [lindex $d 3]
    set w [flow::length_um [dict get $p w]]; set l [flow::length_um [dict get $p l]]
    set m 1
    foreach k {mult m} { if {[dict exists $p $k]} { set m [expr {int([dict get $p $k])}]; break } }
    list $w $l $m
}

# ---- probes (one ngspice run each, nominal corner, results in the log) ----
proc hand::cmp::run {name body control} {
    set dir [flow::dir hand probe $name]
    set c [nominal]
    set cir [file join $dir $name.cir]
    flow::spit $cir "* comparator hand probe $name -- [flow::opt kit] $c\n[flow::corner_lines $c]\n.options num_threads=1\n.temp [flow::corner_value $c temp]\n$body\n.control\n$control\n.endc\n.end\n"
    file delete -force [file join $dir $name.log]
    flow::parallel 1 [list [flow::ngspice_job $cir 1]]
    flow::slurp [file join $dir $name.log]
}
proc hand::cmp::num {log tag} {
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line "^$tag\\s+(\\S+)\\s+(\\S+)" $log] { dict set d $k $v }
    return $d
}

# gm of one MOS (W, L in um, mult) at a drain current, VDS = vds, by a DC
# finite difference of the gate voltage that carries the current.
proc hand::cmp::gm {type w l m id vds} {
    set vdd [flow::corner_value [nominal] vdd]
    set line [kit::mos_line q d g 0 0 $type [expr {$w*$m}] $l]
    if {$type eq "p"} { set line [kit::mos_line q d g s s $type [expr {$w*$m}] $l] }
    set body [expr {$type eq "n" ? "Vd d 0 $vds\nVg g 0 0.5\n$line" :
                    "Vs s 0 $vdd\nVd d 0 [expr {$vdd - $vds}]\nVg g 0 [expr {$vdd-0.5}]\n$line"}]
    # Solve for the gate voltage giving id, then the slope around it.
    set tag $type[string map {. p} $w]_[string map {. p} $l]_[expr {int($id*1e7)}]
    set log [run gm_$tag $body [join [list "dc vg 0 $vdd 0.002" "let id = abs(i(vd))" "meas dc vgx when id=$id" "echo GM vg \$&vgx"] \n]]
    if {![dict exists [num $log GM] vg]} { error "gm probe $tag: no gate voltage for $id A" }
    set vg [dict get [num $log GM] vg]
    set log [run gm2_$tag $body [join [list "dc vg [expr {$vg-0.002}] [expr {$vg+0.002}] 0.004" "let id = abs(i(vd))" "let a = id\[0\]" "let b = id\[1\]" "echo GMI \$&a \$&b"] \n]]
    if {![regexp -line {^GMI\s+(\S+)\s+(\S+)} $log -> a b]} { error "gm probe $tag: no result" }
    list [expr {abs($b-$a)/0.004}] $vg
}

# Resistance of a kit high-resistance poly resistor (W, L um), and the
# mismatch coefficient (% um) of the kit's: 100 copies of two sizes.
proc hand::cmp::resistance {w l} {
    set body "V1 n1 0 dc 0.1\n[kit::res_line r1 n1 0 0 $w $l]"
    set log [run res_[string map {. p} $w]_[string map {. p} $l] $body "op\nlet r = 0.1/abs(i(v1))\necho RES r \$&r"]
    dict get [num $log RES] r
}
proc hand::cmp::res_mismatch {w l} {
    set mc [flow::mc_corner]
    set dir [flow::dir hand probe resmm]
    set body {}; set ctl {}
    for {set i 0} {$i < 100} {incr i} {
        lappend body "V$i n$i 0 dc 0.1" [kit::res_line r$i n$i 0 0 $w $l]
        lappend ctl "let r$i = 0.1/abs(i(v$i))" "echo RMM $i \$&r$i"
    }
    set cir [file join $dir resmm.cir]
    set ctlf [file join $dir resmm.ctl]
    # The models go in the circuit file; the control file redraws once.
    flow::spit $cir "* resistor mismatch probe\n[flow::corner_lines $mc]\n.options num_threads=1\n[join $body \n]\n.end\n"
    flow::spit $ctlf "resistor mismatch probe\n.control\nsource $cir\nsetseed 4242\n[kit::get mc_redraw]\nop\n[join $ctl \n]\nquit\n.endc\n"
    file delete -force [file join $dir resmm.log]
    flow::parallel 1 [list [flow::ngspice_job $ctlf 0]]
    set v [lmap {- i r} [regexp -all -inline -line {^RMM\s+(\S+)\s+(\S+)} [flow::slurp [file join $dir resmm.log]]] { set r }]
    set n [llength $v]
    if {$n < 50} { error "resistor mismatch probe: $n values" }
    set m [expr {[tcl::mathop::+ {*}$v]/$n}]
    set ss 0.0; foreach x $v { set ss [expr {$ss + ($x-$m)**2}] }
    expr {100*sqrt($ss/($n-1))/$m*sqrt($w*$l)}
}

# The comparator's preamplifier at its operating point (netlist, nominal
# corner, clk held high): each stage's output for 1 mV in, output common
# modes, and the chain's -3 dB frequency.
proc hand::cmp::chain {netlist} {
    set c [nominal]
    set vdd [flow::corner_value $c vdd]
    set inst [flow::instance Xdut $netlist]
    set body [join [list ".include $netlist" "Vdd vdd 0 $vdd" "Vss vss 0 0" "Ib vdd ibias dc [bench::c ibias]" \
        "Vclk clk 0 dc $vdd" "Vid id 0 dc 1m ac 1" "Ep inp cm id 0 0.5" "En inn cm id 0 -0.5" "Vcm cm 0 dc [bench::c vcm]" \
        {*}[lmap k {0 1 2 3 4} { format "Vt%d trim%d 0 dc 0" $k $k }] \
        ".nodeset v(xdut.lp)=$vdd v(xdut.ln)=0" $inst] \n]
    set ctl {}
    lappend ctl "op"
    foreach s {1 2 3} {
        lappend ctl "let d$s = v(xdut.o${s}p) - v(xdut.o${s}n)" "let c$s = (v(xdut.o${s}p) + v(xdut.o${s}n))/2" \
            "echo CH d$s \$&d$s" "echo CH c$s \$&c$s"
    }
    lappend ctl "ac dec 20 1k 100G" "let g = v(xdut.o3p) - v(xdut.o3n)" "meas ac a0 find vm(g) at=1k" \
        "meas ac f3 when vm(g)=a0/sqrt(2)" "echo CH f3 \$&f3"
    num [run chain $body [join $ctl \n]] CH
}

# The latch clock's delay after clk (netlist, nominal corner): clk's
# rising edge at 50 % to lclk's at 50 %, inputs at the common mode, the
# trim at code 0 (the bench's word).
proc hand::cmp::lclk_delay {netlist} {
    set c [nominal]
    set vdd [flow::corner_value $c vdd]
    set inst [flow::instance Xdut $netlist]
    set tr [bench::c trf]; set T [bench::c tclk]
    set body [join [list ".include $netlist" "Vdd vdd 0 $vdd" "Vss vss 0 0" "Ib vdd ibias dc [bench::c ibias]" \
        "Vclk clk 0 pulse(0 $vdd [expr {$T/2}] $tr $tr [expr {$T/2-$tr}] $T)" "Vp inp 0 dc [bench::c vcm]" "Vn inn 0 dc [bench::c vcm]" \
        {*}[lmap k {0 1 2 3 4} b [bench::trim_bits 0] { format "Vt%d trim%d 0 dc %s" $k $k [expr {$b ? $vdd : 0}] }] $inst] \n]
    set ctl [list "tran [bench::c tstep] [expr {2*$T}] 0 [bench::c tmax]" \
        "meas tran td trig v(clk) val=[expr {$vdd/2}] rise=2 targ v([bench::node lclk]) val=[expr {$vdd/2}] rise=2" "echo LD td \$&td"]
    set d [num [run lclk $body [join $ctl \n]] LD]
    if {![dict exists $d td]} { error "lclk delay probe: no result" }
    dict get $d td
}

proc hand::cmp::fmt {v unit} {
    set scale [dict get {V 1 mV 1e-3 uV 1e-6 MHz 1e6 mS 1e-3 uA 1e-6 uW 1e-6 mW 1e-3 kOhm 1e3 fF 1e-15 ns 1e-9 LSB 1 {} 1} $unit]
    format "%.4g %s" [expr {$v/$scale}] $unit
}

proc hand::comparator_table {} {
    variable cmp::k
    set kit [flow::opt kit]
    set netlist [file join [flow::dir netlist] comparator.spice]
    if {![file exists $netlist]} { error "no netlist $netlist: run make netlist BLOCK=comparator first" }
    set subs [cmp::subckts $netlist]
    set c [cmp::nominal]
    set vdd [flow::corner_value $c vdd]
    set T [expr {[flow::corner_value $c temp] + 273.15}]
    set kT [expr {$cmp::k * $T}]
    set lsb [bench::c lsb]
    set ib [bench::c ibias]
    set g $cmp::gamma
    set rows {}
    set add {{name value shown basis} { upvar rows rows; lappend rows [list $name $value $shown $basis] }}

    # ---- the chain at its operating point ----
    set ch [cmp::chain $netlist]
    set d1 [dict get $ch d1]; set d2 [dict get $ch d2]; set d3 [dict get $ch d3]
    set A [list [expr {$d1/1e-3}] [expr {$d2/$d1}] [expr {$d3/$d2}]]
    set a0 [expr {$d3/1e-3}]
    set f3 [dict get $ch f3]
    # Per stage: devices, currents, gm (probe), loads.
    set totaln 0.0; set sig2 0.0; set itot [expr {$ib}]
    set gain_before 1.0
    set fp [expr {$f3/0.51}]
    set rmm [cmp::res_mismatch [kit::get rhigh_w_um] 10]
    for {set s 1} {$s <= 3} {incr s} {
        set cell preamp$s
        lassign [cmp::wl [cmp::dev $subs $cell XM1]] wn ln
        lassign [cmp::wl [cmp::dev $subs $cell XM0]] wt lt mt
        set itail [expr {$mt*$ib}]
        set itot [expr {$itot + $itail}]
        lassign [cmp::gm n $wn $ln 1 [expr {$itail/2}] 0.4] gmn
        set sink [cmp::dev $subs $cell XM5]
        set hasp [llength [cmp::dev $subs $cell XM3]]
        set gmp 0.0; set isink 0.0
        if {[llength $sink]} { lassign [cmp::wl $sink] - - ms; set isink [expr {$ms*$ib}]; set itot [expr {$itot + $isink}] }
        if {$hasp} {
            lassign [cmp::wl [cmp::dev $subs $cell XM3]] wp lp
            lassign [cmp::gm p $wp $lp 1 [expr {($itail+$isink)/2}] 0.5] gmp
        }
        # Degeneration: Gm = gm/(1 + gm*Rs).
        set rs 0.0
        set r4 [cmp::dev $subs $cell XR4]
        if {[llength $r4]} {
            set p [lindex $r4 3]
            set rs [cmp::resistance [flow::length_um [dict get $p w]] [flow::length_um [dict get $p l]]]
        }
        set Gm [expr {$gmn/(1 + $gmn*$rs)}]
        set As [lindex $A [expr {$s-1}]]
        # Input-referred noise density of the stage (V^2/Hz, differential):
        # the pair, the degeneration, the loads' current noise and the load
        # resistance's own (R = A/Gm).
        set Sv [expr {2*4*$kT*($g/$gmn + $rs + $g*$gmp/($Gm*$Gm) + 1.0/($Gm*$As))}]
        # Its band: the stages after it and its own pole (3, 2, 1 equal
        # poles at f3/0.51), the integral stopping at ten times f3.
        set npoles [expr {4 - $s}]
        set enbw [expr {$fp * [dict get {1 1.377 2 0.785 3 0.589} $npoles]}]
        set vn2 [expr {$Sv*$enbw/($gain_before**2)}]
        set totaln [expr {$totaln + $vn2}]
        # Offset: the pair's and the loads' Pelgrom terms (loads through
        # gm_p/Gm), referred to the comparator's input.
        set avtn [kit::get avt_nmos]; set avtp [kit::get avt_pmos]
        set spair [expr {sqrt(2)*$avtn*[kit::avt_factor nmos $wn $ln]/sqrt($wn*$ln)}]
        set sload 0.0
        if {$hasp} { set sload [expr {sqrt(2)*$avtp*[kit::avt_factor pmos $wp $lp]/sqrt($wp*$lp)*$gmp/$Gm}] }
        set sos [expr {sqrt($spair**2 + $sload**2)/$gain_before}]
        set sig2 [expr {$sig2 + $sos**2}]
        apply $add stage${s}_gain $As [format "%.3g" $As] \
            [format "pair %g/%g um at %s, gm %s (probe)%s%s; op point: %s for 1 mV" $wn $ln [cmp::fmt [expr {$itail/2}] uA] \
                 [cmp::fmt $gmn mS] [expr {$rs > 0 ? ", degenerated by [cmp::fmt $rs kOhm] (Gm [cmp::fmt $Gm mS])" : ""}] \
                 [expr {$hasp ? ", PMOS loads $wp/$lp gm [cmp::fmt $gmp mS]" : ""}] \
                 [cmp::fmt [dict get $ch d$s] mV]]
        apply $add stage${s}_noise [expr {sqrt($vn2)/$lsb}] [cmp::fmt [expr {sqrt($vn2)/$lsb}] LSB] \
            [format "2*4kT(g/gm + Rs + g*gmp/Gm^2 + 1/(Gm*A)) = %.3g nV/rtHz at its input, over %.3g MHz, / %.3g before it" \
                 [expr {sqrt($Sv)*1e9}] [expr {$enbw/1e6}] $gain_before]
        apply $add stage${s}_offset [expr {$sos/$lsb}] [cmp::fmt [expr {$sos/$lsb}] LSB] \
            [format "pair %s, loads %s (Pelgrom, kit avt), / %.3g before it" [cmp::fmt $spair mV] [cmp::fmt $sload mV] $gain_before]
        set gain_before [expr {$gain_before*$As}]
    }
    apply $add preamp_gain $a0 [format %.3g $a0] "product of the three stages: [join [lmap a $A { format %.3g $a }] { x }]"
    apply $add preamp_f3 $f3 [cmp::fmt $f3 MHz] "the chain's -3 dB frequency (.ac at the operating point); three poles about [cmp::fmt $fp MHz] each"
    # Latch: its offset sigma (latch datasheet's Monte Carlo, or its hand
    # estimate's order) and noise, over the gain at the decision.
    set lat [flow::read_results [file join [flow::opt build] $kit latch mc sch ramp n30 results.tcl]]
    set slatch [expr {[dict exists $lat offset_sigma] ? [dict get $lat offset_sigma] : 8e-3}]
    # Settled fraction at the decision: the latch clock's delay (probe)
    # over the chain's three poles, 1 - e^-x (1 + x + x^2/2).
    set tdl [cmp::lclk_delay $netlist]
    set x [expr {$tdl * 2*acos(-1)*$fp}]
    set settle [expr {1 - exp(-$x)*(1 + $x + $x*$x/2)}]
    set geff [expr {$a0*$settle}]
    set sig2 [expr {$sig2 + ($slatch/$geff)**2}]
    apply $add cmp_offset_sigma [expr {sqrt($sig2)/$lsb}] [cmp::fmt [expr {sqrt($sig2)/$lsb}] LSB] \
        [format "stages above plus the latch's %s (the latch block's Monte Carlo, or its 8 mV) over the gain at the decision %.3g (settled %.0f %% at the latch clock, %s after clk, probe); resistors' mismatch (%.2f %% um, probe) left to the Monte Carlo" \
             [cmp::fmt $slatch mV] $geff [expr {100*$settle}] [cmp::fmt $tdl ns] $rmm]
    # Latch noise: integration-phase estimate 2 kT gamma Vov / (C |Vtp|),
    # Vov = Vcm(o3) - Vth, C its output node (its own drains and the
    # comparator's load on it), |Vtp| the PMOS threshold.
    # Thresholds: the gate voltage at 0.1 uA a square (probe).
    # The comparator's latch cell: whatever its instance XL is (the signed-
    # off latch, or a cell sized for the comparator's load).
    set lcell [string tolower [lindex [cmp::dev $subs comparator XL] 1]]
    if {$lcell eq "" || ![dict exists $subs $lcell]} { error "hand: no latch instance XL in the comparator" }
    lassign [cmp::wl [cmp::dev $subs $lcell XM1]] lw ll
    lassign [cmp::wl [cmp::dev $subs $lcell XM5]] pw pl
    lassign [cmp::gm n $lw $ll 1 [expr {1e-7*$lw/$ll}] 0.4] - vtn
    lassign [cmp::gm p $pw $pl 1 [expr {1e-7*$pw/$pl}] 0.5] - vgp
    set vtp [expr {$vdd - $vgp}]
    set cl 8e-15; set vov [expr {[dict get $ch c3] - $vtn}]
    set lnoise [expr {sqrt(2*$kT*$g*$vov/($cl*$vtp))}]
    apply $add latch_noise_hand $lnoise [cmp::fmt $lnoise mV] \
        [format "2kT*gamma*Vov/(C*|Vtp|): Vov %.2f V (latch input %.2f V less Vth %.2f V, probe), C %s, |Vtp| %.2f V (probe); the bench takes %s" \
             $vov [dict get $ch c3] $vtn [cmp::fmt $cl fF] $vtp [cmp::fmt [bench::c latch_noise] mV]]
    set nt [expr {sqrt($totaln + ([bench::c latch_noise]/$geff)**2)}]
    apply $add cmp_noise [expr {$nt/$lsb}] [cmp::fmt [expr {$nt/$lsb}] LSB] \
        [format "stages %s and the latch's %s / %.3g" [cmp::fmt [expr {sqrt($totaln)/$lsb}] LSB] [cmp::fmt [bench::c latch_noise] mV] $geff]
    # Trim: a unit MOS gate capacitor's Cox W L over the latch node, the
    # latch's sensitivity taken from the bench's measured step is not used
    # here: the design step is 1 LSB (nominal_step), the range the codes'
    # (offset binary, 31 steps).
    lassign [cmp::wl [cmp::dev $subs trim XCp0]] tw tl
    set cox [expr {3.9*8.854e-12/[kit::get tox]}]
    set cu [expr {$cox*$tw*$tl*1e-12}]
    apply $add trim_unit $cu [cmp::fmt $cu fF] [format "unit gate capacitor %g/%g um (Cox W L); offset binary, weights 1 2 4 8 16: bit k's 2^k units on one latch node or the other, a code step moves one unit across" $tw $tl]
    apply $add trim_step [bench::c nominal_step] "[bench::c nominal_step] LSB" \
        "design step; codes [join [dict get [bench::c trim_codes] full] ..], residual <= half a step; the latch-node imbalance for one step is the gain at the decision times 1 LSB ([cmp::fmt [expr {$geff*$lsb}] mV])"
    # Power: every static branch at VDD, plus 13 decisions' latch energy.
    set elatch 100e-15
    set p [expr {$vdd*$itot + [bench::c decisions]*[bench::c fs]*$elatch}]
    apply $add cmp_power $p [cmp::fmt $p mW] \
        [format "VDD x (bias %s + tails and sinks, total %s; the damping resistors' share left to the bench) + 13 x 6.25 MS/s x %.0f fJ (latch, trim and output latch, rounded up)" \
             [cmp::fmt $ib uA] [cmp::fmt $itot uA] [expr {$elatch*1e15}]]
    flow::write_results [file join [flow::dir hand] results.tcl] [dict create noise_hand [expr {$nt/$lsb}] \
        noise_pre_hand [expr {sqrt($totaln)/$lsb}] gain_hand $a0 f3_hand $f3 offset_sigma_hand [expr {sqrt($sig2)/$lsb}] \
        geff_hand $geff latch_noise_hand $lnoise res_mismatch $rmm power_hand $p]
    return $rows
}
