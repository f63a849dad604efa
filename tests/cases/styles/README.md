# Style cases

These are source cells drawn in Magic on the kr272 template in the style of the kit's own cells.
Each .mag sits beside a schematic written from the cell's function, which gives internal nets
names of its own, and each .mag was drawn by the Magic commands in draw/ (run from this folder
with `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
draw/kr272__NAME.tcl`).

| case | function | features |
| --- | --- | --- |
| kr272__nand2_shared | Y = !(A & B) | both pMOS fingers on one diffusion that fills the pMOS band, one licon column per strip; series nMOS on one diffusion with the middle node uncontacted; straight field poly |
| kr272__buf_neck | X = A | first nMOS diffusion narrower at the gate than at its contacts, each jog 0.075 um from the endcap; second inverter contacted on diffusion narrower than its channel, starting 0.25 um from the gate because poly.7 forbids it closer |
| kr272__nor2_offset | Y = !(A \| B) | licon columns off centre in their strips; series pMOS middle node unlabelled |
| kr272__aoi21_bent | Y = !((A1 & A2) \| B1) | A2's field poly steps 0.14 um between the rows; B1's nMOS endcap widens into a foot; poly pads with polycont and li1 for every input |
| kr272__and2_cross | X = A & B | NAND2 then an inverter; the NAND output li1 crosses the VPWR column between the two NAND pMOS gates, 0.17 um below the strap over that column's single licon; series nMOS on one diffusion with the middle node uncontacted |
| kr272__inv2_fingers | Y = !A | two fingers per type on one diffusion each (source, gate, shared drain, gate, source); both gates on one poly pad; drain strap joins the rows; licon in columns of two and three |
| kr272__oai21_pads | Y = !((A1 \| A2) & B1) | a poly pad between the rows for each input, at three heights; output li1 is an L that rises from the nMOS drain over the uncontacted foot of a VPWR column and turns to the pMOS drain; A1's pMOS endcap bends into a foot wider than the gate |
| kr272__mux2i_ell | Y = !(S ? A1 : A0) | two tri-state branches and an S inverter, 10 devices; the S field poly bends between the rows under the Y strap; S and S_N li1 are L-shaped, S_N running in the pMOS row under a VPWR contact and over the Y contact; series devices share their diffusion |
| kr272__nand2_stagger | Y = !(A & B) | two licon columns of two in the shared pMOS drain, 0.385 um apart under one li1 block, the right one 0.265 um lower; once compacted to licon.2 apart, columns that overlap in part are read back by Magic as one contact area that comes too close to their end cuts; li1 arms leave the block at the lower row on both sides |
| kr272__nand3_high | Y = !(A & B & C) | series nMOS on one diffusion with both middle nodes uncontacted; C's field poly turns right under the Y strap and up beside the pMOS diffusion, where its cut sits at y 2.125 um, inside the pMOS band |
| kr272__latch_stack | Q follows D while CLK is high and holds while it is low | clocked-inverter latch behind a two-inverter clock buffer (CLK to CLK_N to CLK_B), 14 devices; poly cuts at three heights (y 0.845, 1.185 and 1.525 um), so that CLK_B runs low under the D pad and CLK_N high over it; the second clock inverter's gate is a poly bar under the CLK_B strap; CLK_N's field poly steps down under MN from the input stage's pMOS gate to the feedback stage's nMOS gate, and CLK_B's li1 crosses the step; MN's li1 runs over both feedback clock gates and rises through the uncontacted series nodes |
| kr272__mux2_low | X = S ? A1 : A0 | two tri-state branches into M with their select devices next to M, an S inverter, and an output inverter of its own wider diffusion, 12 devices; the X strap fills the output drain, so M's gate bends back over the drain into the gap and is cut there beside the n-diffusion at y 0.615 um, inside the nMOS band; S_N's field poly rises under M from the A0 branch's nMOS gate to the A1 branch's pMOS gate, and S's li1 crosses it on the way down to the A1 branch's nMOS gate |
| kr272__and2_low | X = A & B | a NOR2 of the two inputs' inverters, 8 devices on three diffusions; B_N's NOR gate turns right between the rows over the NOR's VGND source and comes down into the gap before B's inverter, where it is cut low beside the n-diffusion (y 0.365 to 0.535 um, 0.19 um from the diffusion on both sides), so the npc grown around the cut ends 0.34 um below the strip; the cut's li1 runs straight into the B_N drain strap; X steps from the NOR's nMOS middle over the uncontacted series node to its pMOS drain |
| kr272__latch_reset | Q follows D while GATE is high and holds while it is low; RESET_B low forces Q low | clocked-inverter latch behind a two-inverter clock buffer, 16 devices; both pull-down stacks stand on one RESET_B nMOS through a shared FOOT node, and a RESET_B pMOS pulls MEM high; D's cut sits 0.19 um above D's 0.45 um diffusion at y 0.875 um, and CLK_B's cut, 0.405 um to its right, sits 0.19 um above the 0.36 um diffusion past the jog at y 0.785 um, so their npc is bridged side by side; RESET_B's cut is bent left of its gate at y 0.895 um, with the FOOT contact between its gate and D's; on kr408 D's cut rises with its wider gate, and unless the pair is held apart the bridge dips to 0.051 um from D's gate (npc.4); FOOT and RESET_B cross MEM in met1 |
