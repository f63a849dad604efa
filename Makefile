SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
JOBS ?= $(shell nproc)

# ccache hashes paths below the project root as relative ones, so a copy of the project in another
# folder (signoff's fault runs) reuses the objects compiled here.
export CCACHE_BASEDIR := $(CURDIR)
# ccache also hashes the locale (LANG, LC_ALL and the like), which signoff's fault runs set and a plain
# `make test` may not; it changes only the compiler's messages, so a copy built under another locale
# takes the same objects.
export CCACHE_SLOPPINESS := locale

SOURCE_ROW := kr272
TARGET_ROW := kr408
CELLS := inv_1 inv_4 buf_2 ce2_1 cgce2_1
ROW_CELLS := tap_1 fill_1 fill_2
KIT_CELLS := inv_1
CORNERS := tt_025C_1v80 ss_100C_1v60

TOOL := build/tool/kinrow
STEP := scripts/step.sh
PYTHON ?= $(or $(PYTHON_EXE),python3)
SEED ?= 7
COUNT ?= 600

TARGET_SPICE := $(CELLS:%=build/views/$(TARGET_ROW)/spice/$(TARGET_ROW)__%.spice)
RETARGET_GDS := $(CELLS:%=build/$(TARGET_ROW)/gds/$(TARGET_ROW)__%.gds)
TARGET_GDS := $(RETARGET_GDS) $(ROW_CELLS:%=build/$(TARGET_ROW)/gds/$(TARGET_ROW)__%.gds)
TARGET_LEF := $(CELLS:%=build/views/$(TARGET_ROW)/lef/$(TARGET_ROW)__%.lef) \
              $(ROW_CELLS:%=build/views/$(TARGET_ROW)/lef/$(TARGET_ROW)__%.lef)
SOURCE_LEF := $(CELLS:%=build/$(SOURCE_ROW)/lef/$(SOURCE_ROW)__%.lef)

.PHONY: all tool library retarget views extracted characterise liberty block test unit xor signoff styles bench mutants clean
.DELETE_ON_ERROR:

all: library

# TOOL
# A copy of the project (signoff's fault runs) must not reuse a cache made for another folder.
tool:
	@if [ -f build/tool/CMakeCache.txt ] && ! grep -q "^CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)$$" build/tool/CMakeCache.txt; then rm -rf build/tool; fi
	cmake -S . -B build/tool -DCMAKE_BUILD_TYPE=Release -Wno-dev >/dev/null
	cmake --build build/tool -j $(JOBS)

$(TOOL): tool

# TARGET LIBRARY
library: tool $(TARGET_SPICE) $(TARGET_GDS) $(TARGET_LEF) $(SOURCE_LEF)

# The retargeted cells alone, which is what a planted compactor fault rebuilds.
retarget: tool $(TARGET_SPICE) $(RETARGET_GDS)

# A cell's sizing table is optional, and a prerequisite where it exists.
.SECONDEXPANSION:
build/views/$(TARGET_ROW)/spice/$(TARGET_ROW)__%.spice: cells/$(SOURCE_ROW)/$(SOURCE_ROW)__%.spice templates/$(SOURCE_ROW).toml templates/$(TARGET_ROW).toml $(TOOL) \
    $$(wildcard cells/$(SOURCE_ROW)/$(SOURCE_ROW)__$$*.sizing)
	@mkdir -p $(@D)
	$(TOOL) size --source $< --cell $(TARGET_ROW)__$* --from templates/$(SOURCE_ROW).toml --to templates/$(TARGET_ROW).toml \
	  $(if $(wildcard cells/$(SOURCE_ROW)/$(SOURCE_ROW)__$*.sizing),--sizing cells/$(SOURCE_ROW)/$(SOURCE_ROW)__$*.sizing) -o $@

build/$(TARGET_ROW)/gds/$(TARGET_ROW)__%.gds: cells/$(SOURCE_ROW)/$(SOURCE_ROW)__%.mag build/views/$(TARGET_ROW)/spice/$(TARGET_ROW)__%.spice $(TOOL)
	@mkdir -p $(@D) build/$(TARGET_ROW)/mag
	$(TOOL) retarget --source $< --cell $(TARGET_ROW)__$* --from templates/$(SOURCE_ROW).toml --to templates/$(TARGET_ROW).toml \
	  --schematic build/views/$(TARGET_ROW)/spice/$(TARGET_ROW)__$*.spice -o build/$(TARGET_ROW)/out
	cp build/$(TARGET_ROW)/out/$(TARGET_ROW)__$*.mag build/$(TARGET_ROW)/mag/
	cp build/$(TARGET_ROW)/out/$(TARGET_ROW)__$*.gds $@

$(ROW_CELLS:%=build/$(TARGET_ROW)/gds/$(TARGET_ROW)__%.gds) &: templates/$(TARGET_ROW).toml $(TOOL)
	@mkdir -p $(@D) build/$(TARGET_ROW)/mag
	$(TOOL) cells --to templates/$(TARGET_ROW).toml -o build/$(TARGET_ROW)/out
	for cell in $(ROW_CELLS); do \
	  cp build/$(TARGET_ROW)/out/$(TARGET_ROW)__$$cell.mag build/$(TARGET_ROW)/mag/ && \
	  cp build/$(TARGET_ROW)/out/$(TARGET_ROW)__$$cell.gds build/$(TARGET_ROW)/gds/ ; done

build/views/$(TARGET_ROW)/lef/$(TARGET_ROW)__%.lef: build/$(TARGET_ROW)/gds/$(TARGET_ROW)__%.gds scripts/lef.tcl scripts/lef.sh
	scripts/lef.sh build/$(TARGET_ROW)/mag $(TARGET_ROW)__$* $(@D)

build/$(SOURCE_ROW)/lef/$(SOURCE_ROW)__%.lef: cells/$(SOURCE_ROW)/$(SOURCE_ROW)__%.mag scripts/lef.tcl scripts/lef.sh
	scripts/lef.sh cells/$(SOURCE_ROW) $(SOURCE_ROW)__$* $(@D)

# Copies the rebuilt views over the committed ones; signoff's rebuilt check holds them equal.
views: library characterise
	cp build/views/$(TARGET_ROW)/spice/*.spice views/$(TARGET_ROW)/spice/
	cp build/views/$(TARGET_ROW)/lef/$(TARGET_ROW)__*.lef views/$(TARGET_ROW)/lef/
	mkdir -p views/$(TARGET_ROW)/lib views/$(TARGET_ROW)/verilog
	cp build/views/$(TARGET_ROW)/lib/*.lib views/$(TARGET_ROW)/lib/
	cp build/views/$(TARGET_ROW)/verilog/*.v views/$(TARGET_ROW)/verilog/

# EXTRACTED NETLISTS
# The compare bench reads the source row and the kit's cells as signoff extracts them.
extracted: library
	signoff extract signoff/$(SOURCE_ROW).toml
	signoff extract signoff/$(TARGET_ROW).toml $(CELLS:%=$(TARGET_ROW)__%) $(KIT_CELLS:%=sky130_fd_sc_hd__%)

# LIBERTY AND VERILOG
# One ngspice process per cell and corner on the extracted netlists. The Verilog models take their
# delays from the typical corner's Liberty.
characterise: extracted
	$(MAKE) --no-print-directory liberty

# The same from the netlists already extracted, as make test runs it.
liberty:
	$(PYTHON) char/characterise.py --corners $(CORNERS) --out build/views/$(TARGET_ROW)/lib --work build/char --jobs $(JOBS)
	rm -rf build/views/$(TARGET_ROW)/verilog
	$(PYTHON) char/verilog.py --lib build/views/$(TARGET_ROW)/lib/$(TARGET_ROW)__$(firstword $(CORNERS)).lib \
	  --out build/views/$(TARGET_ROW)/verilog

# ROUTED BLOCK
# Every kr408 row cell placed and routed by OpenROAD (block/flow.tcl), streamed to GDS with the cells'
# own layouts, timed by OpenSTA at both corners, and its netlist simulated with the simulation view.
# The Liberty is the committed one unless BLOCK_LIB names another folder (make test takes the rebuilt).
BLOCK_LIB ?= views/$(TARGET_ROW)/lib

block: library
	scripts/block.sh build/views/$(TARGET_ROW)/lef $(BLOCK_LIB) build/$(TARGET_ROW)/gds
	scripts/block_sim.sh build/block/kr408_block_final.v build/block/sim
	$(PYTHON) scripts/block_report.py --report build/block/report.txt --def build/block/placed.def \
	  --lef build/views/$(TARGET_ROW)/lef/$(TARGET_ROW)__*.lef

# TESTS
unit: tool
	cd build/tool && ctest --output-on-failure -j $(JOBS)

xor: library
	tests/xor/xor_check.sh build/$(TARGET_ROW)/out $(CELLS:%=$(TARGET_ROW)__%) $(ROW_CELLS:%=$(TARGET_ROW)__%)

signoff: characterise
	$(MAKE) --no-print-directory block BLOCK_LIB=build/views/$(TARGET_ROW)/lib
	signoff run signoff/$(SOURCE_ROW).toml --only drc,abutment,lvs,pex,original
	signoff run signoff/$(TARGET_ROW).toml

test:
	$(STEP) build $(MAKE) --no-print-directory tool
	$(STEP) unit $(MAKE) --no-print-directory unit
	rm -rf build/$(TARGET_ROW) build/$(SOURCE_ROW) build/views
	$(STEP) library $(MAKE) --no-print-directory library
	$(STEP) xor $(MAKE) --no-print-directory xor
	$(STEP) signoff-$(SOURCE_ROW) signoff run signoff/$(SOURCE_ROW).toml --only drc,abutment,lvs,pex,original
	$(STEP) extracted $(MAKE) --no-print-directory extracted
	$(STEP) compare-check $(PYTHON) tests/compare/second_simulation.py
	$(STEP) characterise $(MAKE) --no-print-directory liberty
	$(STEP) char-check $(PYTHON) tests/char/second_simulation.py
	$(STEP) block $(MAKE) --no-print-directory block BLOCK_LIB=build/views/$(TARGET_ROW)/lib
	@scripts/ccache_stats.sh zero
	$(STEP) signoff-$(TARGET_ROW) signoff run signoff/$(TARGET_ROW).toml
	@scripts/ccache_stats.sh print "signoff-$(TARGET_ROW) (the fault's build)"
	$(STEP) styles $(MAKE) --no-print-directory styles
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# Source cells drawn in the kit's style, each retargeted and judged by signoff, and the fixed list of
# inverter mutants, each giving its stated exit or a repaired layout that signoff judges with the style
# cases. Each retargeted .mag streams through Magic to its own GDS (the XOR, npc bumps included). A
# case that fails stays in and is listed in signoff/pending.
styles: library
	scripts/styles.sh $(TOOL)
	scripts/mutant_cases.sh $(TOOL)
	tests/xor/xor_check.sh build/styles/run $$(cd build/styles/run && ls kr408__*.mag | sed 's/\.mag$$//')
	signoff run signoff/styles_kr272.toml --only drc,lvs,original
	signoff run signoff/styles.toml --only drc,lvs,original,abutment

bench: library
	scripts/bench.sh $(TOOL) $(SOURCE_ROW) $(TARGET_ROW) $(CELLS)

# Random edits of the inverter's source, each retargeted, with signoff's drc and lvs on every accepted
# output. The count of failing outputs is a score, not a gate, so make test leaves it out.
mutants: library
	$(PYTHON) scripts/mutants.py --tool $(TOOL) --seed $(SEED) --count $(COUNT) --jobs $(JOBS)

clean:
	rm -rf build
