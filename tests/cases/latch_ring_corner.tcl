# Planted fault (Magic, sourced after layout::draw; `anchors` is set):
# the guard ring's left side is cut across a stretch one band width tall
# and bridged again by two tap squares that meet only at a corner point
# (lower-left and upper-right quarter of the stretch).
# Expected: ring check open_gates > 0 (a corner is no join).
set ring [dict get $anchors ring]
set grid [kit::get grid_um]
lassign [dict get $ring outer] ox1 oy1 ox2 oy2
lassign [dict get $ring inner] ix1 iy1 ix2 iy2
set snap {{v g} { format %.3f [expr {round($v / $g) * $g}] }}
set y1 [apply $snap [expr {($iy1 + $iy2) / 2.0}] $grid]
set y2 [apply $snap [expr {$y1 + ($ix1 - $ox1)}] $grid]
set mx [apply $snap [expr {($ox1 + $ix1) / 2.0}] $grid]
set my [apply $snap [expr {($y1 + $y2) / 2.0}] $grid]
box values ${ox1}um ${y1}um ${ix1}um ${y2}um
foreach l [lreverse [dict get $ring layers]] { erase $l }
set tap [lindex [dict get $ring layers] 0]
box values ${ox1}um ${y1}um ${mx}um ${my}um
paint $tap
box values ${mx}um ${my}um ${ix1}um ${y2}um
paint $tap
puts "patch: ring cut at x ${ox1}..${ix1} y ${y1}..${y2} um, bridged by two $tap squares meeting at ($mx, $my)"
