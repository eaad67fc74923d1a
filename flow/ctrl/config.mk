# ctrl through the stock flow

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/ctrl/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Time at both library corners
export CORNERS = slow fast

# Size the core for the platform's TopMetal straps, not for the cells
# The straps start 13.6 um in and the stripe check needs a core over about 54 um wide.
export DIE_AREA = 0 0 105 105
export CORE_AREA = 17.5 17.5 87.5 87.5
export PLACE_DENSITY = 0.30
