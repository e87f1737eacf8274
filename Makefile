# disar-rc: one block on one kit through the whole flow.
#   make                     the default block and kit, whole flow, datasheet table
#   make KIT=sky130 BLOCK=latch sim|mc|layout|drc|lvs|ring|pex|postsim|datasheet|check
#   make test                the tests (planted faults, gate edges, independent checks)
#   make KIT=sky130 BLOCK=adc beh [FORM=short] [PARAMS=file]
#                            the behavioural converter's coherent FFT (issue 6);
#                            FORM=under|slow (and _short): the stretch rows
#   make KIT=sky130 BLOCK=adc density|carry [FORM=short] [PARAMS=file]
#                            code density (DNL, INL, missing codes, offset) and the
#                            major-carry reference, before and after calibration
#   make KIT=sky130 BLOCK=adc behmc [RUNS=300]   mismatch Monte Carlo in behaviour (30 runs)
#   make KIT=sky130 BLOCK=adc behds  every behavioural bench, full forms, and
#                            reports/adc-beh-<kit>.md
#   make KIT=sky130 BLOCK=adc synth [SDC=file]
#                            the SAR logic in standard cells, static timing
#   make KIT=sky130 BLOCK=adc gatesim [FORM=short]
#                            gate-level netlist against the RTL, bit for bit
# BUILD is the run folder (one per worker). No variable plants a fault: the
# tests patch a copy of the design (tests/cases/*.patch) and run it there.

KIT   ?= sky130
BLOCK ?= latch
BUILD ?= build
RUNS  ?= 300
# The gating Monte Carlo's runs (mc30; postsim MCRUNS_PEX, 0 for none): 30;
# CI's short form of the comparator runs fewer (tests/run.tcl). PEXCORNERS:
# the corners postsim runs on the extraction (all unless given; "nominal"
# the kit's first). MCRUNS_PEX=0 writes a result that says the extraction's
# Monte Carlo was skipped. A point whose result says it is a shorter form,
# a skipped corner or fewer runs, the check judges on the committed
# datasheet while its design sources are unchanged; a point with no result
# file is unmeasured.
MCRUNS ?= 30
MCRUNS_PEX ?= $(MCRUNS)
PEXCORNERS ?=
JOBS  ?= $(shell nproc)
TCLSH ?= tclsh
FORM  ?= full
PARAMS ?=
SDC   ?=

ifeq ($(wildcard kits/$(KIT).tcl),)
$(error nokit: no kit adapter kits/$(KIT).tcl (known: $(basename $(notdir $(filter-out kits/kit.tcl,$(wildcard kits/*.tcl))))))
endif

F := -kit $(KIT) -block $(BLOCK) -build $(BUILD)

.PHONY: all netlist sim mc mc30 layout drc lvs ring pex postsim signoff datasheet check hand beh synth gatesim test clean
all: datasheet

hand:
	$(TCLSH) flow/hand.tcl $(F)
netlist:
	$(TCLSH) flow/netlist.tcl $(F)
sim: netlist
	$(TCLSH) flow/sim.tcl $(F) -view sch -jobs $(JOBS) -form $(FORM)
mc30: netlist
	$(TCLSH) flow/mc.tcl $(F) -view sch -runs $(MCRUNS) -jobs $(JOBS)
mc: netlist pex
	$(TCLSH) flow/mc.tcl $(F) -view sch -runs $(RUNS) -jobs $(JOBS)
	$(TCLSH) flow/mc.tcl $(F) -view pex -runs $(RUNS) -jobs $(JOBS)
layout:
	$(TCLSH) flow/layout.tcl $(F)
drc: layout
	$(TCLSH) flow/drc.tcl $(F)
lvs: layout netlist
	$(TCLSH) flow/lvs.tcl $(F)
ring: layout
	$(TCLSH) flow/ring.tcl $(F)
pex: layout
	$(TCLSH) flow/pex.tcl $(F)
	$(TCLSH) flow/pexcheck.tcl $(F)
postsim: pex
	$(TCLSH) flow/sim.tcl $(F) -view pex -jobs $(JOBS) -form $(FORM) $(if $(PEXCORNERS),-corners "$(PEXCORNERS)")
	$(TCLSH) flow/mc.tcl $(F) -view pex -runs $(MCRUNS_PEX) -jobs $(JOBS)
signoff: sim mc30 drc lvs ring postsim
datasheet: signoff hand
	$(TCLSH) flow/datasheet.tcl $(F)
beh:
	$(TCLSH) flow/beh.tcl $(F) -form $(FORM) $(if $(PARAMS),-params $(PARAMS)) $(if $(CAL),-cal $(CAL)) $(if $(CALMETHOD),-calmethod $(CALMETHOD))
# Issue 7, the behavioural converter's statistics (BLOCK=adc): code density,
# major carries, mismatch Monte Carlo (RUNS=30 unless given), datasheet.
# CALMETHOD=cal::run|emulate|ideal: the calibration the benches use
# (default cal::run, the SAR's own in ngspice; the Monte Carlo emulates it).
.PHONY: density carry behmc behviews behds
BEHRUNS = $(if $(filter command line environment,$(origin RUNS)),$(RUNS),30)
BEHOPT = $(if $(PARAMS),-params $(PARAMS))
density:
	$(TCLSH) flow/density.tcl $(F) -form $(FORM) $(BEHOPT) $(if $(CALMETHOD),-cal $(CALMETHOD))
carry:
	$(TCLSH) flow/carry.tcl $(F) -form $(FORM) $(BEHOPT) $(if $(REF),-ref $(REF)) $(if $(CALMETHOD),-cal $(CALMETHOD))
behmc:
	$(TCLSH) flow/behmc.tcl $(F) -runs $(BEHRUNS) -jobs $(JOBS) $(if $(PARAMS),-params $(PARAMS)) $(if $(filter-out cal::run,$(CALMETHOD)),-cal $(CALMETHOD))
behviews: hand
	$(MAKE) --no-print-directory beh FORM=full CAL=1
	$(MAKE) --no-print-directory beh FORM=under CAL=1
	$(MAKE) --no-print-directory beh FORM=slow CAL=1
	$(MAKE) --no-print-directory density FORM=full
	$(MAKE) --no-print-directory carry FORM=full
	$(MAKE) --no-print-directory behmc
behds: behviews
	$(TCLSH) flow/behds.tcl $(F)
synth:
	$(TCLSH) flow/synth.tcl $(F) $(if $(SDC),-sdc $(SDC))
gatesim: synth
	$(TCLSH) flow/gatesim.tcl $(F) -form $(FORM)
check:
	$(TCLSH) flow/check.tcl -build $(BUILD)
test:
	$(TCLSH) tests/run.tcl -jobs $(JOBS)
clean:
	rm -rf build
