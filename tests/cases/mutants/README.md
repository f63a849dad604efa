# Mutants of kr272__inv_1

Each case is cells/kr272/kr272__inv_1.mag with one or two edits taken from a random draw of small
edits (seed 7, 600 tries) that an earlier kinrow accepted with exit 0 while the layout it wrote
failed signoff's drc or lvs. Each sits beside the inverter's schematic under its own subckt name.
`expected` holds the exit that `kinrow retarget` must give; scripts/mutant_cases.sh runs them in
`make styles`, and a repaired output (exit 0) is judged by the same signoff run as the style cases.
A case whose exit differs fails `make styles` unless signoff/pending lists it as
`kinrow:mutant:CASE` with its reason.

| case | edit | exit | what stops or repairs it |
| --- | --- | --- | --- |
| kr272__no_endcap | poly rect 155 497 185 523 (the pMOS endcap) deleted | 1 | KR-0219: the gate has no poly past its top end |
| kr272__met1_sliver | metal1 rect 144 123 155 157 added, 0.055 um wide | 0 | a lone met1 piece is grown to m1.1 and m1.6 |
| kr272__li_neck | locali rect 230 317 247 351 deleted, leaving an li1 neck of 0.085 um | 0 | the contact's li1 pad keeps li.5 on both sides of one axis, which fills the neck |
| kr272__poly_on_contacts | poly rects 110 123 144 157 and 230 123 247 157 added over the nMOS contacts | 1 | KR-0218: poly overlaps an ndiffc tile |
| kr272__gate_stub | poly rect 144 385 155 419 added beside the pMOS gate | 1 | KR-0218: poly overlaps pdiff |
| kr272__ndiff_in_prow | ndiff rect 98 317 110 351 added over pdiff, locali rect 180 317 196 351 deleted | 1 | KR-0218: ndiff and pdiff overlap |

Other test inputs here: ndiff_alone_in_prow.mag (an ndiff rect alone in the pMOS row, KR-0725)
and garbled_target.spice (a target schematic with a device line cut off), both used by the unit
tests, and small.mag and report.json, inputs of the tests of scripts/mutants.py.
