# knit130 uses the kit's metal stack unchanged: the layer and via RC of the
# sky130hd platform, read from the flow's own installation.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
