# disar-rc: one block on one kit through the whole flow.
#   make                     the default block and kit, whole flow, datasheet table
#   make KIT=sky130 BLOCK=latch sim|mc|layout|drc|lvs|ring|pex|postsim|datasheet|check
#   make test                the tests (planted faults, gate edges, independent checks)
#   make KIT=sky130 BLOCK=adc beh [FORM=short] [PARAMS=file] [DECK=template]
#                            the behavioural converter's coherent FFT (issue 6)
# BUILD is the run folder (one per worker); SCH and PATCH plant faults:
# SCH replaces the schematic, PATCH is a Magic Tcl file applied to the layout.

KIT   ?= sky130
BLOCK ?= latch
BUILD ?= build
SCH   ?=
PATCH ?=
RUNS  ?= 300
JOBS  ?= $(shell nproc)
TCLSH ?= tclsh
FORM  ?= full
PARAMS ?=
DECK  ?=

ifeq ($(wildcard kits/$(KIT).tcl),)
$(error nokit: no kit adapter kits/$(KIT).tcl (known: $(basename $(notdir $(filter-out kits/kit.tcl,$(wildcard kits/*.tcl))))))
endif

F := -kit $(KIT) -block $(BLOCK) -build $(BUILD)

.PHONY: all netlist sim mc mc30 layout drc lvs ring pex postsim signoff datasheet check hand beh test clean
all: datasheet

hand:
	$(TCLSH) flow/hand.tcl $(F)
netlist:
	$(TCLSH) flow/netlist.tcl $(F) $(if $(SCH),-sch $(SCH))
sim: netlist
	$(TCLSH) flow/sim.tcl $(F) -view sch -jobs $(JOBS)
mc30: netlist
	$(TCLSH) flow/mc.tcl $(F) -view sch -runs 30 -jobs $(JOBS)
mc: netlist pex
	$(TCLSH) flow/mc.tcl $(F) -view sch -runs $(RUNS) -jobs $(JOBS)
	$(TCLSH) flow/mc.tcl $(F) -view pex -runs $(RUNS) -jobs $(JOBS)
layout:
	$(TCLSH) flow/layout.tcl $(F) $(if $(PATCH),-patch $(PATCH))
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
	$(TCLSH) flow/sim.tcl $(F) -view pex -jobs $(JOBS)
	$(TCLSH) flow/mc.tcl $(F) -view pex -runs 30 -jobs $(JOBS)
signoff: sim mc30 drc lvs ring postsim
datasheet: signoff
	$(TCLSH) flow/datasheet.tcl $(F)
beh:
	$(TCLSH) flow/beh.tcl $(F) -form $(FORM) $(if $(PARAMS),-params $(PARAMS)) $(if $(DECK),-deck $(DECK))
check:
	$(TCLSH) flow/check.tcl -build $(BUILD)
test:
	$(TCLSH) tests/run.tcl -jobs $(JOBS)
clean:
	rm -rf build
