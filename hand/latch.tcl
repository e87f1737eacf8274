# hand/latch.tcl -- hand analysis of the comparator latch: first-order
# estimates of the figures whose limits depend on device sizes, beside the
# limits. Sizes are read from the schematic's netlist, kit facts from the
# adapter, conditions from the bench. Sourced by flow/hand.tcl.

# W and L (um) of each device of the LVS netlist, by name without the X.
proc hand::sizes {lvs} {
    set d [dict create]
    foreach dev [flow::devices $lvs] {
        dict set d [dict get $dev dev] [list [dict get $dev w] [dict get $dev l]]
    }
    if {[dict size $d] == 0} { error "no devices read from $lvs" }
    return $d
}

# Input-referred offset sigma: the input pair's Pelgrom term, plus the
# cross-coupled NMOS pair's divided by the pair's gain while the internal
# nodes discharge (about gm1/gm3 ~ 2 for these sizes: a stated assumption).
proc hand::offset_sigma {sz} {
    set avt [kit::get avt_nmos]
    lassign [dict get $sz M1] w1 l1
    lassign [dict get $sz M3] w3 l3
    set s1 [expr {sqrt(2)*$avt/sqrt($w1*$l1)}]
    set s3 [expr {sqrt(2)*$avt/sqrt($w3*$l3)}]
    set gain 2.0
    list [expr {sqrt($s1**2 + ($s3/$gain)**2)}] $s1 $s3 $gain
}

# Junction capacitance (F) of one drain of a device, bottom area only.
proc hand::cj {sz dev type} {
    lassign [dict get $sz $dev] w l
    expr {[kit::get cj_$type] * $w*1e-6 * [kit::get diff_len_um]*1e-6}
}
proc hand::cgate {sz dev} {
    lassign [dict get $sz $dev] w l
    expr {3.9*8.854e-12/[kit::get tox] * $w*1e-6 * $l*1e-6}
}

# Energy floor per decision at a supply: one output (load + own drains +
# the gates it drives) and both internal nodes swing the full supply.
proc hand::energy_floor {sz vdd cload} {
    set cx [expr {[cj $sz M1 n] + [cj $sz M3 n] + [cj $sz M9 p]}]
    set co [expr {[cj $sz M3 n] + [cj $sz M5 p] + [cj $sz M7 p] + [cgate $sz M4] + [cgate $sz M6]}]
    list [expr {$vdd**2 * ($cload + $co + 2*$cx)}] $cx $co [expr {$vdd**2 * $cload}]
}

proc hand::latch_table {} {
    set sz [hand::sizes [file join [flow::dir netlist] latch_lvs.spice]]
    set cload [bench::c cload]
    lassign [hand::offset_sigma $sz] sig s1 s3 gain
    set rows {}
    lappend rows [list latch_offset_sigma $sig \
        [format "input pair %.1f mV, cross NMOS %.1f mV / gain %.0f" [expr {$s1*1e3}] [expr {$s3*1e3}] $gain]]
    foreach corner [flow::pvt_corners] {
        set vdd [flow::corner_value $corner vdd]
        lassign [hand::energy_floor $sz $vdd $cload] e cx co eload
        lappend rows [list latch_energy $e [format "%s %.2f V: floor, load alone %.1f fJ, Cx %.2f fF, Co %.2f fF" \
            $corner $vdd [expr {$eload*1e15}] [expr {$cx*1e15}] [expr {$co*1e15}]]]
    }
    return $rows
}
