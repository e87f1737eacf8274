# tests/lib.tcl -- what a test file may use. A test file declares tests:
#   test NAME ?-needs main? BODY
# BODY runs in its own tclsh, in its own run folder ($::rundir); it passes
# unless it raises an error (expect raises one with the reason).
# -needs main (cmp, beh): the test reads that reference flow's run in
# $::mainbuild (tests/run.tcl).

namespace eval t {
    variable tests {}
    variable top [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $t::top flow lib.tcl]

proc test {name args} {
    set body [lindex $args end]
    set opts [dict merge {-needs {}} [lrange $args 0 end-1]]
    lappend t::tests [list $name [dict get $opts -needs] $body]
}

proc expect {cond what} {
    if {![uplevel 1 [list expr $cond]]} { error "expected $what" }
}

# make in the project with its own run folder; returns {exit-code output}.
proc make_run {build args} {
    set rc [catch {exec -ignorestderr make -C $t::top --no-print-directory BUILD=$build JOBS=1 {*}$args 2>@1} out]
    if {$rc} { set out [string trimright $out] }
    set rcv [expr {$rc ? [lindex $::errorCode 2] : 0}]
    if {$rcv eq ""} { set rcv 1 }
    return [list $rcv $out]
}
# make in a copy of the design (design_copy) with its own run folder.
proc make_copy_run {copy build args} {
    set rc [catch {exec -ignorestderr make -C $copy --no-print-directory BUILD=$build JOBS=1 {*}$args 2>@1} out]
    if {$rc} { set out [string trimright $out] }
    set rcv [expr {$rc ? [lindex $::errorCode 2] : 0}]
    if {$rcv eq ""} { set rcv 1 }
    return [list $rcv $out]
}
proc make_copy_ok {copy build args} {
    lassign [make_copy_run $copy $build {*}$args] rc out
    if {$rc != 0} { error "make [join $args] in $copy failed:\n[string range $out end-1500 end]" }
    return $out
}

# A planted fault is a patch applied to a copy of the design, never an
# option of the product. design_copy copies the project's files (all but
# build/ and .git) into DIR and applies each patch in order with
# `patch -p1 --fuzz=0`: a unified diff under tests/cases/ (or a path) whose
# first non-blank line says it is a deliberate test bug. A patch without
# that line, or one that does not apply exactly (a hunk failed, or it was
# already applied), is an error, so a case whose target has moved fails
# instead of planting nothing. Returns DIR; the flow in the copy is the
# product's, unchanged (make -C DIR, make_copy_ok).
proc patch_file {p} {
    if {[file pathtype $p] ne "absolute"} { set p [file join $t::top tests cases $p] }
    if {![file isfile $p]} { error "no patch $p" }
    return $p
}
proc patch_header_ok {p} {
    foreach line [split [flow::slurp $p] \n] {
        if {[string trim $line] eq ""} continue
        return [regexp -nocase {deliberate test bug} $line]
    }
    return 0
}
proc design_copy {dir args} {
    set dir [file normalize $dir]
    if {[string first $t::top/ $dir/] == 0 && ![string match $t::top/build/* $dir]} {
        error "design_copy: $dir lies inside the design but not under build/"
    }
    # It empties DIR first: never the design's own folder or one holding it.
    if {[string first $dir/ $t::top/] == 0} { error "design_copy: $dir holds the design" }
    file delete -force $dir
    file mkdir $dir
    foreach f [lsort -unique [concat [glob -nocomplain -tails -directory $t::top *] [glob -nocomplain -tails -directory $t::top -types hidden *]]] {
        if {$f in {. .. build .git}} continue
        file copy [file join $t::top $f] [file join $dir $f]
    }
    design_patch $dir {*}$args
}
# The same patches applied in place to a copy made before (its run folder
# and results kept): a fault planted after a step ran, e.g. to see the
# step's result named stale.
proc design_patch {dir args} {
    set dir [file normalize $dir]
    if {[string first $t::top/ $dir/] == 0 && ![string match $t::top/build/* $dir]} {
        error "design_patch: $dir lies inside the design but not under build/"
    }
    if {[string first $dir/ $t::top/] == 0} { error "design_patch: $dir holds the design itself" }
    foreach p $args {
        set p [patch_file $p]
        if {![patch_header_ok $p]} { error "patch $p: its first line does not say it is a deliberate test bug" }
        set rc [catch {exec patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -d $dir -i $p 2>@1} out]
        if {$rc || [regexp -nocase {FAILED|Reversed|ignored|malformed|Only garbage} $out]} {
            error "patch [file tail $p] does not apply to the design:\n$out"
        }
    }
    return $dir
}

# make that must succeed.
proc make_ok {build args} {
    lassign [make_run $build {*}$args] rc out
    if {$rc != 0} { error "make [join $args] failed:\n[string range $out end-1500 end]" }
    return $out
}

# Results written by a flow step in a run folder, for a kit.
proc results {build kit args} {
    set f [file join $build $kit latch {*}$args results.tcl]
    if {![file exists $f]} { error "no results file $f" }
    flow::read_results $f
}

# The kits the tests run on.
proc kits {} { list sky130 sg13g2 }

# Load spec and kit into this test process, as the flow scripts do.
proc use_kit {{kit sky130}} {
    set flow::opt [dict create kit $kit block latch build $::mainbuild]
    kit::load $kit
}

# The reference flow "beh"'s make beh FORM=form (short, under_short,
# slow_short) on the kit's ideal parameter file: its results, checked to
# be that run's.
proc beh_ref {kit form} {
    set f [file join $::mainbuild $kit adc beh $form results.tcl]
    if {![file exists $f]} { error "no results file $f (the reference flow beh)" }
    set r [flow::read_results $f]
    set want [file normalize [file join $t::top tests cases adc_beh_ideal_$kit.tcl]]
    if {[dict get $r params] ne $want} { error "$f was made from [dict get $r params], not $want" }
    set why [flow::stale $f]
    if {$why ne ""} { error "$f is stale: $why" }
    return $r
}

# The committed patches of a generator of tests/cases/ (the files matching
# pattern there) are what it writes from the design as it is now, byte for
# byte: it writes them into this test's run folder and each is compared.
# Returns how many.
proc patches_current {script pattern} {
    set gen [file join $::rundir gen]
    file mkdir $gen
    exec tclsh [file join $t::top tests cases $script] $gen
    set made [lsort [glob -nocomplain -tails -directory $gen $pattern]]
    set have [lsort [glob -nocomplain -tails -directory [file join $t::top tests cases] $pattern]]
    expect {[llength $made] && $made eq $have} "the same patch files: written [llength $made] ($made), committed [llength $have] ($have)"
    foreach p $made {
        expect {[flow::slurp [file join $gen $p]] eq [flow::slurp [file join $t::top tests cases $p]]} "$p as $script writes it"
    }
    return [llength $made]
}
