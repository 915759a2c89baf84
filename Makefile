# Nipra build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
VENV := .venv
PYTHON := $(VENV)/bin/python
TOOLS := magic klayout ngspice xschem netgen signoff
CONFIGS := signoff/primitives.toml signoff/section4.toml
STRINGS := triode_string_small triode_string_medium triode_string_large triode_string_wide
ARRAYS := mim_array_small mim_array_medium mim_array_large
RINGS := substrate_ring_small substrate_ring_medium substrate_ring_large \
	nwell_ring_small nwell_ring_medium nwell_ring_large
PAIRS := diff_pair_small diff_pair_medium diff_pair_large diff_pair_nmos
MIRRORS := cascode_mirror_small cascode_mirror_medium cascode_mirror_large

STRING_LAYOUTS := $(STRINGS:%=build/gds/%.gds)
ARRAY_LAYOUTS := $(ARRAYS:%=build/gds/%.gds)
RING_LAYOUTS := $(RINGS:%=build/gds/%.gds)
PAIR_LAYOUTS := $(PAIRS:%=build/gds/%.gds)
MIRROR_LAYOUTS := $(MIRRORS:%=build/gds/%.gds)
BUFFER_LAYOUT := build/gds/buffer.gds
SECTION_LAYOUT := build/gds/section4.gds
LAYOUTS := $(STRING_LAYOUTS) $(ARRAY_LAYOUTS) $(RING_LAYOUTS) $(PAIR_LAYOUTS) $(MIRROR_LAYOUTS) $(BUFFER_LAYOUT) \
	$(SECTION_LAYOUT)
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all tools layouts netlists prototype extracted signoff check test venv unit clean

all: signoff

# Check tools
tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool is not on PATH; it is needed to build and sign off" >&2; exit 1; }; \
	done
	@test -f $(MAGICRC) || { echo "error: no $(PDK) kit under $(PDK_ROOT)" >&2; exit 1; }

# Draw layouts
layouts: tools $(LAYOUTS)

# Draw one group of cells with its build script in a Magic folder of its own: script, folder, cells
define draw
	@rm -f $(3) && mkdir -p $(2) build/gds
	cd $(2) && NIPRA_GDS=$(CURDIR)/build/gds magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$(1) </dev/null
	@for file in $(3); do test -s $$file || { echo "error: $$file was not written" >&2; exit 1; }; done
endef

$(STRING_LAYOUTS) &: layout/strings.tcl lib/nipra/*.tcl
	$(call draw,layout/strings.tcl,build/mag,$(STRING_LAYOUTS))

$(ARRAY_LAYOUTS) &: layout/mim_arrays.tcl lib/nipra/*.tcl
	$(call draw,layout/mim_arrays.tcl,build/mag/arrays,$(ARRAY_LAYOUTS))

$(RING_LAYOUTS) &: layout/rings.tcl layout/ring_cell.tcl lib/nipra/*.tcl
	$(call draw,layout/rings.tcl,build/mag/rings,$(RING_LAYOUTS))

$(PAIR_LAYOUTS) &: layout/pairs.tcl lib/nipra/*.tcl
	$(call draw,layout/pairs.tcl,build/mag/pairs,$(PAIR_LAYOUTS))

$(MIRROR_LAYOUTS) &: layout/mirrors.tcl lib/nipra/*.tcl
	$(call draw,layout/mirrors.tcl,build/mag/mirrors,$(MIRROR_LAYOUTS))

$(BUFFER_LAYOUT): layout/buffer.tcl lib/nipra/*.tcl
	$(call draw,layout/buffer.tcl,build/mag/buffer,$(BUFFER_LAYOUT))

# The section reads the signed-off buffer and array from their GDS
$(SECTION_LAYOUT): layout/section4.tcl lib/nipra/*.tcl $(BUFFER_LAYOUT) build/gds/mim_array_large.gds
	$(call draw,layout/section4.tcl,build/mag/section4,$(SECTION_LAYOUT))

# Check rings and pair centroids in every built layout. Magic's own output goes
# to build/check/structure.out, and the run fails unless the check exits cleanly
# after its summary line.
check: layouts
	@mkdir -p build/check
	@{ NIPRA_LAYOUTS="$(LAYOUTS)" NIPRA_TABLE=check/structure.txt NIPRA_CHECK_DIR=build/check NIPRA_MAGICRC=$(MAGICRC) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) check/structure.tcl </dev/null 2>&1; echo "structure exit $$?"; } \
	  | tee build/check/structure.out | grep --line-buffered '^structure:'; \
	grep -q '^structure: [0-9]* cells, ' build/check/structure.out && grep -qx 'structure exit 0' build/check/structure.out \
	  || { echo "error: the structure check failed, see build/check/structure.out" >&2; exit 1; }

# Netlist schematics and testbenches
netlists: tools $(NETLISTS)

$(NETLISTS) &: $(SCHEMATICS) $(wildcard xschem/*.sym) xschem/xschemrc xschem/netlist.sh
	bash xschem/netlist.sh build/xschem

# Rebuild the filter prototype, the sizing of section 4 and the section's node sets. A stamp on the
# scripts and their inputs keeps make test from running them a second time before the sign-off.
PROTOTYPE_STAMP := build/prototype/.built
PROTOTYPE_INPUTS := $(wildcard prototype/*.py prototype/*.json prototype/*.csv prototype/*.spice) \
	signoff/section4.limits.toml build/xschem/section4.spice

prototype: tools $(PROTOTYPE_STAMP)

$(PROTOTYPE_STAMP): $(PYTHON) $(PROTOTYPE_INPUTS)
	@rm -f $@
	$(PYTHON) prototype/bessel.py --out build/prototype
	$(PYTHON) prototype/sizing.py --out build/prototype
	$(PYTHON) prototype/op_start.py --out build/prototype
	@touch $@

# Write the figures of the extracted buffer and section that the sizing corrects for
extracted: layouts netlists $(PYTHON)
	signoff extract signoff/section4.toml buffer section4
	$(PYTHON) prototype/extracted.py

# Run sign-off on every configuration
signoff: layouts netlists prototype
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Set up the Python environment
venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	@touch $(PYTHON)

# Run the unit tests, which read the built layouts and netlists
unit: $(PYTHON) layouts netlists
	$(PYTHON) -m pytest -q tests

# Run the unit tests beside the prototype and the structure check, which no
# unit test reads, so that both cores of a CI machine are busy
test: venv layouts netlists
	$(MAKE) -j2 --output-sync=line unit prototype check
	$(MAKE) all

clean:
	rm -rf build
