# Kit-ordered SPICE netlist of the synthesised logic
set platform $::env(FLOW_HOME)/platforms/sky130hd
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty ../build/logic/tt.lib
read_verilog ../build/logic/harvest_ctrl_gates.v
link_design harvest_ctrl

add_global_connection -net VPWR -pin_pattern {^VPWR$|^VPB$} -power
add_global_connection -net VGND -pin_pattern {^VGND$|^VNB$} -ground
global_connect

write_cdl -masters $kit/cdl/sky130_fd_sc_hd.cdl ../build/logic/harvest_ctrl_gates.cdl
exit
