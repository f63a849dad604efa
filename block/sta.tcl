# OpenSTA on the routed kr408 block at one corner, with the parasitics that OpenROAD extracted:
#   sta -no_init -exit block/sta.tcl
# with BLOCK_OUT (the flow's build folder), BLOCK_LIB (the corner's Liberty) and BLOCK_CORNER (its name).

set out $::env(BLOCK_OUT)
set corner $::env(BLOCK_CORNER)
set top kr408_block
read_liberty $::env(BLOCK_LIB)
read_verilog $out/${top}_final.v
link_design $top
read_sdc block/$top.sdc
read_spef $out/$top.spef

# The worst path, then what the constraints leave out: ports without a delay, unconstrained endpoints,
# missing clocks and the combinational loops that the Muller pipeline's acknowledge wires close.
report_checks -path_delay max -digits 3 -format full > $out/timing_$corner.txt
report_worst_slack -max -digits 3 >> $out/timing_$corner.txt
check_setup -verbose > $out/checks_$corner.txt

set report [open $out/report.txt a]
foreach {section file} [list "timing $corner" $out/timing_$corner.txt "checks $corner" $out/checks_$corner.txt] {
    set text [open $file]
    puts $report "== $section"
    puts -nonewline $report [read $text]
    close $text
}
close $report
