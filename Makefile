# persistcells: build the library into build/, test it, and sign it off.
#   make          layout (parts, cells), LEF, extraction, characterisation, Liberty, Verilog, wiring -> build/
#   make check    pytest, then `signoff run` on every configuration; prints signoff/pending
#   make views    (developer) copy build/lef, build/lib and build/verilog into lef/, lib/, verilog/
#   make variants (developer) the section variants of cells/variants.toml -> build/variants/;
#                 `signoff run signoff/variants.toml` judges their drawn checks
#   make sizing   (developer) the sizing study of doc/sizing.md on the extracted variants -> build/sizing/
# Every build step writes only under build/, so a stale committed view shows in [[rebuilt]].

SHELL := /bin/bash
.ONESHELL:
.DELETE_ON_ERROR:
.SHELLFLAGS := -eu -o pipefail -c

VENV     := .venv
PY       := $(VENV)/bin/python
STAMP    := $(VENV)/.installed
export PYTHONHASHSEED := 1
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds the ihp-sg13g2 kit)
endif

# Cells drawn so far (the locked list in signoff/persistcells.limits.toml has the rest; see
# signoff/pending) and the lclayout parts they are assembled from.
CELLS    := hx_dlxp_1 hx_dfxp_1
PARTS    := hx_half hx_inputs hx_outbuf
DIRS_hx_dlxp_1 := D=INPUT GATE=INPUT Q=OUTPUT Q_N=OUTPUT
DIRS_hx_dfxp_1 := D=INPUT CLK=INPUT Q=OUTPUT Q_N=OUTPUT

PART_GDS := $(PARTS:%=build/parts/%.gds)
CELL_GDS := $(CELLS:%=build/gds/%.gds)
CELL_LEF := $(CELLS:%=build/lef/%.lef)

# Liberty corners: the locked file names, one library per corner.
CORNERS  := tt ss ff
LIB_tt   := persistcells_typ_1p20V_25C
LIB_ss   := persistcells_slow_1p08V_125C
LIB_ff   := persistcells_fast_1p32V_m40C
CHAR_JSON := $(foreach c,$(CORNERS),$(CELLS:%=build/char/$(c)/%.json))
LIBS     := $(foreach c,$(CORNERS),build/lib/$(LIB_$(c)).lib build/lib/$(LIB_$(c))_min.lib)
VERILOG  := $(CELLS:%=build/verilog/%.v)

WIRING   := $(CELLS:%=build/report/%.wiring.md)

.PHONY: all venv rules gds lef extract char lib verilog wiring views variants variant-wiring sizing sizing-screen sizing-widened sizing-full sizing-table check test signoff pending clean
all: rules gds lef extract lib verilog wiring

$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@
venv: $(STAMP)

# The rule table is committed; rebuilding it from the kit must give the same file.
rules: $(STAMP)
	mkdir -p build/tech
	$(PY) -m persistcells.rules --out build/tech/rules.toml
	diff -u tech/rules.toml build/tech/rules.toml || { echo "rules: tech/rules.toml differs from the kit's deck; run python -m persistcells.rules and commit" >&2; exit 1; }
	$(PY) -m persistcells.template

TECH_SRC := tech/rules.toml tech/template.toml persistcells/layers.py
LAYOUT_SRC := layout/assemble.py layout/fixup.py $(TECH_SRC) persistcells/spice.py
build/parts/%.gds: cells/parts/%.spice tech/sg13g2_lclayout.py $(TECH_SRC) persistcells/spice.py layout/run_lclayout.py | $(STAMP)
	@start=$$(date +%s)
	$(PY) layout/run_lclayout.py $* --out build/parts
	echo "time: lclayout $* $$(( $$(date +%s) - start )) s"

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.spice cells/$$*/layout.toml cells/$$*/storage.toml $(LAYOUT_SRC) $(PART_GDS)
	$(PY) layout/assemble.py $* --parts build/parts --out build/gds

build/lef/%.lef: build/gds/%.gds persistcells/lef.py persistcells/layers.py persistcells/files.py
	mkdir -p build/lef
	$(PY) -m persistcells.lef build/gds/$*.gds $* $@ $(foreach d,$(DIRS_$*),--dir $(d))

gds: $(CELL_GDS)
lef: $(CELL_LEF)

build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/persistcells.toml $*

# signoff's extraction (the netlist that characterisation and the benches simulate), for the
# kit's flops too: they are the baselines of the toggle and clock-capacitance benches.
# Each netlist is a file target, so that `make -j` never rewrites one while a characterisation
# reads it; the kit's two flops come from one run.
KIT_BASELINES := sg13g2_dfrbp_1 sg13g2_dfrbp_2
KIT_EXTRACTED := $(KIT_BASELINES:%=build/extracted/%.spice)
$(KIT_EXTRACTED) &: signoff/persistcells.toml
	signoff extract signoff/persistcells.toml $(KIT_BASELINES)
extract: $(CELLS:%=build/extracted/%.spice) $(KIT_EXTRACTED)

# Characterisation from the extracted netlist; each run uses every core, so corners run one
# after another.
CHAR_SRC := $(wildcard persistcells/characterise/*.py) persistcells/ngspice.py persistcells/liberty.py persistcells/verilog.py signoff/persistcells.limits.toml
build/char/%.json: build/extracted/$$(notdir $$*).spice build/lef/$$(notdir $$*).lef cells/$$(notdir $$*)/function.toml cells/$$(notdir $$*)/storage.toml $(CHAR_SRC) | $(STAMP)
	$(PY) -m persistcells.characterise $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --out $@
char: $(CHAR_JSON)

define lib_rule
build/lib/$(LIB_$(1)).lib: $(CELLS:%=build/char/$(1)/%.json) persistcells/liberty.py persistcells/files.py
	mkdir -p build/lib
	$(PY) -m persistcells.liberty --corner $(1) --out $$@ $(CELLS:%=build/char/$(1)/%.json)
# the same corner for hold analysis: delays of cells written shortly before their edges
build/lib/$(LIB_$(1))_min.lib: $(CELLS:%=build/char/$(1)/%.json) persistcells/liberty.py persistcells/files.py
	mkdir -p build/lib
	$(PY) -m persistcells.liberty --corner $(1) --early --out $$@ $(CELLS:%=build/char/$(1)/%.json)
endef
$(foreach c,$(CORNERS),$(eval $(call lib_rule,$(c))))
lib: $(LIBS)

build/verilog/%.v: build/lib/$(LIB_tt).lib build/lib/$(LIB_tt)_min.lib cells/%/function.toml persistcells/verilog.py persistcells/liberty.py persistcells/files.py
	mkdir -p build/verilog
	$(PY) -m persistcells.verilog $* --function cells/$*/function.toml --liberty build/lib/$(LIB_tt).lib \
		--min-liberty build/lib/$(LIB_tt)_min.lib --out $@
verilog: $(VERILOG)

# wiring capacitance of the storage and clock nets, and clock to Q of schematic and extraction
build/report/%.wiring.md: build/extracted/%.spice cells/$$*/$$*.spice cells/$$*/storage.toml persistcells/wiring.py $(CHAR_SRC) tech/template.toml | $(STAMP)
	$(PY) -m persistcells.wiring $* --out $@
wiring: $(WIRING)

views: lef lib verilog
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# Section variants (cells/variants.toml): netlists, parts, cells and LEF under build/variants/,
# each a counted, deterministic run like the committed cells'. Not part of `make`.
VARIANT_CELLS := $(shell python3 layout/variants.py --list cells)
VARIANT_PARTS := $(shell python3 layout/variants.py --list parts)
VDIR := build/variants
VNETLISTS := $(VDIR)/netlists.stamp
$(VNETLISTS): cells/variants.toml layout/variants.py $(wildcard cells/parts/*.spice) $(foreach c,$(CELLS),cells/$(c)/$(c).spice) | $(STAMP)
	$(PY) layout/variants.py --out $(VDIR)
	touch $@
$(VDIR)/parts/%.gds: $(VNETLISTS) tech/sg13g2_lclayout.py $(TECH_SRC) persistcells/spice.py layout/run_lclayout.py
	$(PY) layout/run_lclayout.py $* --netlist $(VDIR)/parts/$*.spice --out $(VDIR)/parts
variant_source = $(firstword $(foreach c,$(CELLS),$(if $(filter $(c)_%,$(1)),$(c))))
define variant_rule
$(VDIR)/gds/$(1).gds: $(VNETLISTS) cells/$(call variant_source,$(1))/layout.variants.toml cells/$(call variant_source,$(1))/storage.toml $(LAYOUT_SRC) $(VARIANT_PARTS:%=$(VDIR)/parts/%.gds)
	$(PY) layout/assemble.py $(1) --source $(call variant_source,$(1)) --layout cells/$(call variant_source,$(1))/layout.variants.toml --netlist $(VDIR)/cells/$(1).spice --parts $(VDIR)/parts --out $(VDIR)/gds
$(VDIR)/lef/$(1).lef: $(VDIR)/gds/$(1).gds persistcells/lef.py persistcells/layers.py persistcells/files.py
	mkdir -p $(VDIR)/lef
	$(PY) -m persistcells.lef $$< $(1) $$@ $(foreach d,$(DIRS_$(call variant_source,$(1))),--dir $(d))
endef
$(foreach v,$(VARIANT_CELLS),$(eval $(call variant_rule,$(v))))
variants: $(VARIANT_CELLS:%=$(VDIR)/lef/%.lef)

# wiring of every variant that `make variants` built, from signoff's extraction
BUILT_VARIANTS = $(sort $(notdir $(basename $(wildcard $(VDIR)/gds/*.gds))))
variant-wiring:
	test -n "$(BUILT_VARIANTS)" || { echo "variant-wiring: no variant built; run make variants" >&2; exit 1; }
	signoff extract signoff/variants.toml $(BUILT_VARIANTS)
	$(PY) -m persistcells.wiring --variants $(BUILT_VARIANTS) --out $(VDIR)/wiring.md

# The sizing study (doc/sizing.md): every flop the extraction holds is screened, the cells of
# SIZING_FULL get every figure. Each stage is one counted run of the benches per cell.
SIZING_CELLS = hx_dfxp_1 $(filter hx_dfxp_1_%,$(BUILT_VARIANTS))
SIZING_FULL ?= hx_dfxp_1 hx_dfxp_1_k4s15sg hx_dfxp_1_k6s10sg hx_dfxp_1_k4s15sgp20c2
SIZING := $(PY) -m persistcells.sizing
sizing-screen:
	$(SIZING) run toggle tt $(SIZING_CELLS)
	$(SIZING) run toggle ss $(SIZING_CELLS)
	$(SIZING) run after ss $(SIZING_CELLS)
sizing-full:
	for corner in tt ss ff; do $(SIZING) run qcrit $$corner $(SIZING_FULL); done
	$(SIZING) run power tt $(SIZING_FULL)
	$(SIZING) run char tt $(SIZING_FULL)
	for corner in tt ss; do $(SIZING) run history $$corner $(SIZING_FULL); done
# the committed flop with its pass devices, clock inverters or both twice as wide, wiring as drawn
SIZING_WIDENED := hx_dfxp_1_wpass2 hx_dfxp_1_wclock2 hx_dfxp_1_wpass2clock2
sizing-widened:
	$(SIZING) widen hx_dfxp_1 pass 2
	$(SIZING) widen hx_dfxp_1 clock 2
	$(SIZING) widen hx_dfxp_1 pass,clock 2
	$(SIZING) run toggle tt $(SIZING_WIDENED)
	$(SIZING) run toggle ss $(SIZING_WIDENED)
	$(SIZING) run after ss $(SIZING_WIDENED)
sizing-table:
	$(SIZING) table $(SIZING_CELLS) $(SIZING_WIDENED) --full $(SIZING_FULL) --out build/sizing/table.md
sizing: sizing-screen sizing-widened sizing-full sizing-table

# The tests read build/ (labels, pins, a second build to compare), so they build first.
test: $(STAMP) $(CELL_GDS) $(CELL_LEF) $(LIBS) $(VERILOG)
	$(PY) -m pytest -q tests

signoff:
	@start=$$(date +%s)
	signoff run signoff/persistcells.toml
	echo "time: signoff run $$(( $$(date +%s) - start )) s"

pending:
	@echo "signoff/pending (open items):"; cat signoff/pending

check: test
	status=0
	$(MAKE) --no-print-directory signoff || status=$$?
	$(MAKE) --no-print-directory pending
	exit $$status

clean:
	rm -rf build
