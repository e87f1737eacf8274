# tests/cases/patch_writer.tcl -- what the generators of deliberate test
# bugs share (make_lvs_patches.tcl, make_cdac_patches.tcl): a unified diff
# of a design file against new text, and a patch file with its header.
# The sourcing script sets `top` (the project) and `out` (the folder the
# patches go to) and has flow/lib.tcl loaded (flow::spit).

# A unified diff of one file of the design against new text (or its
# deletion when new is the empty list marker "-").
proc design_diff {rel new} {
    global top
    set cmd [list diff -u --label a/$rel]
    if {$new eq "-"} {
        lappend cmd --label /dev/null [file join $top $rel] /dev/null
    } else {
        lappend cmd --label b/$rel [file join $top $rel] - << $new
    }
    # diff exits 1 when the files differ: that is the expected case.
    catch {exec {*}$cmd} d
    if {![string match "--- a/*" $d]} { error "diff of $rel gave no patch: $d" }
    return [regsub {\nchild process exited abnormally$} $d ""]\n
}
proc write_patch {name header diff} {
    global out
    set text ""
    foreach line $header { append text $line \n }
    flow::spit [file join $out $name.patch] $text\n$diff
    puts "wrote $name.patch"
}
