# Gate edge, the passing side (Magic, sourced after layout::draw; `anchors`
# is set): the inp pad grows toward the inn pad (different nets, met1) until
# their gap is exactly the met1 minimum spacing (0.14 um on SKY130).
# Expected: Magic and KLayout DRC both report 0 (the rule is "< minimum").
set sp [dict get $anchors spacing]
set gap [kit::get m1_space_um]
lassign [dict get $sp a] ax1 ay1 ax2 ay2
lassign [dict get $sp b] bx1 by1 bx2 by2
set xnew [format %.3f [expr {$bx1 - $gap}]]
box values ${ax2}um [expr {max($ay1,$by1)}]um ${xnew}um [expr {min($ay2,$by2)}]um
paint [dict get $sp layer]
puts "patch: [dict get $sp nets] gap [dict get $sp gap] -> [format %.3f $gap] um on [dict get $sp layer]"
