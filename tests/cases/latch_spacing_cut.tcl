# Planted fault (Magic, sourced after layout::draw; `anchors` is set):
# the inp pad grows toward the inn pad (different nets, met1) until their
# gap is half the met1 minimum spacing. No short: the shapes stay apart.
# Expected: Magic and KLayout DRC both report errors.
set sp [dict get $anchors spacing]
set grid [kit::get grid_um]
set gap [expr {round([kit::get m1_space_um] / 2.0 / $grid) * $grid}]
lassign [dict get $sp a] ax1 ay1 ax2 ay2
lassign [dict get $sp b] bx1 by1 bx2 by2
set xnew [format %.3f [expr {$bx1 - $gap}]]
box values ${ax2}um [expr {max($ay1,$by1)}]um ${xnew}um [expr {min($ay2,$by2)}]um
paint [dict get $sp layer]
puts "patch: [dict get $sp nets] gap [dict get $sp gap] -> [format %.3f $gap] um on [dict get $sp layer]"
