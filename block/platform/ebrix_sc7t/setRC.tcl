# the kit's metal stack is sky130hd's, so ORFS's layer and via figures for it serve as they are
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
