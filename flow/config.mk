# Seacap sequencer flow settings

export DESIGN_NAME = seacap_seq
export PLATFORM = ihp-sg13g2

# The flow synthesises rtl/seacap_seq.sv itself with read_slang. Its routed netlist is the one that
# the ngspice benches simulate. The gates that rtl/synth_seq.tcl writes serve only the Icarus bench.
export SEACAP_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(SEACAP_FLOW)/../rtl/seacap_seq.sv
export SDC_FILE = $(SEACAP_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# synthesis and port buffers
# Map for area and leave the ports unbuffered, because every path has about 3.9 us of slack and the
# sequencer's pins reach the clock generator and the READY clamp over a few micrometres. Each cell
# left out also leaves the transistor benches, where the sequencer costs half the CPU.
export ABC_AREA = 1
export DONT_BUFFER_PORTS = 1

# floorplan and placement
# Keep the utilisation low, because the platform's power grid needs a core over 54 um wide for its
# TopMetal1 straps and the sequencer fills only about 550 um2.
export CORE_UTILIZATION = 10

# Leave room between the core ring and the pins on the die edge, where the router took over
# 20 iterations to clear a spacing error between CLK and the ring's vias with the platform's margin.
export CORE_MARGIN = 22
export PLACE_DENSITY = 0.6

# clock tree
# Keep at most 8 sinks a cluster, because the Liberty fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(SEACAP_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEACAP_FLOW)/fastroute.tcl

# fill
# Decap cells are left out, because placed after detailed routing they break the rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
