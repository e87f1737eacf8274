# kits/sg13g2.tcl -- every IHP SG13G2 fact the project uses (sourced into ::kit).
#
# Corner *names* (fet ss, res wcs, rc max ...) belong to the spec's corner
# table; this file says what each name means in this kit.

variable root [file join $::env(PDK_ROOT) ihp-sg13g2]
variable tech [file join $root libs.tech]
variable models [file join $tech ngspice models]

variable facts [dict create \
    pdk           ihp-sg13g2 \
    vdd           1.20 \
    grid_um       0.005 \
    netlist_um    1e6 \
    nmos          sg13_lv_nmos \
    pmos          sg13_lv_pmos \
    mim           cap_cmim \
    rhigh         rppd \
    spiceinit     [file join $tech ngspice .spiceinit] \
    ngspice_env   {PDK ihp-sg13g2} \
    mc_redraw     reset \
    xschemrc      [file join $tech xschem xschemrc] \
    magicrc       [file join $tech magic ihp-sg13g2.magicrc] \
    netgen_setup  [file join $tech netgen ihp-sg13g2_setup.tcl] \
    klayout_drc   [file join $tech klayout tech drc run_drc.py] \
    klayout_drc_name "run_drc.py (main and extra rules, no density)" \
    magic_drc_style   drc(full) \
    tap_layers    {psd nsd} \
    gate_layers   {nfet pfet} \
    avt_nmos      3.9e-3 \
    avt_pmos      2.2e-3 \
    cj_n          0.976e-3 \
    cj_p          0.863e-3 \
    tox           2.24e-9 \
    diff_len_um   0.34 \
]
# avt_*: Pelgrom coefficient of Vth in V*um (sg13g2_lv_*_delvto_mm of
# sg13g2_moslv_mismatch.lib; the model divides it by sqrt(W*L) and nothing
# else, see avt_factor), cj_*: source/drain bottom junction capacitance in
# F/m2 (PSP cjorbot of sg13g2_moslv_parm.lib), tox: lv NMOS gate oxide in m
# (toxo there), diff_len_um: the model's z1 (source/drain extent for AS/AD).

# Files the kit must have for any flow step to run.
proc required_files {} {
    variable models
    list [dict get $kit::facts spiceinit] [file join $models cornerMOSlv.lib] \
        [file join $models cornerRES.lib] [file join $models cornerCAP.lib] \
        [dict get $kit::facts magicrc] [dict get $kit::facts netgen_setup] \
        [dict get $kit::facts klayout_drc] [dict get $kit::facts xschemrc]
}

# The model's multiplier of the Pelgrom term for a device of W x L (um):
# sg13g2_moslv_mod_mismatch.lib uses delvto_mm/sqrt(m*l*w) as it stands.
proc avt_factor {type w l} { return 1.0 }

# FET corners are cornerMOSlv's sections mos_<name>.
variable fet_corners {tt ss ff sf fs}

# SPICE lines that load the models for one corner: cornerMOSlv mos_<fet>,
# cornerRES res_<res>, cornerCAP cap_<cap>; mismatch 1 takes the
# *_mismatch section of each (per-device agauss terms).
proc model_lines {fet res cap {mismatch 0}} {
    variable models
    variable fet_corners
    if {$fet ni $fet_corners} { error "sg13g2: no FET corner '$fet'" }
    foreach {what c} [list res $res cap $cap] {
        if {$c ni {typ wcs bcs}} { error "sg13g2: no $what corner '$c'" }
    }
    set mm [expr {$mismatch ? "_mismatch" : ""}]
    return [join [list \
        ".lib [file join $models cornerMOSlv.lib] mos_$fet$mm" \
        ".lib [file join $models cornerRES.lib] res_$res$mm" \
        ".lib [file join $models cornerCAP.lib] cap_$cap$mm"] \n]
}

# Magic extraction style for each extraction (RC) corner of the spec.
proc extract_style {rc} {
    set styles {nom ngspice() max ngspice(hrhc) min ngspice(lrlc)}
    if {![dict exists $styles $rc]} { error "sg13g2: no extraction corner '$rc'" }
    dict get $styles $rc
}

# KLayout DRC: the kit's run_drc.py with its default tables (main and extra
# rules: the full deck), FEOL and BEOL on, no density (a cell, not a tile),
# one part at a time (it defaults to every core). Reports land in rundir.
proc klayout_drc_cmd {gds top rundir} {
    set py [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    list $py [dict get $kit::facts klayout_drc] --path=$gds --topcell=$top \
        --run_dir=$rundir --mp=1 --no_density
}
proc klayout_drc_reports {rundir} {
    glob -nocomplain -directory $rundir *.lyrdb
}

# The guard ring: its tap type (p-tap, Magic's psd; n-tap in it is a break)
# and the minimum tap width it must keep everywhere (Act.a).
dict set facts ring_layers {psd}
dict set facts tap_min_um 0.15

# ---- layout and sign-off facts (physical side)
# Magic paint types the layout scripts draw with, by role (ihp-sg13g2.tech
# names). There is no local interconnect: contacts land on metal1.
dict set facts magic_types {ndiff ndiff pdiff pdiff ndiffc ndiffc pdiffc pdiffc
    poly poly pc polycont m1 metal1 via1 via1 m2 metal2
    ptap psd ptapc psc ntap nsd ntapc nsc nwell nwell}
# Design rules the drawing is built from, in um (areas in um2), keyed by the
# rule names of the SG13G2 layout rules (as IHP's KLayout deck and Magic's
# drc(full) name them). Magic draws a via1 with its metal2 enclosure
# included: V1.a + 2 M2.c square; metal enclosures of it are measured from
# that (V1.c - M2.c, V1.c1 - M2.c, M2.c1 - M2.c). Act.c is the S/D overhang
# of a gate that Magic checks. pSD.* hold where Magic generates pSD: around
# p+ tap by pSD.c1, around p+ S/D by 0.18, around a PMOS gate by pSD.i.
dict set facts rules_um {
    Act.a 0.15 Act.b 0.21 Act.c 0.23
    Gat.a 0.13 Gat.b 0.18 Gat.c 0.18 Gat.d 0.07
    Cnt.a 0.16 Cnt.b 0.18 Cnt.c 0.07 Cnt.d 0.07 Cnt.e 0.14 Cnt.f 0.11
    M1.a 0.16 M1.b 0.18 M1.c 0.0 M1.c1 0.05 M1.d 0.09
    V1.a 0.19 V1.b 0.22 V1.c 0.01 V1.c1 0.05
    M2.a 0.20 M2.b 0.21 M2.c 0.005 M2.c1 0.05 M2.d 0.144
    NW.a 0.62 NW.c 0.31 NW.d 0.31 NW.e 0.24 NW.f 0.24
    pSD.c1 0.03 pSD.d 0.18 pSD.d1 0.03 pSD.i 0.30 pSD.j 0.30
}
# Metal1 spacing (M1.b) and the Magic type the spacing faults paint.
dict set facts m1_space_um 0.18
dict set facts m1_type metal1
# KLayout layer colours for the datasheet picture (flow/layout_png.py -rd lyp=).
dict set facts klayout_lyp [file join $tech klayout tech sg13g2.lyp]
# netgen lines run after the kit's setup (flow/lvs.tcl writes both into
# one setup file): Magic's ngspice(lvs) style writes an rppd resistor as
# class $[res_rppd] with a value and $SUB, xschem as class rppd with another
# value; the two are one device, compared by W and L alone, series pieces
# adding their L (a resistor folded into two bars) and parallel ones their W.
dict set facts netgen_extra {
set rc {$[res_rppd]}
foreach c {1 2} {
    foreach dev [list rppd $rc] {
        if {[lsearch -exact [cells list -all -circuit$c] $dev] < 0} continue
        property "-circuit$c $dev" series enable
        property "-circuit$c $dev" series {w critical}
        property "-circuit$c $dev" series {l add}
        property "-circuit$c $dev" parallel enable
        property "-circuit$c $dev" parallel {l critical}
        property "-circuit$c $dev" parallel {w add}
        property "-circuit$c $dev" tolerance {l 0.01} {w 0.01}
        property "-circuit$c $dev" delete value b m {$SUB}
    }
}
if {[lsearch -exact [cells list -all -circuit1] $rc] >= 0} { equate classes "-circuit1 $rc" "-circuit2 rppd" }
}
# ngspice's solver option for long transients of large netlists: KLU. It
# gives the comparator's figures unchanged and runs a decision of its R+C
# extraction 2 to 4 times faster (short trim sweep at typ 75 s -> 36 s),
# as long as the inputs are plain voltage sources: driven by controlled
# sources (B or E), a decision stalled (more than 90 s against 5 s).
dict set facts transient_solver klu
# Magic extraction style for LVS: the (lvs) variant writes the MOSFETs as
# M devices, as xschem's LVS netlist (CDL) has them.
dict set facts magic_lvs_style ngspice(lvs)

# ---- device instance lines for probe benches (sizes in um) ----
# Each returns one SPICE line; this kit's models read metres.
proc mos_line {name d g s b type w l} {
    set model [dict get $kit::facts [expr {$type eq "p" ? "pmos" : "nmos"}]]
    format "X%s %s %s %s %s %s w=%gu l=%gu ng=1 m=1" $name $d $g $s $b $model $w $l
}
proc cap_line {name a b w l} {
    format "X%s %s %s %s w=%gu l=%gu" $name $a $b [dict get $kit::facts mim] $w $l
}
proc res_line {name a b sub w l} {
    format "X%s %s %s %s %s w=%gu l=%gu b=0" $name $a $b $sub [dict get $kit::facts rhigh] $w $l
}
# The narrowest rppd the kit draws.
dict set facts rhigh_w_um 0.5
# The rppd model (r3_cmc in resistors_mod.lib) puts its body's capacitance
# to the substrate on both terminals (ca per area, cp per perimeter, half
# the body each): the extraction drops the body's own capacitors to the
# substrate (flow/pex.tcl), or they are counted twice.
dict set facts res_model_body_cap 1

# ---- standard cells: synthesis, gate-level simulation, static timing ----
# The digital library (sg13g2_stdcell) Yosys maps the SAR logic to.
# Liberty files by timing corner, at the 1.2 V core supply: typ 25 C
# 1.20 V, slow 125 C 1.08 V, fast -40 C 1.32 V (the 1.50/1.35/1.65 V files
# are for a 1.5 V supply, not this design's).
dict set facts stdcell_lib sg13g2_stdcell
dict set facts liberty [dict create \
    typ  [file join $root libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib] \
    slow [file join $root libs.ref sg13g2_stdcell lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $root libs.ref sg13g2_stdcell lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
dict set facts liberty_pvt {typ {typ 25C 1.20V} slow {slow 125C 1.08V} fast {fast -40C 1.32V}}
# The cells' Verilog models for Icarus: the user-defined primitives, then
# the cells. No defines: Icarus ignores the specify blocks (zero delay,
# no timing checks) unless told -gspecify.
dict set facts stdcell_verilog [list \
    [file join $root libs.ref sg13g2_stdcell verilog sg13g2_udp.v] \
    [file join $root libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]]
dict set facts stdcell_verilog_defines {}
# Cells synthesis must not use (as the OpenROAD flow's SG13G2 platform has
# them): the clock-gating latches, the bus-holder, and the flip-flop
# dfrbp_2.
dict set facts stdcell_dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
