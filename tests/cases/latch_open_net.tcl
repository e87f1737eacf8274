# Planted fault (Magic, sourced after layout::draw; `anchors` is set):
# open the outp net. outp's li1 column (the interconnect that carries the
# outputs between rows) is erased over a short piece between its met1 pin
# pad and the height of outn's stub, so M6/M8's drains part from M4's
# drain, the pin and the gates of M3/M5.
# Expected: LVS mismatches > 0; DRC stays clean (the cut is taller than the
# li spacing and leaves every contact its enclosure).
set cut [dict get $anchors open_net]
lassign [dict get $cut box] x1 y1 x2 y2
box values ${x1}um ${y1}um ${x2}um ${y2}um
erase [dict get $cut layer]
puts "patch: opened [dict get $cut net] at [dict get $cut box] on [dict get $cut layer]"
