PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/cordial.toml
YIELD_CONFIG := signoff/cordial_yield.toml
CELL_TABLE := cells/table.txt
NUM_CORES ?= $(shell nproc)

# the cell table, through its reader, which stops on a malformed row
CELLS := $(shell python3 layout/cell_table.py)
CONVERTERS := $(shell python3 layout/cell_table.py --kind converter)
ifeq ($(CELLS),)
$(error the cell table $(CELL_TABLE) cannot be read, see the line above)
endif
GDS := $(CELLS:%=build/gds/%.gds)

.DELETE_ON_ERROR:

STEPS := cells views extract block check-vddl gls signoff

# set-up: what each goal needs from the machine, checked before any step runs (a goal that is
# not named here needs nothing)
NEEDS.extract := PDK_ROOT signoff
NEEDS.lib := PDK_ROOT signoff ngspice
NEEDS.views := $(NEEDS.lib)
NEEDS.commit-views := $(NEEDS.lib)
NEEDS.block := PDK_ROOT FLOW_HOME openroad yosys
NEEDS.check-vddl := yosys
NEEDS.gls := PDK_ROOT iverilog vvp
NEEDS.signoff := PDK_ROOT signoff
NEEDS.test := PDK_ROOT ngspice iverilog vvp yosys openroad
NEEDS.all := $(sort $(foreach goal,$(STEPS),$(NEEDS.$(goal))))
NEEDS.ci := $(sort $(NEEDS.all) $(NEEDS.test))

ABOUT.PDK_ROOT := the folder that holds the IHP SG13G2 kit as ihp-sg13g2, with its libs.tech and libs.ref
ABOUT.FLOW_HOME := the flow folder of OpenROAD-flow-scripts, with its Makefile and platforms/ihp-sg13g2
ABOUT.signoff := the project's sign-off command (set SIGNOFF to use another path)
ABOUT.ngspice := ngspice with OSDI, which loads the kit's PSP models
ABOUT.openroad := OpenROAD, which the flow and the LEF tests run
ABOUT.yosys := Yosys, which the flow and make check-vddl use to read the RTL
ABOUT.iverilog := Icarus Verilog, which compiles the gate-level simulation
ABOUT.vvp := vvp of Icarus Verilog, which runs the gate-level simulation

TOOL.signoff = $(firstword $(SIGNOFF))
TOOL.ngspice := ngspice
TOOL.openroad := openroad
TOOL.yosys := yosys
TOOL.iverilog := iverilog
TOOL.vvp := vvp

FOUND.PDK_ROOT = $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech)
FOUND.FLOW_HOME = $(and $(wildcard $(FLOW_HOME)/Makefile),$(wildcard $(FLOW_HOME)/platforms/ihp-sg13g2))

comma := ,
setup_fault = $(if $(filter PDK_ROOT FLOW_HOME,$(1)),$\
	$(if $($(1)),$(if $(FOUND.$(1)),,$(1) is $($(1))$(comma) which is not $(ABOUT.$(1)).),$\
	$(1) is not set. It must point at $(ABOUT.$(1)).),$\
	$(if $(shell command -v $(TOOL.$(1))),,$(TOOL.$(1)) is not on PATH. It must be $(ABOUT.$(1)).))

SETUP_GOALS := $(or $(MAKECMDGOALS),all)
SETUP_NEEDS := $(sort $(foreach goal,$(SETUP_GOALS),$(NEEDS.$(goal))))
SETUP_FAULTS := $(strip $(foreach need,$(SETUP_NEEDS),$(if $(call setup_fault,$(need)),$(need))))

ifneq ($(SETUP_FAULTS),)
$(foreach need,$(SETUP_FAULTS),$(info make $(SETUP_GOALS): $(call setup_fault,$(need))))
$(error the machine is not set up for make $(SETUP_GOALS), see the README's Setting up)
endif

.PHONY: all ci cells lef lib views extract block check-vddl gls signoff test pending commit-views hot venv

all: $(STEPS)

ci: test $(STEPS) pending

VENV := .venv/bin/python

venv: $(VENV)

# every target that runs the project's Python waits for the environment, which is rebuilt
# when it is missing or older than requirements.txt
$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/python -m pip install --quiet -r requirements.txt
	touch $@

# the converters' CDL is written from the generator that draws them, so a change of topology
# reaches schematic and layout alike
cells: | $(VENV)
	$(PYTHON) layout/build.py $(CELLS)
	$(PYTHON) layout/converter.py --cdl cells $(CONVERTERS)

lef: cells | $(VENV)
	$(PYTHON) layout/lef.py --out build/lef/cordial.lef $(GDS)

# every converter is characterised at every corner on the netlist just extracted, NUM_CORES
# ngspice runs at a time, and the tie for its leakage; the row cells have no timing, so their
# Liberty needs no characterisation
lib: cells extract | $(VENV)
	set -e; for cell in $(CONVERTERS); do \
		$(PYTHON) char/characterise.py --config $(CONFIG) --cell $$cell \
			--netlist build/extracted/$$cell.spice --work build/char --jobs $(NUM_CORES); \
	done
	$(PYTHON) char/characterise_tie.py --config $(CONFIG) --netlist build/extracted/cordial_tiehi_vddl.spice --work build/char
	$(PYTHON) char/lib_writer.py --config $(CONFIG) --gds $(GDS) --char build/char --out build/lib

views: lef lib | $(VENV)
	$(PYTHON) char/verilog.py --lib build/lib/cordial_tt_27C.lib --out build/verilog/cordial.v

# after a change that moves a view: copy the built views over the committed ones
commit-views: views
	cp build/lef/cordial.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/cordial.v verilog/

extract: cells
	$(SIGNOFF) extract $(CONFIG) $(CELLS) sg13g2_buf_1

BLOCK_RUN := build/block
BLOCK_RESULTS := $(BLOCK_RUN)/results/ihp-sg13g2/counter/base
BLOCK_RTL := $(wildcard block/src/*.v)
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# the ORFS flow reads the committed LEF and Liberty and the GDS in build/gds, so it comes after
# cells and views; it runs in a folder of its own and writes nothing under FLOW_HOME
block: cells
	rm -rf $(BLOCK_RUN)
	mkdir -p $(BLOCK_RUN)
	cd $(BLOCK_RUN) && TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/block/config.mk NUM_CORES=$(NUM_CORES) > flow.log 2>&1 \
		|| (tail -40 flow.log; exit 1)
	tail -22 $(BLOCK_RUN)/flow.log

# the VDDL-domain ports are the RTL inputs marked (* cordial_supply = "VDDL" *)
check-vddl:
	python3 block/check_vddl_nets.py $(BLOCK_RESULTS)/6_final.v --rtl $(BLOCK_RTL)

# the kit's models draw a warning for each ifnone path, so iverilog's output goes to a log
gls:
	mkdir -p build/gls
	iverilog -g2012 -gspecify -s cordial_counter_tb -o build/gls/cordial_counter.vvp \
		$(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v verilog/cordial.v \
		$(BLOCK_RESULTS)/6_final.v block/tb/cordial_counter_tb.v > build/gls/iverilog.log 2>&1 \
		|| (grep -v "sorry: ifnone" build/gls/iverilog.log; exit 1)
	vvp -n build/gls/cordial_counter.vvp > build/gls/sim.log
	grep "^gls:" build/gls/sim.log
	grep -q "^gls: PASS" build/gls/sim.log

# the power-down yield has corners of its own, with no Liberty (see its configuration)
signoff:
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(YIELD_CONFIG)

test: | $(VENV)
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending ($$(grep -c . signoff/pending) rows):"
	@cat signoff/pending

hot:
	@echo "make hot: ff_125C and tt_150C are not built yet (see signoff/pending)" >&2
	@exit 1
