Design review
=============

Each row below is a failing case found in the plan before design work began, by working concrete
cases through it with only the requirements and the plan at hand. The row gives the fix taken into
the plan and the test or run that covers it. Rows S1 to S5 come from a second reading of the plan,
in which nothing was simulated. Rows P1 to P5 come from the first look at landed work (source cells
drawn in the kit's style, random edits of a source, the tool's reports), and rows C3 to C5 from a
review of the changes that followed, with P5 and C2 added as their work landed. P6 came from
signoff's abutment check on the first buffer and C-element. Rows L1, L2, N1 and N2 come from a
third review, which measured landed work (layouts in the kit's style, the kit's own hd cells
retargeted in a scratch folder, a clean-clone CI run with an empty HOME) and changed how npc is
drawn. C1 came with the routed block. Rows T1 and T2 come from a fourth review, which measured
clean-clone CI runs on 8 and on 2 cores and changed the plan's time limits. Where the part that a
row concerns is not built yet, the row says so and the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Free left edges of the inverter's poly pad, pin and source diffusion fall to x = 0, and the
       nMOS endcap to y = 0. A mirrored neighbour or a row flipped about VGND then shorts two inputs.
     - blocker
     - Every shape keeps half its own layer's spacing from the outline on all four sides. Edges off
       the critical path are placed next to their own shape's opposite edge.
     - Unit test ``Retarget.EveryShapeKeepsHalfItsSpacingFromTheOutline``; signoff abutment on
       every kr408 cell in every pair and flip.
   * - R2
     - Each ngspice process spends 6 to 8 s loading the models, so one process per table point
       costs about 19 min of characterisation on 8 cores and over 88 min on 2.
     - blocker
     - One ngspice process per cell and corner with ``.control`` loops, scalar setup and hold,
       studies only under signoff, injection at tt only.
     - Wall and CPU time of every step, printed by ``make test``. Characterisation is not built
       yet, so its budget is not measured.
   * - R3
     - The CE3-on-X1 fault leaves every single upset tolerated and keeps <N1, N2>, so the asserted
       tables are the same as for the clean cell.
     - major
     - Line 14 of Algorithm 1 read as the paper's D2 case, the complete failing list up to pairs
       asserted, and a C-element with both inputs on one net reported as a structural fault.
     - Not built yet: the upset checker and the flip-flops.
   * - R4
     - Dropping one spacing rule lets shapes merge into one polygon, so DRC sees no spacing edge and
       only LVS fails, while the fault entry names drc.
     - major
     - An order constraint, independent of the rule table, keeps different nets 5 nm apart, and the
       nets are extracted again after each pass (a merge or split exits 2).
     - Unit tests ``Nets.AMergeIsReported``, ``Nets.ASplitIsReported`` and
       ``Retarget.CutsStayApartWithoutTheirSpacingRule``; the dropped-spacing fault
       (``fails = "drc"``). li.3 does not bind in kr408__inv_1: removing each spacing rule in turn
       changed the layout only for licon.2, so the fault drops licon.2. Its first run showed that
       two cuts of one net then merged into one 0.17 x 0.265 um licon, which the kit's deck
       accepts as a rectangle, so the order constraint now keeps every pair of cuts apart as well.
   * - R5
     - One strike on a shared inverted clock opens every master gate at once and writes D into N1
       and N2.
     - major
     - Each transmission-gate group takes its inverted clock from its own inverter, and the
       injection study strikes every net that touches diffusion.
     - Not built yet: the flip-flops and the injection study.
   * - R6
     - pfet_01v8 at L = 0.15 um leaks 730 times more than pfet_01v8_hvt, so a floating node fails
       the 1 us retention row at ss_100C_1v60.
     - major
     - The pMOS of every isolating transmission gate is drawn at L = 0.25 um through the sizing
       table, and droop is measured from the level after the clock edge.
     - Not built yet: the flip-flops and the retention bench. The sizing table's length override
       has unit tests (``tests/unit/test_size.cpp``).
   * - R7
     - The y pass constrained only different nets, so two cuts of one diffusion landed on the same
       y, and the reader expanded mcon at 0.17 spacing instead of 0.19.
     - major
     - Every non-touching pair on one layer is constrained whatever its net, and mcon squares are
       expanded at 0.19.
     - Unit test ``Retarget.TwoCutsInOneDiffusionStayApartAndInside``; the reader's expansion
       tests against Magic's output; signoff DRC and LVS on every cell.
   * - R8
     - The compare bench drove each cell from an ideal ramp, so a larger input capacitance cost the
       kr408 cell nothing.
     - minor
     - Every cell under test is driven through one extracted sky130_fd_sc_hd__inv_1, and a
       fan-out-4 ratio is printed beside the 5 fF one.
     - The compare bench (``benches/compare/``) drives every cell through the extracted kit inv_1
       and prints both ratios. In ``make test`` at the commit named in doc/results.md, the kr408
       inv_1 at tt_025C_1v80 sees a 55 ps input slew against 37 ps for its kr272 source, and its
       fan-out-4 ratio is 0.853 against 0.658 at 5 fF.
   * - R9
     - The master latch output and the Q port shared one name.
     - minor
     - The inner latch outputs are QM and QS.
     - Not built yet: the flip-flops.
   * - S1
     - A slow falling CLK edge turns the master's local inverted clocks on while the slave's nMOS
       gates still see about 0.7 V, so M1 and M2 discharge through QM and Q falls on the inactive
       edge.
     - major
     - Each gate group gets its own two-inverter clock buffer, so both phases are local. A falling
       edge with D opposite to Q is tested at the slowest tabulated CLK slew at both corners.
     - Not built yet: the flip-flops (pending row ``kinrow:review:slow_clock_fall``).
   * - S2
     - A hold time found from clock-to-Q accepts storage nodes isolated at about 1.0 V, which
       leakage then takes through the threshold well within 1 us.
     - major
     - The setup and hold bisection also requires every floating node to settle at its level, and
       retention is run once with D changing exactly at the Liberty limits.
     - Not built yet: characterisation and the flip-flops (``kinrow:review:half_written_nodes``).
   * - S3
     - A strike on the shared data node or QM drives it below ground, opens the slave's nMOS gates
       and discharges every storage node, while a bench with D opposite to the stored value cannot
       show it.
     - major
     - Every strike runs with D equal and opposite to the stored value, and each storage gate has
       its own buffer.
     - Not built yet: the flip-flops and the injection study (``kinrow:review:shared_node_strike``).
   * - S4
     - Scalar setup and hold times from one slew let STA accept data that arrives 100 ps too late
       at a 1 ns data slew.
     - major
     - Setup and hold are tables over data and clock slew, with at least the corners of the delay
       table's slew range.
     - Not built yet: char/characterise.py measures the combinational and three-state cells, and
       its setup and hold bisection comes with the flip-flops (``kinrow:review:scalar_constraints``).
   * - S5
     - The C-element's Verilog drives z when the cell holds, so a Muller pipeline simulates as x.
     - major
     - The Verilog keeps the last driven value when not driving, and Liberty keeps the three-state
       description. The pipeline netlist is simulated once.
     - The simulation view kr408_sim.v makes each C-element a UDP that holds its value, and
       tests/char/test_verilog.py simulates it in Icarus across A != B and CK = 0. The routed
       block's Muller pipeline (block/kr408_block.v) runs in block/tb_pipeline.v on the source
       netlist in the unit tests and on OpenROAD's routed netlist in ``make block``: ten tokens
       arrive in order, and no stage output or port reads x or z after the reset. The unit test
       also applies tests/faults/block_lost_token.patch, which ties one stage's acknowledge input
       to its forward input, and the bench reports the token that did not arrive. All of these
       are runs on the simulation view. On the extracted cells the block fails at tt_025C_1v80,
       because stage0's rising output is cut off by its own acknowledge before the rail and stays
       between the rails, and the pipeline then sends tokens that it was never given.
   * - P1
     - A source drawn in the kit's style (pMOS fingers on one full-band diffusion, contacts in
       columns, straight field poly, or a diffusion narrower at the gate than at its contacts) exits
       2 through poly.4 and the gate, because rules were judged between Magic's tiles and the field
       poly met a source tile of its own device.
     - blocker
     - Rules are judged between merged polygons. Pieces of one polygon are held by their edge order
       and overlap, a spacing between them applies only across a notch, and two layers that touch
       in the source get no spacing apart from poly.4. Pairs come from a sweep.
     - The eight cases of ``tests/cases/styles/`` through ``make styles`` (signoff drc, lvs and
       original on both rows); unit tests ``PairSweep.*``.
   * - P2
     - An internal net without a label and with another name in the schematic stops the tool with
       KR-0711.
     - major
     - Devices are matched to the schematic by circuit structure, with ports and labelled nets by
       name and parallel devices that only size tells apart paired by drawn width.
     - Unit tests ``DeviceMatch.*``; every style case names its internal nets apart from Magic.
   * - P3
     - A gate 0.105 um from the edge beside kr408__tap_1 was feared to break poly.6 (0.30 um).
     - none
     - No fix. Magic applies poly.6 only to a tap that butts the gate's diffusion, and a neighbour's
       tap always keeps difftap.3 from it. The edge contract leaves such butting rules out.
     - Unit test ``EdgeContract.TheButtingRuleIsLeftOut``; signoff abutment on every kr408 cell.
   * - P4
     - kr408__inv_1's grown nMOS source and drain carry two licon each, 0.73 um apart.
     - minor
     - Grown source, drain and tap diffusions are filled with licon at the kit's pitch under their
       li1 strap.
     - Unit tests ``ContactFill.*`` (a diffusion just tall enough for one more cut, and one 5 nm
       short); kr408__inv_1 now has three cuts a side on the nMOS and four on the pMOS, and passes
       every drawn check in ``signoff run signoff/kr408.toml``. Its 5 fF delay at tt_025C_1v80
       (``scripts/inverter_delay.sh`` on the netlist of ``signoff extract``) went from 22.76 ps
       falling and 44.03 ps rising before the fill to 23.03 ps and 44.70 ps after it. The
       extraction holds capacitance only, so the larger drain junctions show and the lower contact
       resistance does not.
   * - P5
     - Random edits to kr272__inv_1.mag (seed 7, 600 tries) gave 19 distinct sources that kinrow
       accepted, and 18 of the layouts it wrote failed signoff's drc or lvs: a deleted endcap, a
       0.055 um met1 sliver kept, an li1 neck, poly over the nMOS contacts making a second nMOS,
       a poly stub widening the pMOS. The tool said it succeeded every time.
     - blocker
     - The reader refuses what Magic would read otherwise: overlapping tiles of two materials on
       the active plane (KR-0218), a gate with no endcap (KR-0219), diffusion along only part of a
       gate's side (KR-0220), port numbers that are not one positive number per name (KR-0221);
       the convention check refuses diffusion in the other type's row (KR-0725) and ports that are
       not the schematic's pins in order (KR-0726), each with file and line. After the x pass, the
       y pass and the contact fill, the devices are found again from poly over diffusion and
       compared with the targets (count, W, L, poly.7, poly.8; KR-0807), every merged polygon is
       held to Magic's width rule (KR-0808) and area (KR-0809), and every cut to its enclosures
       (KR-0810). A run across a polygon keeps the layer's width, so a lone sliver grows, and a
       cut's pad keeps the larger enclosure on both sides of one axis, which fills a neck beside
       it.
     - The six edits of the issue in tests/cases/mutants/, each with the exit it must give,
       run by ``make styles`` (four exit 1; the met1 sliver and the li1 neck are repaired and pass
       signoff drc and lvs with the style cases). Unit tests ``CheckLayout.*``,
       ``NarrowPlaces.*`` and the reader's and retarget command's refusals. ``make mutants``
       is the random draw as a score (its own draw, so its counts differ from the issue's):
       ``make mutants SEED=7 COUNT=600`` gave 60 failing of 184 accepted outputs at commit
       1c3d02c, and 0 of 134 at commit 14d7b48; ``make mutants SEED=2027 COUNT=600`` at the same
       commit gave 0 of 133. The kit probe (224 hd cells, kept out of the project) retargets the same
       214 cells as before these checks.
   * - P6
     - kr408__buf_2 and kr408__ce2_1 from kr272 sources drawn with their pad cuts 0.18 um from
       the edge: the cut kept only the 0.10 um licon keep-out, so the npc that Magic grows around
       it came within 0.085 um of the outline, and signoff's abutment check failed npc.2 between
       flipped copies. Holding each cut 0.235 um from the edge passed, but widened ce2_1 from 3
       to 5 sites and cgce2_1 from 6 to 7.
     - major
     - As in the kit's cells, the kr408 template has a full-width npc core band (y 1.585 to
       2.255 um), drawn in every cell with a poly cut. A poly cut drawn inside the source row's
       strip is held 0.1 um inside the core (KR-0811 for one that cannot fit), so neighbours'
       npc merges and such a cut keeps only the licon keep-out. Since L1 and N2, a cut anywhere
       else carries a bump, which keeps 0.135 um from the outline.
     - Unit tests of the band in the template, the compactor and both writers; signoff abutment
       on every kr408 cell; ce2_1 is 3 sites and cgce2_1 6 in ``make test`` at the commit named
       in doc/results.md. Every poly cut of the five kr408 cells is drawn in the source's strip,
       and commits 60ae596 and 3296b4b, which brought the bumps, left each of their GDS files
       byte for byte as before. The contact-area ties of L1 (commit c176bc7) then lined up
       buf_2's contact columns and moved its gates by 0.06 um, at the same five sites.
   * - C1
     - Icarus Verilog on this machine stops at a trireg net ("sorry: trireg nets not supported"),
       and signoff's logic check expects a three-state output to follow the rail it is pulled to,
       so a model that holds its value fails both.
     - blocker
     - The library's Verilog drives z as Liberty says. A second, simulation view keeps the last
       value with a sequential UDP, for the block testbench and the users.
     - signoff's logic check on ce2_1 and cgce2_1 with the per-cell models; the block's pipeline
       testbench on views/kr408/verilog/kr408_sim.v, whose models use no trireg.
   * - C2
     - The 2-core column of the CI budget added up to 76 min against the 60-min limit, and a later
       CI machine may have only 2 cores.
     - blocker
     - Every ``make test`` step prints its wall time and its CPU time (user and system with all
       the processes it waited for), so the 2-core figure can be read from any log. The tool
       compiles through ccache with its cache outside the project and ``CCACHE_BASEDIR`` at the
       project's root, so the copy in which signoff plants the dropped-spacing fault compiles
       only src/rules/sky130.cpp. Studies that run many cases per process and the strikes on
       storage-gate nets only come with the studies, which are not built yet.
     - Step times in every CI log. In ``signoff run signoff/kr408.toml --only faults`` with an
       empty HOME and JOBS=3, before and after commit 1b949f8, the fault's build went from 88 s
       (all 38 objects compiled) to 5 s (37 from the cache), and the whole run from 104.7 s wall
       and 226 s CPU to 24.2 s and about 30 s. In ``.ci/run`` on a clean clone of commit 87795b7
       (8 cores, empty HOME, cold cache), the steps took, in seconds of wall and CPU time: build
       56.7 and 253.0, unit 10.7 and 22.7, library 4.6 and 4.5, xor 4.7 and 4.6, signoff-kr272
       11.2 and 25.2, signoff-kr408 (its fault build included) 25.0 and 41.4, styles 35.0 and
       62.5; 2 min 34 s in all. The CPU time, 414 s, over two puts the run at about 3.5 min on 2
       cores. Since L2 the Makefile also sets ccache's locale sloppiness, and ``make test`` prints
       ccache's hits and misses over the kr408 signoff step. In ``.ci/run`` on a clean clone of
       commit 4e3478a (8 cores, empty HOME, cold cache) the fault's build took 43 of its 44
       compiles from the cache (the patch changes one source file, src/rules/sky130.cpp), the
       faults check took 16 s, and the steps took, in seconds of wall and CPU time: build 66.4 and
       312.4, unit 10.9 and 35.2, library 10.4 and 10.4, xor 8.7 and 8.7, signoff-kr272 12.8 and
       35.2, extracted 6.0 and 18.1, compare-check 21.5 and 21.5, characterise 61.9 and 246.2,
       char-check 12.0 and 38.3, signoff-kr408 63.1 and 148.3, styles 61.9 and 114.9; 5 min 36 s
       in all. The CPU time, 989 s, over two puts it at about 8.2 min on 2 cores.
   * - C3
     - An edge contract holding poly.6 cannot be met, because the tap cell would lose its cut.
     - major
     - The keep-outs are stated per layer in each template ([keepout]), and rules that apply only
       to butting shapes stay out of the contract.
     - Unit tests ``EdgeContract.*``, including a keep-out 5 nm short. Writing that test showed
       that licon.9 + psdm.5a (0.235 um from a poly cut to p-diffusion) is not met by half of
       licon.2, so licon keeps 0.10 um from the outline on both rows.
   * - C4
     - A contact fill centred in a grown diffusion runs under another net's li1 that crosses the
       contact column and shorts the strap to it.
     - major
     - Fill candidates sit at the licon pitch from the column's own cuts and are placed after the
       y pass's solve, each checked against every shape by licon.2, licon.11, licon.13 + licon.15
       and, with its strap extension, by li.3. A candidate that does not fit is dropped and ends
       that column, and the nets are compared after the fill (KR-0806). The plan had the
       candidates as shapes of the y pass. They are not, so other shapes never move to make room
       for a cut.
     - Style case ``kr272__and2_cross`` (li1 of another net across a contact column) through
       signoff lvs and drc.
   * - C5
     - Exempting every touching poly and diffusion pair from poly.4 lets an endcap land 0.015 um from
       a widened source jog.
     - major
     - poly.4 holds from field poly to every diffusion edge, its own device's included. It is
       relieved only where the two meet diagonally across a gate corner, which Magic's corner_ok on
       the fets allows, and there the pair keeps its order in both passes.
     - Style case ``kr272__buf_neck`` (jogs 0.075 um from the endcap) through signoff drc.
   * - L1
     - The fixed npc band (y 1.585 to 2.255 um) refused every poly cut outside it: of the kit's
       229 hd cells of drive 1 and 2, 162 retargeted against 214 before the band, 57 stopped at
       KR-0811, and no flip-flop or latch retargeted. Two retargeted kit cells, o221a_1 and
       o221a_2, failed Magic's licon.2 near (1.93, 2.64) although KLayout's deck passed them.
     - blocker
     - Poly cuts anywhere, with npc drawn as the kit draws it (N2). The licon.2 failure is Magic
       reading the GDS back: it rebuilds contact areas from the cuts by growing and shrinking them
       by 0.085 um, so two cuts that overlap in part along one axis and lie under 0.175 um apart
       along the other become one area, which came 0.01 um from a third cut. Diffusion and tap
       cuts on one diffusion that overlap in part keep 0.175 um in each pass, cuts at 0.17 um
       keep their row or column, and the contact fill drops a candidate that Magic would join.
     - Style cases ``kr272__latch_stack`` (poly cuts at three heights where its clock lines cross),
       ``kr272__mux2_low`` (a cut beside the nMOS row), ``kr272__and2_low`` (a cut drawn low
       beside the nMOS row, whose bump stays npc.2 below the core), ``kr272__nand3_high`` (a cut
       over the pMOS row) and ``kr272__nand2_stagger`` (the licon.2 case) through signoff drc, lvs,
       original and abutment in ``make styles``; unit tests ``NpcBumps.*``, ``NpcFaults.*``,
       ``NpcJoins.*`` and ``ContactAreas.*``. A scratch probe, kept out of the project, ran ``kinrow
       size`` and ``kinrow retarget`` on the 278 .mag files of the kit's hd library whose names end
       in _1 or _2 at commit 5c162ed: 241 retarget and none stops at KR-0811. Of the other 37, 30
       stop at the reader's convention checks (KR-0703, 0715, 0721, 0730), 2 at the size step
       (KR-0405), 1 at KR-0801, 1 at KR-0802, and 3 latches with reset (dlrbn_1, dlrbp_1, dlrtn_1)
       at KR-0812, where the npc that joins two poly cuts comes within npc.4 of a gate and holding
       the pair apart cannot hold. dfxtp_1, dfrtp_1, dfbbn_1, dlxtp_1, dlxtn_1, edfxtp_1 and
       mux2_1 are among the 241. ``signoff run --only drc,lvs`` on the 241 with kr408__tap_1, in
       the same scratch folder, passed drc on all but tap_2 (nwell.2a and diff/tap.10 in the kit's
       tap cell retargeted) and lvs on all but lpflow_clkbufkapwr_1 (its KAPWR port has no label
       on a drawn shape). At commit 3296b4b, before the contact-area ties, the same run failed
       Magic's licon.2 on o221a_1 and o221a_2 as well. At commit 5465b50, which holds apart only
       the pair whose bridge reaches the fault, the same probe retargets 244: the three latches
       with reset hold one pair apart in a second y pass, ``signoff run --only drc,lvs`` passes on
       them and on dlrbn_2, dlxbn_2 and dlxtn_2 (whose held pairs changed), and the other 238
       wrote the same GDS as before.
   * - L2
     - In a clean-clone CI run with an empty HOME the dropped-spacing fault's build missed ccache
       on all 40 objects (304 s at -j1). A copy built with LANG set missed every entry made with
       LANG unset.
     - major
     - The Makefile exports ``CCACHE_SLOPPINESS=locale``, so ccache leaves the locale out of its
       hash. ``make test`` prints ccache's hits and misses over the kr408 signoff step, whose
       only compiles are the fault's build.
     - Two copies of the project built one after the other into an empty cache, the first with
       LANG unset and the second with LANG=C.UTF-8: with the setting the second took 42 of 42
       objects from the cache, and with the setting taken out of both copies it took 0 of 42.
       The clean-clone CI figure is in row C2.
   * - N1
     - A per-cell band with variable edges breaks abutment. A cell whose tallest nMOS is 0.81 um
       could drop its band to y 1.135 to 1.505, which leaves a 0.08 um gap to a flip-flop's band
       from 1.585 (npc.2) and a 0.02 um neck against inv_1's (npc.1), in any flip.
     - blocker
     - One fixed full-width core band in every cell with a poly cut, as every kit cell has one
       strip (y 0.975 to 1.345 on the hd row), and bumps beyond it that keep the npc keep-out
       (0.135 um, half of npc.2) from the left and right outline. The keep-out is a key of each
       template's [keepout], and the edge contract holds it against npc.2.
     - Unit tests ``EdgeContract.BumpsAtTheNpcKeepOutMeetEveryNeighbourInEveryOrderAndFlip`` (the
       core with a bump beside the outline, above the core and joined to it, abutted in both
       orders and flipped), ``EdgeContract.ABumpInsideTheNpcKeepOutBreaksNpc2AcrossTheJunction``,
       ``EdgeContract.AnNpcKeepOutFiveNanometresShortBreaksNpc2`` and
       ``NpcFaults.ABumpAtTheKeepOutPassesAndFiveNanometresShortFails``; signoff abutment on the
       style cases in ``make styles``.
   * - N2
     - The variable band cannot grow in a flip-flop. A full-width band that keeps npc.4 from every
       gate is bounded by the tallest gate of each row, and dffsnu_1's output inverter fills both
       rows, so its window is the band as it was. The kit's dfxtp_1 holds only 3 of its 14 poly
       cuts in its strip and the rest in bumps notched around gates.
     - major
     - A poly cut drawn outside the source's strip carries a bump, a shape of both passes that
       encloses it by 0.1 um (licon.15) and keeps npc.4 from gates and licon.13 from diff and tap
       cuts. A bump joined to the strip in the source reaches into the core; any other keeps
       npc.2 from it. Bumps under npc.2 apart along both axes are joined, as Magic's bridge joins
       them, and the rest keep npc.2 along one axis. The npc is bridged and closed over gaps
       under 0.27 um and written as MASKHINTS_NPC. Where the joined npc of two cuts (Magic's
       bridge or the cell's own join) breaks an npc rule, the y pass runs again with the pair whose
       bridge reaches the fault held apart along y, and lets the pairs go if it cannot. The finished cell's npc, with Magic's,
       is checked against npc.1, npc.2, npc.4, licon.13 and the keep-out (KR-0812).
     - The latch style cases ``kr272__latch_stack`` and ``kr272__latch_reset`` (a pair held apart
       in a second y pass) through signoff drc, lvs, original and abutment in ``make styles``;
       unit tests ``NpcJoins.OnlyThePairWhoseBridgeReachesTheFaultIsNamed`` and
       ``PassLimits.TheLatchWithResetHoldsOnePairApartInItsSecondYPass``; kr408__dffsnu_1 comes
       with its own issue and stands in signoff/pending.
   * - T1
     - signoff stops a bench run after 30 minutes unless the bench's ``minutes`` allows more. A
       study of 15 CPU-minutes on a 2-core CI machine that carries several processes a core can
       pass that and fail its row. Our own scripts also stopped runs by wall time (600 s for a
       characterisation process, 120 s for a mutant's retarget), which a healthy run on such a
       machine can pass.
     - major
     - Every [[bench]] sets ``minutes`` to at least four times its CPU budget. No run in our own
       code is stopped by wall time. Each ngspice deck bounds its own length with a stop time and a
       largest step on every transient (at most 10 ps in characterisation), Magic in the XOR check
       reads an empty input once its script ends, kinrow bounds its passes by count, and the ctest
       time limits are gone.
     - The kr408 signoff run. Its one bench, compare, sets ``minutes = 8`` against a budget of 2
       CPU-minutes a corner; ``signoff sim signoff/kr408.toml compare`` took 34 to 52 s of CPU
       time a corner. Unit tests of the characteriser's deck (a largest step of 10 ps passes, 10.01
       ps and a missing step or stop time are refused) and of its stop on a failed, killed,
       erroring or unparsed ngspice run with no Liberty written; unit tests
       ``PassLimits.ExtraSitesAtTheLimitAndOneShort`` and ``PassLimits.YPassesAtTheLimitAndOneShort``
       (kinrow at each count and one short); the mutant score's tests count exit 2 with KR-0804 or
       KR-0813 as stopped by its count.
   * - T2
     - .ci/run set no limit, so a Magic LEF write that hangs while it holds build/lef.lock keeps
       CI running past the specification's 60 minutes.
     - major
     - .ci/run holds ``make test`` to 60 minutes with ``timeout``, which stops make and all it
       started, kills what ignores the TERM a minute later, and fails with a message that names
       the limit.
     - Every CI run, through .ci/run's ``timeout``. The same lines with a limit of 3 s stopped a
       ``sleep 20`` (exit 124, with the message) and a command that ignores TERM (exit 137, with
       the message), and passed on exit 3 and exit 0 unchanged.
   * - A1
     - cgce2_1 A rise, ss_100C_1v60, 1.5 ns, 0.5 fF: 116.5 ps from the standing side state
       (signoff sim, 6e3a73c), table 94.9 ps.
     - major
     - Enable and disable edges also start there, and tables keep the slower.
     - Row standing_state_arcs.
