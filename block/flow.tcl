# OpenROAD flow of the kr408 block: floorplan on kr408site, taps, rails and a met4 grid, placement,
# global and detailed routing, fill, extraction and the block's figures. Run from the project's root:
#   openroad -no_init -exit block/flow.tcl
# with BLOCK_OUT (build folder), BLOCK_LEF (folder of the cells' LEF) and BLOCK_LIB (typical Liberty).

set platform $::env(FLOW_HOME)/platforms/sky130hd
set out $::env(BLOCK_OUT)
set top kr408_block
file mkdir $out
set_thread_count [exec nproc]

proc section {name} {
    global out
    set report [open $out/report.txt a]
    puts $report "== $name"
    close $report
}
proc record {name command} {
    global out
    section $name
    tee -file $out/report.txt -append -quiet $command
}

# READ
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef views/kr408/lef/kr408_site.lef
foreach lef [lsort [glob $::env(BLOCK_LEF)/kr408__*.lef]] {
    read_lef $lef
}
read_liberty $::env(BLOCK_LIB)
read_verilog block/$top.v
link_design $top
read_sdc block/$top.sdc
source $platform/setRC.tcl

# FLOORPLAN
# Five rows of 4.08 um; the core is a whole number of sites and rows.
initialize_floorplan -site kr408site -die_area {0 0 33.12 28.56} -core_area {3.68 4.08 29.44 24.48}
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
tapcell -distance 14 -tapcell_master kr408__tap_1

# POWER
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 12.88 -offset 4.6
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# PLACE
global_placement -density 0.5 -skip_io
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.5
detailed_placement
check_placement -verbose
record placement {report_design_area}
write_db $out/placed.odb
write_def $out/placed.def

# ROUTE
set_routing_layers -signal met1-met3
global_route -allow_congestion
detailed_route -output_drc $out/route_drc.rpt -or_seed 1
filler_placement {kr408__fill_1 kr408__fill_2}
check_placement -verbose

# WRITE
write_db $out/$top.odb
write_def $out/$top.def
write_verilog $out/${top}_final.v

# EXTRACT AND REPORT
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/$top.spef
record wirelength {report_wire_length -detailed_route -summary}
proc floorplan_report {} {
    set block [ord::get_db_block]
    set dbu [$block getDbUnitsPerMicron]
    foreach name {die core} box [list [$block getDieArea] [$block getCoreArea]] {
        puts [format "%s %.3f %.3f %.3f %.3f" $name [expr {[$box xMin] / double($dbu)}] \
            [expr {[$box yMin] / double($dbu)}] [expr {[$box xMax] / double($dbu)}] \
            [expr {[$box yMax] / double($dbu)}]]
    }
}
record floorplan floorplan_report
