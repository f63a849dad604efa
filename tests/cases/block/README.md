# Routed block sample

These are test inputs of tests/block/test_block_report.py. report.txt and placed.def were written on
2026-12-20 by block/flow.tcl, block/sta.tcl and scripts/block.sh, which build this project's kr408 block
(a Muller pipeline of kr408 cells on five kr408 rows). The files in lef/ are the LEF views of the six
cells that the block places, copied from the project's build (scripts/lef.tcl writes them). Their SIZE
lines give the cell areas that the test sums.

The failing cases are edits of these files that the test makes in memory, so no other copy is kept here.
