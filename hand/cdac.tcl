# hand/cdac.tcl -- the C-DAC on paper: what its rows should read from the
# hand analysis of the converter (make BLOCK=adc hand: the unit's side,
# the kit's MIM density, fringe and mismatch measured on single devices).
# Sourced by flow/hand.tcl (make hand BLOCK=cdac KIT=<kit>) after the
# bench, whose groups and conditions it uses.

namespace eval hand::cdac {}

proc hand::cdac_table {} {
    set h [flow::read_results [bench::hand_file results.tcl]]
    foreach k {mim_ca mim_cp unit_side_um unit_su} {
        if {![dict exists $h $k]} { error "hand/cdac.tcl: the ADC's hand analysis holds no $k" }
    }
    set s [dict get $h unit_side_um]
    set cu [expr {[dict get $h mim_ca]*$s*$s + [dict get $h mim_cp]*4*$s}]
    set su [dict get $h unit_su]
    set n [cdac::units]
    set lsb [bench::c lsb_unit]
    set low 0
    foreach g [bench::groups] { if {$g ni [bench::c cal_groups]} { incr low [bench::units $g] } }
    set rows {}
    lappend rows [list unit_cap $cu "[format %.2f [expr {$cu*1e15}]] fF" \
        "[format %.2f $s] um square of [kit::get mim]: area times density plus perimeter times fringe (the hand analysis' probe)"]
    lappend rows [list array_cap [expr {$n*$cu}] "[format %.3f [expr {$n*$cu*1e12}]] pF" \
        "$n units a side (256 128 64 32 16, 8 redundant, 8 4 2 1, the R-DAC's 1); 96 dummies a side besides"]
    # Each side's groups drawn from the same unit; the converter's weight is
    # the two sides' mean, so a side's spread counts 1/sqrt(2).
    lappend rows [list cdac_mc_dnl_sigma [expr {$lsb*$su*sqrt(32)/sqrt(2)}] \
        "b4's 16 units against the 16 below them: $lsb LSB x su ([format %.3f [expr {100*$su}]] %) x sqrt(32), over sqrt(2) for the two sides"]
    lappend rows [list cdac_mc_msb_sigma [expr {$lsb*$su*sqrt(256 + 256.0*256/$low)/sqrt(2)}] \
        "b8's 256 units against the mean unit of the $low uncalibrated ones: $lsb su sqrt(256 + 256^2/$low), over sqrt(2)"]
    lappend rows [list cdac_mc_hand_ratio 1.0 "the Monte Carlo's sigmas over this table's: 1 where the kit's mismatch follows the area law the probe measured"]
    lappend rows [list cdac_uncal_err_max 0.0 "drawn from one unit: ratio errors come only from wiring that couples a group's route to the top plate"]
    lappend rows [list cdac_cal_err_max 0.0 "as above; the calibration range is the redundant decision's 64 LSB"]
    return $rows
}
