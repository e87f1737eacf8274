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
#   make KIT=sky130 BLOCK=cdac signoff|datasheet
#                            the C-DAC (issue 14): sim/postsim measure its
#                            weights (and the converter's code density on
#                            the extraction's), mc30 their mismatch spread
#   make KIT=sky130 BLOCK=adc behext [FORM=short] [WEIGHTS=extracted|extracted:<corner>]
#                            FFT, code density and carries on the C-DAC's
#                            extracted weights (make BLOCK=cdac postsim first);
#                            WEIGHTS= also serves beh, density and carry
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
WEIGHTS ?=
SDC   ?=

ifeq ($(wildcard kits/$(KIT).tcl),)
$(error nokit: no kit adapter kits/$(KIT).tcl (known: $(basename $(notdir $(filter-out kits/kit.tcl,$(wildcard kits/*.tcl))))))
endif

F := -kit $(KIT) -block $(BLOCK) -build $(BUILD)
# The C-DAC (BLOCK=cdac) has no transistor, so no guard ring to check, and
# no Monte Carlo of its extraction (its mismatch rows are the schematic's);
# its benches read the ADC's hand analysis (the behavioural parameter file
# and the unit's sigma), made first.
CDAC := $(filter cdac,$(BLOCK))
SIGNOFF := sim mc30 drc lvs $(if $(CDAC),,ring) postsim
HANDFILE := $(BUILD)/$(KIT)/adc/hand/beh.tcl
HANDFIRST := $(if $(CDAC),$(MAKE) --no-print-directory BLOCK=adc $(HANDFILE),true)

.PHONY: all netlist sim mc mc30 layout drc lvs ring pex postsim signoff datasheet check hand beh synth gatesim test clean
all: datasheet

hand:
	$(HANDFIRST)
	$(TCLSH) flow/hand.tcl $(F)
# The ADC's hand analysis, made once for a run folder when a bench of
# another block reads it (the kit's models alone decide it).
$(BUILD)/%/adc/hand/beh.tcl:
	$(TCLSH) flow/hand.tcl -kit $* -block adc -build $(BUILD)
netlist:
	$(TCLSH) flow/netlist.tcl $(F)
sim: netlist
	$(HANDFIRST)
	$(TCLSH) flow/sim.tcl $(F) -view sch -jobs $(JOBS) -form $(FORM)
mc30: netlist
	$(HANDFIRST)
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
	$(HANDFIRST)
	$(TCLSH) flow/sim.tcl $(F) -view pex -jobs $(JOBS) -form $(FORM) $(if $(PEXCORNERS),-corners "$(PEXCORNERS)")
	$(if $(CDAC),,$(TCLSH) flow/mc.tcl $(F) -view pex -runs $(MCRUNS_PEX) -jobs $(JOBS))
signoff: $(SIGNOFF)
datasheet: signoff hand
	$(TCLSH) flow/datasheet.tcl $(F)
beh:
	$(TCLSH) flow/beh.tcl $(F) -form $(FORM) $(BEHOPT) $(if $(CAL),-cal $(CAL)) $(if $(CALMETHOD),-calmethod $(CALMETHOD))
# Issue 7, the behavioural converter's statistics (BLOCK=adc): code density,
# major carries, mismatch Monte Carlo (RUNS=30 unless given), datasheet.
# CALMETHOD=cal::run|emulate|ideal: the calibration the benches use
# (default cal::run, the SAR's own in ngspice; the Monte Carlo emulates it).
.PHONY: density carry behmc behviews behds
BEHRUNS = $(if $(filter command line environment,$(origin RUNS)),$(RUNS),30)
# WEIGHTS=extracted (or extracted:<corner>): the parameter file the
# C-DAC's bench wrote from its extracted weights (make BLOCK=cdac postsim),
# the kit's nominal corner unless named.
BEHOPT = $(if $(WEIGHTS),-params $(WEIGHTS),$(if $(PARAMS),-params $(PARAMS)))
density:
	$(TCLSH) flow/density.tcl $(F) -form $(FORM) $(BEHOPT) $(if $(CALMETHOD),-cal $(CALMETHOD))
carry:
	$(TCLSH) flow/carry.tcl $(F) -form $(FORM) $(BEHOPT) $(if $(REF),-ref $(REF)) $(if $(CALMETHOD),-cal $(CALMETHOD))
behmc:
	$(TCLSH) flow/behmc.tcl $(F) -runs $(BEHRUNS) -jobs $(JOBS) $(BEHOPT) $(if $(filter-out cal::run,$(CALMETHOD)),-cal $(CALMETHOD))
behviews: hand
	$(MAKE) --no-print-directory beh FORM=full CAL=1
	$(MAKE) --no-print-directory beh FORM=under CAL=1
	$(MAKE) --no-print-directory beh FORM=slow CAL=1
	$(MAKE) --no-print-directory density FORM=full
	$(MAKE) --no-print-directory carry FORM=full
	$(MAKE) --no-print-directory behmc
behds: behviews
	$(TCLSH) flow/behds.tcl $(F)
# The FFT (before and after calibration), code density and carries on the
# C-DAC's extracted weights.
.PHONY: behext
behext:
	$(MAKE) --no-print-directory beh CAL=1 WEIGHTS=$(or $(WEIGHTS),extracted)
	$(MAKE) --no-print-directory density WEIGHTS=$(or $(WEIGHTS),extracted)
	$(MAKE) --no-print-directory carry WEIGHTS=$(or $(WEIGHTS),extracted)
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
