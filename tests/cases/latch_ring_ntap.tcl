# Planted fault (Magic, sourced after layout::draw; `anchors` is set):
# a stretch of the guard ring's left side (1 um tall, the whole band width)
# is laid in n-tap instead of p-tap: the ring is still a closed band of
# tap diffusion, but not of one type.
# Expected: ring check open_gates > 0 (n-tap is a break in a p-tap ring).
set ring [dict get $anchors ring]
set grid [kit::get grid_um]
lassign [dict get $ring outer] ox1 oy1 ox2 oy2
lassign [dict get $ring inner] ix1 iy1 ix2 iy2
set y1 [format %.3f [expr {round(($iy1 + $iy2) / 2.0 / $grid) * $grid}]]
set y2 [format %.3f [expr {$y1 + 1.0}]]
box values ${ox1}um ${y1}um ${ix1}um ${y2}um
foreach l [lreverse [dict get $ring layers]] { erase $l }
set ntap [dict get [kit::get magic_types] ntap]
paint $ntap
puts "patch: ring x ${ox1}..${ix1} y ${y1}..${y2} um laid in $ntap"
