# ufpac: build every view of the drawn cells from source, and sign them off

SHELL := /bin/bash
MAKEFLAGS += --no-print-directory
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(shell tclsh cells/drawn.tcl)
CELLS := $(DRAWN)
STAGE := build/stage
CORNERS := tt ss
STUDY_DRIVERS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1
CHAR := $(foreach corner,$(CORNERS),$(CELLS:%=build/char/$(corner)/%.tcl))
JOBS ?= $(shell nproc)

# wall and CPU time of one stage
define timed
	@TIMEFORMAT=$$'stage $(1): wall %R s, cpu %U s user + %S s system'; time ( $(2) )
endef

.PHONY: all lib gds unit ports grid wells lvs abut lef-check access extract char liberty views benches hand block test signoff clean study-drivers study study-check

# every view that signoff compares, built afresh, then signoff itself
all:
	$(MAKE) lib
	$(MAKE) gds
	$(MAKE) extract
	$(MAKE) char
	$(MAKE) study-drivers
	$(MAKE) liberty
	$(MAKE) benches
	$(MAKE) block
	$(MAKE) signoff

# Cells are built into a stage folder and moved into lib/ only when every script ran, so a
# broken script leaves the last complete library in place.
lib:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 2; }
	@rm -rf $(STAGE) && mkdir -p $(STAGE)/lib $(STAGE)/lef
	$(call timed,layouts,$(MAGIC) cells/build.tcl $(STAGE)/lib $(STAGE)/lef $(CELLS) </dev/null >$(STAGE)/magic.log 2>&1 \
		|| { awk '/^ERROR/ { shown = 1 } shown' $(STAGE)/magic.log >&2; rm -rf $(STAGE); exit 1; })
	@mkdir -p lib build/lef
	@rm -f lib/*.mag build/lef/*.lef
	@mv $(STAGE)/lib/*.mag lib/ && mv $(STAGE)/lef/*.lef build/lef/ && rm -rf $(STAGE)

# GDS of the drawn cells, written by Magic from lib/, for the flow's ADDITIONAL_GDS
gds:
	@rm -rf build/gds
	$(call timed,gds,$(MAGIC) cells/gds.tcl lib build/gds $(CELLS) </dev/null >build/gds.log 2>&1 \
		|| { grep -E '^ERROR' build/gds.log >&2; exit 1; })

unit:
	$(call timed,unit tests,tclsh tests/all.tcl)

# the netlists that signoff simulates, which the characteriser simulates too, and the kit's
# drivers of the diffusion-input study
extract:
	@mkdir -p build
	$(call timed,extraction,signoff extract signoff/ufpac.toml $(CELLS) $(STUDY_DRIVERS) >build/extract.log 2>&1 \
		|| { tail -n 20 build/extract.log >&2; exit 1; })

# one ngspice session for each cell and corner, run side by side
char:
	@rm -rf build/char
	$(call timed,characterisation,$(MAKE) -j$(JOBS) $(CHAR))

$(CHAR): build/char/%.tcl:
	@tclsh char/char.tcl $(notdir $*) $(patsubst %/,%,$(dir $*))

# The kit's inv_1 and buf_1, characterised as our cells are on their extracted netlists, into a
# study Liberty under build/study/liberty/ that is neither shipped nor signed off.
STUDY_CHAR := $(foreach corner,$(CORNERS),$(STUDY_DRIVERS:%=build/study/char/$(corner)/%.tcl))
study-drivers:
	@rm -rf build/study/char build/study/liberty
	$(call timed,study drivers,$(MAKE) -j$(JOBS) $(STUDY_CHAR) \
		$(foreach corner,$(CORNERS),&& tclsh char/liberty.tcl $(corner) -from build/study/char/$(corner) \
			-to build/study/liberty -cells "$(STUDY_DRIVERS)" -prefix study))

$(STUDY_CHAR): build/study/char/%.tcl:
	@tclsh char/char.tcl $(notdir $*) $(patsubst %/,%,$(dir $*)) -to build/study/char

# Liberty at each corner and Verilog from the tt Liberty, into build/, and the energy page,
# whose second simulation must agree with the characteriser within 10 %
liberty:
	$(call timed,liberty,$(foreach corner,$(CORNERS),tclsh char/liberty.tcl $(corner) &&) tclsh char/verilog.tcl \
		&& tclsh char/document.tcl build/doc/characterisation.md)

# the swing benches and their signoff rows, from cells/library.tcl and the schematics, and the
# diffusion-input study's benches and rows
benches:
	$(call timed,swing benches,tclsh benches/generate.tcl build/benches && tclsh block/entries.tcl build/study/study.toml)

# The diffusion-input study outside signoff, every studied cell at both corners, and its page,
# with a design candidate's results beside it when CANDIDATES names their folder.
# signoff runs the same paths as its study benches, so make does not run this, and the page it
# writes, doc/diffusion_inputs.md, is committed with the run it names.
study:
	@rm -rf build/study/paths
	$(call timed,study,for corner in $(CORNERS); do for cell in $$(tclsh block/study.tcl --cells); do \
		tclsh block/study.tcl $$cell --corner $$corner --out build/study/paths/$$corner/$$cell || exit 1; done; done \
		&& tclsh block/study_doc.tcl build/study/paths "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes')" doc/diffusion_inputs.md \
			$(if $(CANDIDATES),--candidates $(CANDIDATES) --label "$(CANDIDATES_LABEL)") \
		&& tclsh block/second_check.tcl build/study/paths/tt/ptxor2_1)

# one path of the study simulated again by a separate deck, and its STA stages worked from the tables
study-check:
	@rm -rf build/study/check
	$(call timed,study second check,tclsh block/study.tcl ptxor2_1 --corner tt --out build/study/check/tt/ptxor2_1 >/dev/null \
		&& tclsh block/second_check.tcl build/study/check/tt/ptxor2_1)

# the closed form of a single pass device's 2 ns level against its deck, within 10 %
hand:
	$(call timed,hand check,tclsh benches/hand_check.tcl build/hand)

# The committed views are copied from the last build only on request, so that signoff's
# rebuilt items compare them with a fresh build.
views:
	mkdir -p lef liberty verilog
	cp build/lef/*.lef lef/
	cp build/liberty/*.lib liberty/
	cp build/verilog/*.v verilog/
	cp build/doc/characterisation.md doc/
	cp build/benches/swing_*.sp benches/
	cp build/benches/swing.toml signoff/
	cp build/study/study.toml signoff/

# the QA kit over the drawn cells; Magic's own messages are left out of the console
ports grid wells lvs abut:
	$(call timed,ufpac $@,set -o pipefail; $(MAGIC) ufpac.tcl $@ $(CELLS:%=lib/%) $(if $(filter ports lvs,$@),$(CELLS:%=spice/%.spice)) </dev/null 2>&1 \
		| grep --line-buffered -E '^(PASS|FAIL|ERROR|ufpac) ')

# the QA kit's lef command, named lef-check so that it reads as a check and not as a build of the LEFs
lef-check:
	$(call timed,ufpac lef,set -o pipefail; $(MAGIC) ufpac.tcl lef $(CELLS:%=lib/%) </dev/null 2>&1 \
		| grep --line-buffered -E '^(PASS|FAIL|ERROR|ufpac) ')

# pin access and detailed routing of the drawn cells among kit cells and taps
access:
	@mkdir -p build/ufpac/access
	$(call timed,access,set -o pipefail; UFPAC_CELLS="$(CELLS)" openroad -exit -no_init -threads 1 \
		-log build/ufpac/access/openroad.log access/access.tcl </dev/null 2>&1 | grep --line-buffered -E '^(PASS|FAIL|ERROR) access')

# The block, placed and routed by OpenROAD-flow-scripts with the committed LEF and Liberty and
# the GDS just written, then simulated and timed at tt and ss. Each flow step prints a line as
# it ends. The report judges the simulation and the timing, so it runs whatever they gave, and
# its last line is PASS block, FAIL block or ERROR block.
FLOW_RESULTS := build/block/results/sky130hd/ufpac_block/base
block:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 2; }
	@for cell in $(DRAWN); do test -f build/gds/$$cell.gds || { echo "no build/gds/$$cell.gds (make gds writes it)" >&2; exit 2; }; done
	@rm -rf build/block && mkdir -p build/block
	$(call timed,block,set -o pipefail; tclsh block/check_netlist.tcl block/ufpac_block.v \
		&& MAKEFLAGS= make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk </dev/null 2>&1 \
		| tee build/block/flow.log | awk -f block/steps.awk \
		&& cp $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.v build/block/ \
		&& { tclsh block/simulate.tcl build/block/6_final.v build/block/function.txt; \
			BLOCK_ODB=build/block/6_final.odb BLOCK_SDC=$(FLOW_RESULTS)/6_final.sdc BLOCK_SPEF=$(FLOW_RESULTS)/6_final.spef \
			BLOCK_RAW=build/block/timing.txt openroad -exit -no_init -threads 1 block/timing.tcl >build/block/timing.log 2>&1; \
			tclsh block/report.tcl build/block/timing.txt build/block/logs/sky130hd/ufpac_block/base/5_2_route.log \
				build/block/function.txt build/block/report.rpt; })

signoff:
	$(call timed,signoff,signoff run signoff/ufpac.toml)

# the unit tests, the README's first command, then the QA kit over what it built
test:
	$(MAKE) unit
	$(MAKE) all
	$(MAKE) ports
	$(MAKE) grid
	$(MAKE) wells
	$(MAKE) lvs
	$(MAKE) abut
	$(MAKE) lef-check
	$(MAKE) access
	$(MAKE) hand
	$(MAKE) study-check

clean:
	rm -rf build lib
