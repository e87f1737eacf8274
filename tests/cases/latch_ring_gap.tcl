# Planted fault (Magic, sourced after layout::draw; `anchors` is set):
# cut the guard ring with a gap of one grid step (0.005 um on SKY130): all
# tap layers and contacts across the whole band width, on the left side at
# mid height.
# Expected: ring check open_gates > 0.
set ring [dict get $anchors ring]
set grid [kit::get grid_um]
lassign [dict get $ring outer] ox1 oy1 ox2 oy2
lassign [dict get $ring inner] ix1 iy1 ix2 iy2
set y1 [format %.3f [expr {round(($iy1 + $iy2) / 2.0 / $grid) * $grid}]]
set y2 [format %.3f [expr {$y1 + $grid}]]
box values ${ox1}um ${y1}um ${ix1}um ${y2}um
foreach l [lreverse [dict get $ring layers]] { erase $l }
puts "patch: ring cut [format %.3f $grid] um at x ${ox1}..${ix1} y ${y1}..${y2} um"
