# kinrow retargeter

Kinrow moves SKY130 standard cells drawn in Magic on the 2.72 um source row (kr272, with
sky130_fd_sc_hd-style rails) onto a 4.08 um 12-track row (kr408) with wider, faster devices. The
`kinrow` tool (C++17) reads a source .mag, compacts it along x and then y under the kit's rules,
grows the device widths to fill the taller row, and writes GDS and .mag from its own geometry core.
The rest of the project turns that output into a cell library and signs it off.

## Building and testing

On a fresh machine, from the project's root:

```
make        # builds kinrow and the kr408 library (layouts, LEF, target schematics)
make test   # unit tests, a rebuild from source, the .mag/GDS XOR, characterisation, the routed block, both signoff runs and the style cases
```

`.ci/run` installs the Debian packages that the build uses (cmake, g++, ccache, libboost-graph-dev,
libtomlplusplus-dev, libcli11-dev, libgtest-dev) and runs `make test`, which it holds to the
specification's 60 minutes with `timeout`. A run still going then is stopped and fails with a
message that names the limit. `make bench` prints the retarget time of every cell, of the whole
library and of every style case with its constraint count. `make views` copies the rebuilt LEF,
target schematics, Liberty and Verilog over the committed ones in views/kr408/.

`make mutants SEED=7 COUNT=600` draws COUNT random edits of cells/kr272/kr272__inv_1.mag, each of
one to three body lines deleted, duplicated, garbled or cut off. Every distinct source is retargeted
as a cell of its own, and one signoff run judges drc and lvs on every output that kinrow accepted.
The target prints how many sources kinrow accepted, refused (exit 1 or 2), stopped by its own count
or crashed on, and each accepted output that fails, and writes the same to build/mutants/score.md.
No retarget is stopped by time. A retarget that kinrow ends at one of its own pass counts (KR-0804
or KR-0813, exit 2) is counted apart from the other refusals, as stopped by its count, and listed
with its message. The count is a score and not a gate, so `make test` leaves it out, but the target
fails when the score cannot be computed.

Every step of `make test` ends with a line that gives its wall time and its CPU time (user and
system, with all the processes it waited for). For a parallel step, the CPU time over two is about
what the step takes on 2 cores.

The tool is compiled through ccache when ccache is installed. The cache stays in ccache's usual
place outside the project (`$HOME/.cache/ccache`, unless `CCACHE_DIR` or ccache's configuration
names another), and the Makefile sets `CCACHE_BASEDIR` to the project's root, so that paths are
hashed relative to it. The unit tests name their files relative to the root for the same reason.
A copy of the project in another folder therefore finds its objects in the cache. The signoff
command passes its environment, HOME included, to a fault's build, so the copy in which it plants
the dropped-spacing fault compiles src/rules/sky130.cpp and takes the other 37 objects from the
cache.

The project also needs these tools, which it does not install: Magic, netgen, KLayout, ngspice,
Icarus Verilog, OpenROAD with OpenSTA and the flow scripts' sky130hd platform under `$FLOW_HOME`
(its technology LEF, tracks and RC rules), the sky130A kit under `$PDK_ROOT`, and `signoff`.
Sign-off is the `signoff` command on the machine (`signoff help`), configured by
signoff/kr408.toml and signoff/kr272.toml. Only a run whose last line is SIGNOFF PASS is signed
off. Until every item of the specification is built, the kr408 run ends in SIGNOFF OPEN, and
signoff/pending lists each open item with its reason.

## Rows

The templates/ folder holds one TOML file per row, with every fixed height of the row and the
keep-out of each layer from the cell outline (the edge contract). The tool prints the template it
used at the top of each report, and refuses a target template whose keep-outs add up to less than a
spacing rule between two layers, so that cells abut in any flip.

| item | kr272 (source) | kr408 (target) |
| --- | --- | --- |
| row height | 2.72 um | 4.08 um (12 tracks of 0.34 um) |
| site | unithd, 0.46 um | kr408site, 0.46 um (views/kr408/lef/kr408_site.lef) |
| nMOS | nfet_01v8, diff y 0.235 to 0.885 | nfet_01v8_lvt, diff y 0.235 to 1.495 |
| pMOS | pfet_01v8_hvt, diff y 1.485 to 2.485 | pfet_01v8, diff y 2.345 to 3.845 |
| n-well | y 1.305 to 2.91 | y 2.00 to 4.27 |
| npc | strip y 0.975 to 1.345 (the kit's) | core band y 1.585 to 2.255, and a bump per cut outside it |

Pins are li1 squares of 0.17 um centred on x = 0.23 + 0.46 i and y = 0.17 + 0.34 j. Every shape
keeps its layer's keep-out from the outline: diff and tap 0.135 um, poly 0.105, licon 0.10, li1
0.085, mcon 0.095, met1 0.07 and npc bumps 0.135. licon keeps more than half of licon.2 because a poly cut and a
neighbour's p-diffusion need 0.235 um (licon.9 and psdm.5a).

npc is drawn as the kit draws it. Every cell with a poly cut carries the target row's core band
across its full width (y 1.585 to 2.255 on kr408), which meets a neighbour's core in any flip, and
every diff and tap cut keeps 0.09 um from it (licon.13). A poly cut drawn inside the source row's
strip (y 0.975 to 1.345, the kit's) sits 0.1 um inside the core (licon.15); a cut that cannot is
named (KR-0811). A poly cut anywhere else carries a bump: a shape of both passes that encloses the
cut by 0.1 um and keeps 0.09 um from every gate (npc.4) and every diff and tap cut (licon.13). A
bump whose npc came within 0.27 um of the strip in the source reaches into the core; any other
keeps npc.2 (0.27 um) from it. Two bumps that are under 0.27 um apart along both x and y are
joined, as Magic's bridge joins them in the source, and any other two keep npc.2 along one axis.
Bumps keep 0.135 um, half of npc.2, from the left and right outline; the core keeps none. The
cell's npc is the core and the bumps, bridged at close corners and closed over every gap under
0.27 um. Where the joined npc of two poly cuts (Magic's bridge between the npc it grows around
them, or the cell's own join of their bumps) reaches a place that breaks npc.1, npc.2, npc.4 or
licon.13, the y pass runs again with that pair held npc.2 + licon.15 apart along y. A place that no
bridge reaches is laid to every joined pair within 0.135 um of it. If that pass cannot hold, the
pairs are let go and the check below names the fault. The contact fill keeps
licon.13 from it, and the finished cell's npc, together with the
npc that Magic grows around its cuts, must meet npc.1, npc.2, npc.4, licon.13 and the keep-out
(KR-0812). The .mag carries it as MASKHINTS_NPC. The kr408 core keeps 0.09 um from both diff
bands, and a template whose core comes nearer or is too short to hold a cut is refused. The
reader ignores a source's own npc.

We read the specification's "L is at least 0.35 um for the lvt type" as the kit's poly.1b rule,
which binds pfet_01v8_lvt, and no kr408 cell uses that device. nfet_01v8_lvt has model bins and
rules from L = 0.15 um and from W = 0.42 um only, so every kr408 nMOS is at least 0.42 um wide and
the 0.36 um minimum under areaid.standardc applies to nfet_01v8 on the source row. Please correct
us if the users meant otherwise.

## The kinrow command

| command | reads | writes |
| --- | --- | --- |
| `kinrow size --source S --cell C --from T1 --to T2 [--sizing F] -o OUT` | source schematic, both templates, optional sizing table | target schematic |
| `kinrow retarget --source M --cell C --from T1 --to T2 --schematic S -o DIR` | source .mag, both templates, target schematic | C.gds, C.mag, C.report |
| `kinrow cells --to T -o DIR` | target template | tap_1, fill_1 and fill_2 (GDS and .mag) |

| exit code | meaning |
| --- | --- |
| 0 | success |
| 1 | bad input: the message names the file, the line and the shape |
| 2 | the constraints cannot hold (the rules on the cycle are named), or a pass merged or split a net |

Every message has a number, listed in doc/messages.md. A failed run writes no output file.

`kinrow size` scales each device width by the ratio of the target band to the source band for its
type (1.94 for nMOS, 1.50 for pMOS), rounds down to the 5 nm grid and clamps to the band and the
model's minimum. A cell may override a device's width and length in cells/kr272/CELL.sizing. The
target schematic keeps the source's device names. The schematic reader takes nfet_01v8,
nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt and pfet_01v8_lvt of sky130_fd_pr, and reads
special_nfet_01v8 and special_pfet_01v8_hvt, which the kit's own netlists give devices that Magic
draws as scnfet and scpfethvt, as nfet_01v8 and pfet_01v8_hvt.

`kinrow retarget` matches the layout's devices to the target schematic by circuit structure, so an
internal net may be unlabelled in the layout and named freely in the schematic. Ports and labelled
nets match by name. Rules are judged between merged polygons, pairs of shapes are found by a sweep
along each pass, and every grown source, drain and tap diffusion is filled with licon at the kit's
pitch under its li1 strap. The report gives the constraint count per shape and what the fill added
and dropped. A gate drawn against an edge of its source band stays on that edge of the target band,
and any other gate floats inside its band.

kinrow bounds its passes by count and never by time. The x pass adds at most three sites for a pin
that finds no track (then KR-0813), and the y pass runs at most six times for area rules and npc
joins (then KR-0804). The report gives the passes that a cell took and the pairs held apart.

kinrow stops rather than write a layout that differs from what it was asked to draw. A source that
Magic would read otherwise is bad input (exit 1, with file and line): overlapping tiles of two
materials, a gate without an endcap or with diffusion along only part of a side, port numbers that
are not one positive number per name or not the schematic's pins in order, diffusion in the other
type's row. After each pass and after the contact fill, the devices are recognised again and
compared with the target schematic, and every merged polygon is held to its layer's width and area
and every cut to its enclosures; a miss exits 2 naming the device or the shapes. doc/messages.md
lists every message.

## Source cells

Source cells are drawn in Magic on the kr272 template in the style of the kit's own cells, each
beside a schematic written from its function (cells/kr272/). tests/cases/styles/ holds more such
cells, with a README that says which drawing feature each one holds. `make styles`, which `make
test` runs, retargets every one of them and has signoff judge both rows (drc, lvs and original on
each, and abutment of the kr408 cells with each other in every flip), and streams each retargeted
.mag through Magic to compare it with kinrow's GDS. A case that fails stays in and is listed in
signoff/pending. `make styles` also runs the fixed list
of inverter mutants in tests/cases/mutants/ (scripts/mutant_cases.sh): each must give the exit its
list states, and a mutant that kinrow repairs is judged by signoff with the style cases. The reader accepts one nMOS row and one pMOS row, vertical gates, and no
device across the n-well edge. Every shape keeps half its layer's spacing from the outline, so
cells abut in any flip. A pin is a 0.17 um li1 square labelled as a port.

## Delay against the source row

The compare bench (benches/compare/) measures every kr408 cell beside its kr272 source on the
netlists that `signoff extract` writes. `make extracted` has signoff extract the kr272 cells, the
kr408 cells and the kit's sky130_fd_sc_hd__inv_1, and signoff runs the bench at tt_025C_1v80 and
ss_100C_1v60 as a [[bench]] of signoff/kr408.toml, in one ngspice process per corner. Each cell
is driven from a 50 ps ramp through the extracted kit inv_1, so that a larger input capacitance
slows its own input, into 5 fF and into four copies of its row's inv_1. The arc of each cell
(driven input, output, and the level of every other input) is in benches/compare/arcs.toml. A
C-element's other input moves to the driven input's next level 1 ns before the driven edge, so
that the output switches on that edge. The transient runs to 8 ns with a largest step of 1 ps.

The bench prints the rise and fall delays at 50% of the supply, the input slew, the area from the
LEF, the energy drawn from the cell's supply over one rise and one fall into 5 fF, and two ratios
of kr408 over kr272: `ratio_CELL` at 5 fF, which is the specification's row (at most 1.0), and
`ratio_fo4_CELL`. A ratio is the larger of the rise and fall ratios. For inv_1 the same figures
are printed for the kit's cell, with `ratio_kit_inv_1`. A cell that misses stays in signoff/pending
with its ratio.

One corner's run of the bench, signoff's extraction of the cells included, took 34 to 52 s of CPU
time in five runs of `signoff sim signoff/kr408.toml compare` on the 8-core development machine
(three at tt_025C_1v80, two at ss_100C_1v60). Its budget is 2 CPU-minutes a
corner, and the [[bench]] sets `minutes = 8`, four times that, so that a busy 2-core machine stays
inside signoff's time-out.

tests/compare/second_simulation.py, a step of `make test`, checks the bench's kr408 inv_1 delays,
input slew and energy at tt_025C_1v80 against a separately written ngspice deck whose waveforms
are measured in Python, within 3%, and the three inv_1 areas against their site counts.
`scripts/results.py --commit C` writes doc/results.md from the logs of the last kr408 signoff run.

## Liberty and Verilog

`make characterise` writes the kr408 Liberty files for tt_025C_1v80 and ss_100C_1v60 (the
specification's corners, read from signoff/kr408.limits.toml) into build/views/kr408/lib/, and the
Verilog models into build/views/kr408/verilog/. char/characterise.py runs one ngspice process per
cell and corner, at most `nproc` at once, on the netlists that `signoff extract` writes, with the
kit's combined models. Each process runs all of its cell's transients from one `.control` block
and the script reads the waveforms that ngspice writes. Every transient carries its stop time and
a largest step of at most 10 ps, so the deck bounds the process's length, and the script refuses a
plan that lacks either. No ngspice run is stopped by time, and a run that fails, prints an error or
writes a value the script cannot read stops the step with no Liberty written. char/kr408.toml lists
the cells, their functions and their load index. The step prints its wall time and the CPU time
of its ngspice processes for each corner.

| figure | how it is measured |
| --- | --- |
| input drive | a linear ramp from an ideal source; the slew index is its 20% to 80% time |
| delay, slew | input 50% to output 50%; output 20% to 80%; 5 x 5 tables of slew (10 ps to 1.5 ns) by load |
| side state | every state of the other inputs that makes the edge, and for enable and disable arcs both starts below; the slowest per table entry |
| internal energy | supply energy from the start of the input ramp until the output has settled, less leakage over that time, and less C V^2 of the load on a rising output |
| pin capacitance | charge into the pin from the start of its ramp until the output has settled, over the supply, averaged over every state and edge at the lightest load and sharpest slew |
| leakage | DC power from every source, inputs included, for each input state; the cell's figure is the mean |
| three-state capacitance | charge from a source that sweeps the output 0 to 1.8 V and back in every state that leaves it undriven |
| disable delay | input 50% to where the current that holds the output at half the supply falls to 10% of its value |

The C-elements are three-state in Liberty, as the plan asks. ce2_1 has function `!A` with
three_state `A^B`, and cgce2_1 has three_state `!CK | CKN | (A^B)`. An output that is enabled
starts at the rail it leaves, held there by a switch that opens 20 ps before the input moves, and a
disabled output is held at half the supply. Every enable and disable edge is measured from two
starts, and each table entry keeps the slower, with the output slew and energy of the same run.

- From the input sequence. The cell first drives the output to the rail and is then brought to the
  edge's side state one input at a time, so that its inner nodes hold what a Muller cycle leaves.
  The last input reaches the side state about 1.5 ns plus 40 ns per pF of load before the edge. A
  CK edge that follows a data change more closely can be slower than the CK tables.
- From the standing state. The edge runs in a transient of its own whose operating point at t = 0
  is the side state with the output held, so that the inner nodes of the stacks start at the level
  that they drift to while the cell waits there.

In a free cycle the other input's edge kicks the held output past the rail, and neither the energy
of that overshoot nor the later output edge that it causes is in the tables. CK and CKN switch
together and are declared a legal pair in signoff/kr408.toml, so the CKN arcs carry the CK tables.
A disable arc has no output slew, and its delay depends only on the input slew. Energy of inputs
that move without moving the output is not characterised.

char/verilog.py writes one model per cell (views/kr408/verilog/CELL.v), whose logic is Liberty's
function and three_state and whose specify delays are entries of the typical corner's tables, and
the simulation view kr408_sim.v. In the simulation view each C-element is a sequential UDP that
keeps its last driven value while its inputs differ, because a model that drives z makes every
waiting stage of a Muller pipeline read x. `make views` copies the Liberty and Verilog files over
the committed ones, and signoff's rebuilt check holds them equal. tests/char/second_simulation.py,
a step of `make test`, compares the inv_1 delays and energies, the ce2_1 enable energy, one
disable delay and the three-state capacitance at one table point with separately written ngspice
decks. Of the characteriser's code it shares char/spice.py, which reads subcircuit ports and
ngspice logs and says when a run failed.

The standing bench (benches/standing/, a [[bench]] of signoff/kr408.toml) re-simulates enable and
disable points of the committed Liberty at both corners from the standing state alone, with the
output held as above. Its row, `standing_state_arcs`, takes the worst table error over what the
specification allows (5% of the simulated delay or 2 ps, the larger), which must be at most 1. Its
points (benches/standing/points.toml) are ones at which the standing state is the slower start or
both starts agree, because elsewhere the table keeps the figure of the input sequence.

## Routed block

`make block` places and routes every kr408 row cell in one OpenROAD block, in build/block, in a few
seconds; `make test` runs it after characterisation, with the rebuilt Liberty, and prints its time.
block/kr408_block.v is a two-phase Muller pipeline: four ce2_1 stages and one cgce2_1 stage, forward
wires straight from stage to stage and one inv_1 on each acknowledge wire, so the stages hold the
pipeline's state at alternating polarity. That holds on the simulation view only. On the extracted
cells the block fails at tt_025C_1v80: stage0's rising output is cut off by its own acknowledge
before it reaches the rail, stays between the rails because the C-elements have no keeper, and the
pipeline then sends tokens that it was never given. CK enables the last stage through buf_2 and
inv_1, inv_4 drives ack_out and buf_2 drives req_out. A data edge that reaches A or B too close to
CK falling can leave Y between the rails, and the Liberty holds no constraint between the data pins
and CK, so STA does not check it. Each transition of req_in is a token; the producer may send the
next one when ack_out equals req_in, and the consumer acknowledges by setting ack_in to the
opposite of req_out.

block/flow.tcl floorplans five rows of kr408site with the kit's routing tracks, places kr408__tap_1
every 14 um in each row with alternate rows offset (the kit's LU.2 and LU.3 ask for a tap within
15 um of every diffusion), draws met1 rails on the rows and 1.6 um met4 stripes that are the
block's supply pins, places, routes on met1 to met3 (global and detailed), fills with fill_1 and
fill_2, and writes the database, DEF and netlist. OpenROAD extracts the parasitics with the
sky130hd platform's RC rules, and block/sta.tcl times the block in OpenSTA at tt_025C_1v80 and
ss_100C_1v60 with the constraints in block/kr408_block.sdc. block/merge_gds.py streams the DEF to
GDS with KLayout and takes each cell from its own GDS, with every port labelled on metal in the top
cell. OpenSTA cuts each loop that an acknowledge wire closes at the stage's B pin, so the forward
arcs stay timed, and its worst path at both corners starts at the falling CK edge and passes the
clock-gated stage's three-state disable arc to req_out. scripts/block_report.py reads the block's
report, fails on a missing section or a line it cannot parse, and checks that the placed cells'
areas (from the DEF and our LEF) over the printed utilisation give the core area. It also reads
OpenSTA's check_setup and fails on a port without a delay or an unconstrained endpoint other than
the supplies. That is our own check of the block's constraints, which no row of the specification
asks for. What signoff judges of a library's block is its routed check, which holds the block's GDS
to the kit's DRC and LVS. doc/results.md gives the block's figures.

Simulate with views/kr408/verilog/kr408_sim.v. It keeps a held level at the rail for ever. A cell
keeps it only until leakage moves it, and a transition that an input change cuts short stays
between the rails. The per-cell models drive z while a C-element holds, as Liberty says, so every
waiting stage of a pipeline reads x with them. block/tb_pipeline.v runs the pipeline on the
simulation view (`scripts/block_sim.sh NETLIST`), on the source netlist in the unit tests and on
the routed netlist in `make block`. The block has no reset. Its C-elements can power up between
the rails, where the next stage draws static current, and stay there while their inputs differ.
The bench forces the five acknowledge wires for a few ns to the levels of an empty pipeline and
then releases them, as a stand-in for a reset that the block does not have.

## Folders

| folder | contents |
| --- | --- |
| src/ | kinrow: geometry, io (readers and writers), rules, template, size, compact, cells, tool |
| templates/ | kr272.toml, kr408.toml |
| cells/kr272/ | source layouts and schematics |
| cells/kr408/ | schematics of the tap and fill cells |
| views/kr408/ | committed LEF, Liberty, Verilog and target schematics, generated and held equal to the rebuilt ones |
| char/ | the characteriser, its cell list, the Verilog generator, and the Liberty reader and SPICE helpers (subcircuit ports, ngspice runs and their logs) that the benches and the second simulation use too |
| signoff/ | signoff configurations, the locked limits and the pending list |
| tests/ | unit tests, test cases, fixtures, the XOR check, the mutant score's tests and the planted faults |
| benches/ | the compare and standing benches |
| block/ | the routed block's netlist, constraints, OpenROAD and OpenSTA scripts, GDS merge and pipeline testbench |
| doc/ | design review, messages, results |
