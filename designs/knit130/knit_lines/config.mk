# knit_lines on the knit130 platform (ORFS design config)
export DESIGN_NAME = knit_lines
export PLATFORM = knit130
export DESIGN_HOME := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(DESIGN_HOME)knit_lines.v
export SDC_FILE = $(DESIGN_HOME)constraint.sdc

# die and core in um; core y on whole 2.04 um rows
export DIE_AREA = 0 0 70 70.38
export CORE_AREA = 5.52 6.12 64.4 63.24
export PLACE_DENSITY = 0.45
