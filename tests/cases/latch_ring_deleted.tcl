# Planted fault (Magic, sourced after layout::draw; `anchors` is set):
# delete the guard ring: the tap layers (and their contacts) are erased over
# the whole band between the ring's outer and inner boxes.
# Expected: ring check open_gates > 0 (every gate).
set ring [dict get $anchors ring]
lassign [dict get $ring outer] ox1 oy1 ox2 oy2
lassign [dict get $ring inner] ix1 iy1 ix2 iy2
# The band as four boxes: bottom, top, left, right.
foreach b [list [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
               [list $ox1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $ox2 $iy2]] {
    lassign $b x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    # Contacts first (erasing the tap under a contact leaves its li).
    foreach l [lreverse [dict get $ring layers]] { erase $l }
}
puts "patch: ring [dict get $ring layers] erased between [dict get $ring outer] and [dict get $ring inner]"
