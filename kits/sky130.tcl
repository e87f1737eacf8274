# kits/sky130.tcl -- every SKY130 fact the project uses (sourced into ::kit).
#
# Corner *names* (fet ss, res high, rc max ...) belong to the spec's corner
# table; this file says what each name means in this kit.

variable root [file join $::env(PDK_ROOT) sky130A]
variable tech [file join $root libs.tech]

variable facts [dict create \
    pdk           sky130A \
    vdd           1.80 \
    grid_um       0.005 \
    netlist_um    1 \
    nmos          sky130_fd_pr__nfet_01v8 \
    pmos          sky130_fd_pr__pfet_01v8 \
    mim           sky130_fd_pr__cap_mim_m3_1 \
    rhigh         sky130_fd_pr__res_xhigh_po \
    spiceinit     [file join $tech combined spinit] \
    xschemrc      [file join $tech xschem xschemrc] \
    magicrc       [file join $tech magic sky130A.magicrc] \
    netgen_setup  [file join $tech netgen sky130A_setup.tcl] \
    klayout_drc   [file join $tech klayout drc sky130A_mr.drc] \
    klayout_drc_flags {feol 1 beol 1 offgrid 1 floating_met 0 seal 0} \
    klayout_drc_name "sky130A_mr.drc (feol, beol, offgrid)" \
    ngspice_env   {} \
    mc_redraw     mc_source \
    magic_drc_style   drc(full) \
    tap_layers    {psd nsd} \
    gate_layers   {nfet pfet} \
    avt_nmos      3.356e-3 \
    avt_pmos      5.856e-3 \
    cj_n          1.35e-3 \
    cj_p          0.7408e-3 \
    tox           4.148e-9 \
    diff_len_um   0.29 \
]
# avt_*: Pelgrom coefficient of Vth in V*um (sw_mm_vth0_* of models_global),
# cj_*: n+ and p+ bottom junction capacitance in F/m2 (sw_nsd_pw_cj,
# sw_psd_nw_cj at tt), tox: thin-oxide thickness in m (sw_tox_lv_corner),
# diff_len_um: source/drain extent the xschem symbols assume (AD = W*0.29).

# Files the kit must have for any flow step to run.
proc required_files {} {
    variable tech
    list [dict get $kit::facts spiceinit] [file join $tech combined continuous models_fet.spice] \
        [file join $tech combined rescap sky130_fd_pr__model__res.model.spice] \
        [dict get $kit::facts magicrc] [dict get $kit::facts netgen_setup] \
        [dict get $kit::facts klayout_drc] [dict get $kit::facts xschemrc]
}

# FET corner names of the spec are the kit's parameter-file names.
variable fet_corners {tt ss ff sf fs}

# SPICE lines that load the models for one corner. The combined library's
# own .lib sections tie ss/ff to nominal R and C, so the corner is composed
# here from its parameter files to give e.g. ss with high R and C.
# mismatch 1 turns on the per-device Pelgrom terms (MC_MM_SWITCH).
proc model_lines {fet res cap {mismatch 0}} {
    variable tech
    variable fet_corners
    if {$fet ni $fet_corners} { error "sky130: no FET corner '$fet'" }
    foreach {what c} [list res $res cap $cap] {
        if {$c ni {nom high low}} { error "sky130: no $what corner '$c'" }
    }
    set d [file join $tech combined continuous]
    set lines [list ".param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach f [list parameters_fet_$fet parameters_res_$res parameters_cap_$cap \
                   models_global models_fet models_resistors models_capacitors models_diodes] {
        lappend lines ".include [file join $d $f.spice]"
    }
    # The fixed-width poly resistors (res_xhigh_po_0p35 ...), the names
    # Magic extracts a drawn xhrpoly resistor under: thin wrappers of
    # res_xhigh_po at the kit's widths, so both netlists simulate alike.
    lappend lines ".include [file join $tech combined rescap sky130_fd_pr__model__res.model.spice]"
    return [join $lines \n]
}

# Magic extraction style for each extraction (RC) corner of the spec.
proc extract_style {rc} {
    set styles {nom ngspice() max ngspice(hrhc) min ngspice(lrlc)}
    if {![dict exists $styles $rc]} { error "sky130: no extraction corner '$rc'" }
    dict get $styles $rc
}

# KLayout DRC command for a GDS file; its report lands in rundir.
proc klayout_drc_cmd {gds top rundir} {
    set cmd [list klayout -b -r [dict get $kit::facts klayout_drc] \
                 -rd input=$gds -rd top_cell=$top -rd report=[file join $rundir $top.lyrdb] -rd thr=1]
    foreach {k v} [dict get $kit::facts klayout_drc_flags] { lappend cmd -rd $k=$v }
    return $cmd
}
proc klayout_drc_reports {rundir} {
    glob -nocomplain -directory $rundir *.lyrdb
}

# The model's multiplier of the Pelgrom term for a device of W x L (um):
# models_fet.spice scales swx_vth (which carries sw_mm_vth0/sqrt(l*w*mult))
# by (0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999) for the
# nfet_01v8. The pfet_01v8 adds its mismatch term after the W/L factor,
# so its factor is 1.
proc avt_factor {type w l} {
    set w [expr {double($w)}]; set l [expr {double($l)}]
    switch -- $type {
        nmos { expr {(0.008*8/$l+0.992)*(0.035*7/$w+0.965)*(0.001*56/($w*$l)+0.999)} }
        pmos { return 1.0 }
        default { error "sky130: no device type $type" }
    }
}

# ---- layout and sign-off facts (physical side)
# Magic paint types the layout scripts draw with, by role (sky130A.tech names).
dict set facts magic_types {ndiff ndiff pdiff pdiff ndiffc ndiffc pdiffc pdiffc
    poly poly pc polycont li locali mcon mcon m1 metal1 via1 via1 m2 metal2
    ptap psd ptapc psc ntap nsd ntapc nsc nwell nwell}
# Design rules the drawing is built from, in um (rule names of the SKY130
# manual). Contacts are drawn at cut size or as cut arrays; Magic's via1 is
# drawn with its metal enclosure included (via.1a + 2 via.4a).
dict set facts rules_um {
    diff_sp 0.27 ct 0.17 ct_sp 0.17 diff_ct_enc 0.06 ct_gate 0.055
    poly_w 0.15 poly_sp 0.21 poly_endcap 0.13 poly_diff_sp 0.075 poly_tap_sp 0.055
    pc_ndiff_sp 0.19 pc_pdiff_sp 0.235 pc_enc 0.05 pc_enc_dir 0.08
    li_w 0.17 li_sp 0.17 li_ct_dir 0.08
    mcon_sp 0.19 m1_w 0.14 m1_sp 0.14 m1_ct_enc 0.03 m1_ct_dir 0.06
    via1 0.26 via1_enc_dir 0.03 m2_w 0.14
    ndiff_nwell_sp 0.34 nwell_enc 0.18 ptap_nwell_sp 0.13 tap_ct_dir 0.12
}
# The guard ring: its tap type (p-tap; n-tap in it is a break) and the
# minimum tap width it must keep everywhere (difftap.1).
dict set facts ring_layers {psd}
dict set facts tap_min_um 0.15
# Metal1 spacing (met1.2) and the Magic type the spacing faults paint.
dict set facts m1_space_um 0.14
dict set facts m1_type metal1
# KLayout layer colours for the datasheet picture (flow/layout_png.py -rd lyp=).
dict set facts klayout_lyp [file join $tech klayout tech sky130A.lyp]
# netgen lines run after the kit's setup (none needed: the kit's setup
# knows every device the comparator uses under Magic's and xschem's names).
dict set facts netgen_extra {}
# ngspice's solver option for long transients of large netlists: KLU gives
# the comparator's figures unchanged and runs its R+C extraction's trim
# sweep 2.4 times faster (162 s -> 67 s, short form at tt).
dict set facts transient_solver klu
# Magic extraction style for LVS (Magic's default for the kit).
dict set facts magic_lvs_style ngspice()

# ---- device instance lines for probe benches (sizes in um) ----
# Each returns one SPICE line; W and L in um as this kit's library reads them.
proc mos_line {name d g s b type w l} {
    set model [dict get $kit::facts [expr {$type eq "p" ? "pmos" : "nmos"}]]
    format "X%s %s %s %s %s %s w=%g l=%g nf=1 mult=1" $name $d $g $s $b $model $w $l
}
proc cap_line {name a b w l} {
    format "X%s %s %s %s w=%g l=%g mult=1" $name $a $b [dict get $kit::facts mim] $w $l
}
proc res_line {name a b sub w l} {
    format "X%s %s %s %s %s w=%g l=%g mult=1" $name $a $b $sub [dict get $kit::facts rhigh] $w $l
}
# The narrowest width of the high-resistance poly (res_xhigh_po_0p35).
dict set facts rhigh_w_um 0.35

# ---- standard cells: synthesis, gate-level simulation, static timing ----
# The digital library (sky130_fd_sc_hd, high density) Yosys maps the SAR
# logic to. Liberty files by timing corner: typ tt 25 C 1.80 V; slow
# ss 100 C 1.60 V and fast ff -40 C 1.95 V, the kit's nearest to the spec's
# ss 85 C 1.62 V and ff -40 C 1.98 V corners (each on the pessimistic side
# of it: hotter and lower for slow, colder and higher for fast).
dict set facts stdcell_lib sky130_fd_sc_hd
dict set facts liberty [dict create \
    typ  [file join $root libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
    slow [file join $root libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $root libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ff_n40C_1v95.lib]]
dict set facts liberty_pvt {typ {tt 25C 1.80V} slow {ss 100C 1.60V} fast {ff -40C 1.95V}}
# The cells' Verilog models for Icarus: the user-defined primitives first,
# then the cells. FUNCTIONAL takes each cell's functional body (no specify
# block, no power pins); UNIT_DELAY=#1 gives the flip-flop primitives a
# 1 ns clock-to-output delay (the models' timescale is 1 ns), so that no
# flip-flop races another on a clock edge; the gates have zero delay.
dict set facts stdcell_verilog [list \
    [file join $root libs.ref sky130_fd_sc_hd verilog primitives.v] \
    [file join $root libs.ref sky130_fd_sc_hd verilog sky130_fd_sc_hd.v]]
dict set facts stdcell_verilog_defines {FUNCTIONAL UNIT_DELAY=#1}
# Cells synthesis must not use: the low-power flow's cells (power-domain
# cells with extra supplies) and the probe cells (metal on every layer).
dict set facts stdcell_dont_use {*lpflow* *probe*}
