# tests/harness.tcl -- runs one test: tclsh harness.tcl FILE NAME RUNDIR MAINBUILD
# Prints "PASS" or "FAIL: reason" as its last line.
lassign $argv file name ::rundir ::mainbuild
source [file join [file dirname [info script]] lib.tcl]
source $file
foreach tdef $t::tests {
    lassign $tdef n needs body
    if {$n ne $name} continue
    file mkdir $::rundir
    cd $::rundir
    if {[catch {uplevel #0 $body} err]} {
        puts "FAIL: $err"
        exit 1
    }
    puts PASS
    exit 0
}
puts "FAIL: no test $name in $file"
exit 1
