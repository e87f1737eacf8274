# Gate edge, the passing side (Magic, sourced after layout::draw; `anchors` is
# set): over a 1 um stretch of the guard ring's left side the band is
# narrowed to bare tap of exactly the kit's minimum tap width
# (tap_min_um), on its outer edge.
# Expected: ring check open_gates = 0.
set ring [dict get $anchors ring]
set grid [kit::get grid_um]
set w [expr {[kit::get tap_min_um]}]
lassign [dict get $ring outer] ox1 oy1 ox2 oy2
lassign [dict get $ring inner] ix1 iy1 ix2 iy2
set y1 [format %.3f [expr {round(($iy1 + $iy2) / 2.0 / $grid) * $grid}]]
set y2 [format %.3f [expr {$y1 + 1.0}]]
box values ${ox1}um ${y1}um ${ix1}um ${y2}um
foreach l [lreverse [dict get $ring layers]] { erase $l }
set xw [format %.3f [expr {$ox1 + $w}]]
box values ${ox1}um ${y1}um ${xw}um ${y2}um
paint [lindex [dict get $ring layers] 0]
puts "patch: ring narrowed to [format %.3f $w] um at x ${ox1}..${xw} y ${y1}..${y2} um"
