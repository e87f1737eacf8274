# Issue 8 work in progress (not signed off, not run by CI)

A helper was drawing the full comparator when the session stopped: three
preamplifier stages with resistive common-mode feedback and memory switches,
the latch, an SR output latch and a 5-bit trim, one xschem tree a kit
(xschem/<kit>/comparator.sch, preamp1-3, srlatch, trim, clkgen, latch.sym),
benches in benches/comparator/, hand analysis in hand/comparator.tcl.
Its tests (test_comparator.tcl here) and spec rows (rows.tcl here) were not
yet run green; they move to tests/ and spec/rows.tcl once they are.
