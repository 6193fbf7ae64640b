# ufpac: build every view of the drawn cells from source, and sign them off

SHELL := /bin/bash
MAKEFLAGS += --no-print-directory
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(shell tclsh cells/drawn.tcl)
STAGE := build/stage
CORNERS := tt ss
CHAR := $(foreach corner,$(CORNERS),$(CELLS:%=build/char/$(corner)/%.tcl))
JOBS ?= $(shell nproc)

# wall and CPU time of one stage
define timed
	@TIMEFORMAT=$$'stage $(1): wall %R s, cpu %U s user + %S s system'; time ( $(2) )
endef

.PHONY: all lib unit ports grid wells lvs abut lef-check access extract char liberty views benches hand test signoff clean

# every view that signoff compares, built afresh, then signoff itself
all:
	$(MAKE) lib
	$(MAKE) extract
	$(MAKE) char
	$(MAKE) liberty
	$(MAKE) benches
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

unit:
	$(call timed,unit tests,tclsh tests/all.tcl)

# the netlists that signoff simulates, which the characteriser simulates too
extract:
	@mkdir -p build
	$(call timed,extraction,signoff extract signoff/ufpac.toml $(CELLS) >build/extract.log 2>&1 \
		|| { tail -n 20 build/extract.log >&2; exit 1; })

# one ngspice session for each cell and corner, run side by side
char:
	@rm -rf build/char
	$(call timed,characterisation,$(MAKE) -j$(JOBS) $(CHAR))

$(CHAR): build/char/%.tcl:
	@tclsh char/char.tcl $(notdir $*) $(patsubst %/,%,$(dir $*))

# Liberty at each corner and Verilog from the tt Liberty, into build/, and the energy page,
# whose second simulation must agree with the characteriser within 10 %
liberty:
	$(call timed,liberty,$(foreach corner,$(CORNERS),tclsh char/liberty.tcl $(corner) &&) tclsh char/verilog.tcl \
		&& tclsh char/document.tcl build/doc/characterisation.md)

# the swing benches and their signoff rows, from cells/library.tcl and the schematics
benches:
	$(call timed,swing benches,tclsh benches/generate.tcl build/benches)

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

clean:
	rm -rf build lib
