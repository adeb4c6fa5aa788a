export DESIGN_NAME = cordial_counter
export DESIGN_NICKNAME = counter
export PLATFORM = ihp-sg13g2

BLOCK_HOME := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_HOME := $(abspath $(BLOCK_HOME)/..)

export VERILOG_FILES = $(BLOCK_HOME)/src/cordial_counter.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc

# CORDIAL views
CORDIAL_CELLS := $(shell python3 $(PROJECT_HOME)/layout/cell_table.py)
ifeq ($(CORDIAL_CELLS),)
$(error the cell table cells/table.txt cannot be read, see the line above)
endif
export ADDITIONAL_LEFS = $(PROJECT_HOME)/lef/cordial.lef
export ADDITIONAL_TYP_LIBS = $(PROJECT_HOME)/lib/cordial_tt_27C.lib
export ADDITIONAL_GDS = $(foreach cell,$(CORDIAL_CELLS),$(PROJECT_HOME)/build/gds/$(cell).gds)

# VDDL-domain inputs reach the converters unbuffered (design review DR1)
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/dont_touch.tcl

# five rows, with the converter segment in the top one
export DIE_AREA = 0 0 105.6 26.46
export CORE_AREA = 4.8 3.78 100.8 22.68
export CORDIAL_SEGMENT = lc_d0 lc_d1 lc_d2 lc_d3 lc_load lc_en tie_present lc_present
export POST_FLOORPLAN_TCL = $(BLOCK_HOME)/floorplan.tcl
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# grid
export PDN_TCL = $(BLOCK_HOME)/pdn.tcl
export POST_PDN_TCL = $(BLOCK_HOME)/vddl_strap.tcl

# kit decap cells break rule M1.b, so the rows are filled with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
