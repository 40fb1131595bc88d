# Junction mux slices

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
MAGICRC ?= $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC ?= magic
SIGNOFF ?= signoff
FLOW_HOME ?= /opt/orfs/flow
# nproc answers OMP_NUM_THREADS, which .ci/run sets to 1 for ngspice, so ask without it
JMS_JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)

CELLS := jms_mux2_1 jms_mux2_2 jms_tap_1 jms_csmux_2
GDS := $(CELLS:%=build/gds/%.gds)
CELL_LEF := $(CELLS:%=build/lef/%.lef)
CDL := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
CDL_OK := $(CELLS:%=build/cdl/%.ok)

export PDK_ROOT PDK

.PHONY: all layout extract characterise cells lef lib verilog brackets check-cdl block test signoff tests clean \
	venv model-test model-unit model-rtl model-top model-routed

CHARACTERISED := jms_mux2_1 jms_mux2_2 jms_csmux_2
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
EXTRACTED := $(CHARACTERISED:%=build/extracted/%.spice)
KIT_COMPARED := sg13g2_mux2_1 sg13g2_mux2_2 sg13g2_buf_8 sg13g2_einvn_4 sg13g2_inv_4
KIT_EXTRACTED := $(KIT_COMPARED:%=build/extracted/%.spice)
KIT_GDS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
LIBS := $(CORNERS:%=build/lib/jms_%.lib)
CHARACTERISER := $(wildcard characterise/*.tcl characterise/templates/*.sp)

all: layout extract characterise build/verilog/jms.v

layout: cells build/lef/jms.lef check-cdl build/lef/jms.pins.ok

extract: $(EXTRACTED) $(KIT_EXTRACTED)

characterise: $(LIBS)

# netlists with parasitics, as sign-off simulates them; the kit's cells that
# the kitcmp bench compares with are extracted the same way
define extract_rule
build/extracted/$(1).spice: $(2)
	@mkdir -p build/log
	@echo "extract $(1)"
	@$$(SIGNOFF) extract signoff/jms.toml $(1) >build/log/$(1).extract.log 2>&1 \
	    || { cat build/log/$(1).extract.log; echo "error: extraction of $(1) failed"; exit 1; }
	@test -f $$@ || { echo "error: signoff extract wrote no $$@"; exit 1; }
endef
$(foreach cell,$(CHARACTERISED),$(eval $(call extract_rule,$(cell),build/gds/$(cell).gds cells/$(cell)/$(cell).cdl)))
$(foreach cell,$(KIT_COMPARED),$(eval $(call extract_rule,$(cell),$(KIT_GDS))))

$(KIT_GDS):
	@echo "error: kit cell library $@ not found (check PDK_ROOT)"; exit 1

# every corner at once, so the decks share the cores
$(LIBS) &: $(EXTRACTED) $(CHARACTERISER) $(CELL_LEF)
	@tclsh characterise/characterise.tcl

build/verilog/jms.v: verilog/jms_functions.v build/lib/jms_typ_1p20V_25C.lib characterise/specify.tcl characterise/liberty_read.tcl characterise/cells.tcl
	@mkdir -p build/verilog
	@tclsh characterise/specify.tcl verilog/jms_functions.v build/lib/jms_typ_1p20V_25C.lib $@

# committed views: refresh after a change and commit
lib: $(LIBS)
	cp $(LIBS) lib/

verilog: build/verilog/jms.v
	cp build/verilog/jms.v verilog/jms.v

# committed search starts: refresh from the last sign-off run after a change
# that moves a rate, then write the deck again and commit both
brackets:
	tclsh benches/search/search.tcl refresh csel benches/csel/brackets.txt build/signoff/jms/spec/csel library kit
	@mkdir -p build
	tclsh benches/csel/deck.tcl > build/csel.sp && mv build/csel.sp benches/csel/csel.sp

cells: $(GDS)

# layout: one Magic run per cell writes GDS, the cell LEF and a .mag
define layout_rule
build/gds/$(1).gds: cells/$(1)/$(1).tcl frame/frame.tcl frame/run.tcl $$(wildcard cells/*/mux2.tcl cells/*/csmux.tcl)
	@test -f "$$(MAGICRC)" || { echo "error: Magic rcfile $$(MAGICRC) not found (check PDK_ROOT)"; exit 1; }
	@mkdir -p build/gds build/log
	@echo "layout $(1)"
	@JMS_SCRIPT=cells/$(1)/$(1).tcl JMS_MAGICRC=$$(MAGICRC) $$(MAGIC) -dnull -noconsole -rcfile $$(MAGICRC) frame/run.tcl </dev/null >build/log/$(1).magic.log 2>&1 \
	    || { grep -h "^error" build/log/$(1).magic.log; echo "error: layout script cells/$(1)/$(1).tcl failed, see build/log/$(1).magic.log"; exit 1; }
	@test -f $$@ || { echo "error: layout script cells/$(1)/$(1).tcl wrote no $$@"; exit 1; }

build/cdl/$(1).ok: cells/$(1)/$(1).cdl frame/check_cdl.tcl frame/frame.tcl
	@mkdir -p build/cdl
	@tclsh frame/check_cdl.tcl $(1) cells/$(1)/$(1).cdl && touch $$@

cells/$(1)/$(1).tcl:
	@echo "error: layout script $$@ not found"; exit 1

cells/$(1)/$(1).cdl:
	@echo "error: schematic $$@ not found"; exit 1
endef
$(foreach cell,$(CELLS),$(eval $(call layout_rule,$(cell))))

build/lef/%.lef: build/gds/%.gds ;

build/lef/jms.lef: $(GDS) frame/merge_lef.tcl frame/lef_read.tcl
	@tclsh frame/merge_lef.tcl $@ $(CELL_LEF)

# every cell of the library against its schematic, with two Via1 points per signal pin
build/lef/jms.pins.ok: build/lef/jms.lef $(CDL) frame/check_pins.tcl frame/lef_read.tcl frame/check_cdl.tcl frame/frame.tcl
	@tclsh frame/check_pins.tcl build/lef/jms.lef $(CDL) && touch $@

# committed abstract, refreshed by hand after a layout change
lef: build/lef/jms.lef
	cp build/lef/jms.lef lef/jms.lef

check-cdl: $(CDL_OK)

# the routed block: control logic synthesised alone, then the structural top
# through the flow; the flow reads PDK as its own, so it is unset there
BLOCK := block/alu_out
BLOCK_BUILD := build/block
BLOCK_FLOW = env -u PDK $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile NUM_CORES=$(JMS_JOBS)
BLOCK_FINAL := $(BLOCK_BUILD)/6_final.odb $(BLOCK_BUILD)/6_final.gds $(BLOCK_BUILD)/6_final.v $(BLOCK_BUILD)/6_final.def
BLOCK_RESULTS := $(BLOCK_BUILD)/flow/results/ihp-sg13g2/alu_out/base

block: $(BLOCK_FINAL)

$(BLOCK_BUILD)/alu_ctrl.v: $(BLOCK)/alu_ctrl.v $(BLOCK)/ctrl.mk $(BLOCK)/constraint.sdc
	@mkdir -p $(BLOCK_BUILD) build/log
	@echo "synthesise alu_ctrl"
	@rm -rf $(BLOCK_BUILD)/ctrl
	@$(BLOCK_FLOW) DESIGN_CONFIG=$(CURDIR)/$(BLOCK)/ctrl.mk WORK_HOME=$(CURDIR)/$(BLOCK_BUILD)/ctrl \
	    $(CURDIR)/$(BLOCK_BUILD)/ctrl/results/ihp-sg13g2/alu_ctrl/base/1_2_yosys.v >build/log/alu_ctrl.synth.log 2>&1 \
	    || { tail -20 build/log/alu_ctrl.synth.log; echo "error: synthesis of alu_ctrl failed, see build/log/alu_ctrl.synth.log"; exit 1; }
	@cp $(BLOCK_BUILD)/ctrl/results/ihp-sg13g2/alu_ctrl/base/1_2_yosys.v $@

$(BLOCK_BUILD)/alu_out.v: $(BLOCK)/top.tcl
	@mkdir -p $(BLOCK_BUILD)
	@tclsh $(BLOCK)/top.tcl $@

$(BLOCK_FINAL) &: $(BLOCK_BUILD)/alu_ctrl.v $(BLOCK_BUILD)/alu_out.v $(wildcard $(BLOCK)/*.tcl $(BLOCK)/*.mk $(BLOCK)/*.sdc) \
	    frame/frame.tcl build/lef/jms.pins.ok $(GDS) $(CORNERS:%=lib/jms_%.lib)
	@echo "place and route alu_out"
	@rm -rf $(BLOCK_BUILD)/flow
	@$(BLOCK_FLOW) DESIGN_CONFIG=$(CURDIR)/$(BLOCK)/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_BUILD)/flow >build/log/alu_out.flow.log 2>&1 \
	    || { tail -20 build/log/alu_out.flow.log; echo "error: the flow of alu_out failed, see build/log/alu_out.flow.log"; exit 1; }
	@tclsh $(BLOCK)/report.tcl $(BLOCK_BUILD)/flow/reports/ihp-sg13g2/alu_out/base/6_finish.rpt \
	    $(BLOCK_BUILD)/flow/logs/ihp-sg13g2/alu_out/base/5_2_route.log
	@for file in $(notdir $(BLOCK_FINAL)); do cp $(BLOCK_RESULTS)/$$file $(BLOCK_BUILD)/ || exit 1; done

# the reference-model tests run in a virtual environment of pinned packages
VENV := build/venv
MODEL_PYTHON := $(VENV)/bin/python
MODEL_RUN = $(MODEL_PYTHON) tests/model/simulate.py

venv: $(VENV)/ok

$(VENV)/ok: tests/model/requirements.txt
	@echo "install the model tests' packages"
	@rm -rf $(VENV)
	@python3 -m venv $(VENV) || { echo "error: python3 -m venv failed"; exit 1; }
	@$(VENV)/bin/pip install --quiet --disable-pip-version-check -r tests/model/requirements.txt \
	    || { echo "error: the packages of tests/model/requirements.txt did not install"; exit 1; }
	@touch $@

# the model alone, then the block's RTL, structural top and routed netlist
model-test: model-unit model-rtl model-top model-routed

model-unit: | $(VENV)/ok
	@$(MODEL_PYTHON) -m pytest -v -p no:cacheprovider --basetemp=build/tests/pytest tests/model

model-rtl: | $(VENV)/ok
	@$(MODEL_RUN) rtl

model-top: $(BLOCK_BUILD)/alu_out.v | $(VENV)/ok
	@$(MODEL_RUN) top

model-routed: $(BLOCK_FINAL) | $(VENV)/ok
	@$(MODEL_RUN) routed

# sign-off, then the project's own tests; each step prints its time
test:
	@start=$$(date +%s); $(MAKE) --no-print-directory layout || exit $$?; \
	    echo "step layout: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory extract || exit $$?; \
	    echo "step extraction: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory characterise build/verilog/jms.v || exit $$?; \
	    echo "step characterisation: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory block || exit $$?; \
	    echo "step block flow: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff || exit $$?; \
	    echo "step sign-off: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); status=0; tclsh tests/run.tcl || status=$$?; \
	    echo "step tests: $$(( $$(date +%s) - start )) s"; \
	    start=$$(date +%s); $(MAKE) --no-print-directory --output-sync=target -j$(JMS_JOBS) model-test || status=$$?; \
	    echo "step model tests: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all block
	$(SIGNOFF) run signoff/jms.toml

tests: all block
	@tclsh tests/run.tcl

clean:
	rm -rf build
