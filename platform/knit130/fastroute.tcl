# knit130 global routing: the same metal stack and layer ranges as the kit's
# sky130hd platform, whose script is read from the flow's own installation.
source $::env(FLOW_HOME)/platforms/sky130hd/fastroute.tcl
