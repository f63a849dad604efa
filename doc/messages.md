# kinrow messages

Every message that stops `kinrow` carries a number. Messages of bad input exit 1, and those of a
constraint system that cannot hold, or of a pass that changes the nets, exit 2.

| number | meaning |
| --- | --- |
| KR-0100 | a template file cannot be opened |
| KR-0101 | a template is not valid TOML (toml++'s line and description) |
| KR-0102 | a template lacks a key or a section, which is named |
| KR-0103 | a template value has the wrong type (text for a number, a value for a section) |
| KR-0104 | a template length is off the 5 nm grid |
| KR-0105 | a template band has its top at or below its bottom |
| KR-0106 | a template names a kit other than sky130 |
| KR-0107 | a template's row height is not a whole number of track pitches |
| KR-0108 | a template length that must be positive is zero or negative, or an overhang is negative |
| KR-0109 | a template band is not a pair [low, high], or a required band is empty |
| KR-0110 | a template has a key that kinrow does not know |
| KR-0111 | a template's nmos model is not an nfet or its pmos model is not a pfet |
| KR-0112 | a template's keep-outs break the edge contract: two of them add up to less than a spacing rule between their layers, which is named |
| KR-0113 | a template's npc band comes within 0.09 um of a diff band (licon.13, npc.4), or is too short for a 0.17 um poly cut with 0.1 um of npc above and below it (licon.15) |
| KR-0201 | The .mag file cannot be opened. |
| KR-0202 | A .mag header line is missing: "magic" first, then "tech sky130A" and "magscale 1 2" before the first section. |
| KR-0203 | The .mag names a technology other than sky130A. |
| KR-0204 | The .mag has a magscale other than 1 2, so its units are not 5 nm. |
| KR-0205 | A .mag section names a Magic type that kinrow does not map to a layer. |
| KR-0206 | A .mag line does not parse (rect, label, port, property, section or header line). |
| KR-0207 | A .mag coordinate is not an integer in Magic units. |
| KR-0208 | A .mag rect has x0 >= x1 or y0 >= y1, or a label box is inverted. |
| KR-0209 | The .mag holds a non-Manhattan shape ("tri"). |
| KR-0210 | The .mag ends without "<< end >>" and is taken as truncated. |
| KR-0211 | The .mag has no FIXED_BBOX property, or its FIXED_BBOX does not hold four coordinates. |
| KR-0212 | Touching tiles of one contact type do not merge into a rectangle. |
| KR-0213 | A contact region is smaller than one 0.17 um cut. |
| KR-0214 | Touching tiles of one device type do not merge into a rectangular channel. |
| KR-0215 | A channel has no source or drain diff beside it, or has diff on all four sides (its gate poly stops inside the diffusion). |
| KR-0216 | A .mag label is on a Magic type that kinrow does not map to a layer. |
| KR-0217 | The .mag places a subcell ("use"); only flat cells are read. |
| KR-0218 | Two tiles of different materials overlap on Magic's active plane (poly over diffusion or over a diffusion contact, n over p diffusion, a tap over diffusion); Magic would paint them into one type, which kinrow does not read. Both lines are named. |
| KR-0219 | A channel has no poly past one of its ends: the gate stops at the diffusion edge without an endcap. |
| KR-0220 | A channel's source or drain side is not diffusion along its whole length, so Magic would extract another width. |
| KR-0221 | A port number is not a positive integer, two port names share one number, or one port name has two numbers. |
| KR-0301 | A GDS or .mag output file cannot be opened or written. |
| KR-0302 | A shape, label or the outline to be written to .mag lies off the 5 nm grid. |
| KR-0303 | A licon cut is marked as neither a diff, tap nor poly cut. |
| KR-0304 | The cell has no name (GDS) or no outline to write as FIXED_BBOX (.mag). |
| KR-0305 | Two shapes overlap that one Magic tile cannot hold (n and p diff, diff and tap, tap and poly, a cut on the wrong layer). |
| KR-0306 | A cut is not covered by a layer it joins, which its Magic contact type would add. |
| KR-0307 | A label is on a layer without pin and text purposes, or its text is empty or holds white space. |
| KR-0308 | A licon or mcon cut is not one 0.17 um square. |
| KR-0309 | A diff or tap shape has no doping, or the template names no Magic device type or site. |
| KR-0310 | A coordinate lies outside the 32-bit GDSII range. |
| KR-0401 | The SPICE file cannot be opened. |
| KR-0402 | A SPICE device line does not parse: terminal count, w, l, m, mult or nf. |
| KR-0403 | A SPICE width or length is off the 5 nm grid. |
| KR-0404 | A .subckt has no .ends. |
| KR-0405 | An X or M line names a model that is neither a subckt of the same file nor a MOS model that kinrow takes; the message lists the models taken. |
| KR-0406 | The named subckt is not in the SPICE file. |
| KR-0407 | A SPICE line is out of place or not read: .ends without .subckt, a mismatched .ends name, an element outside a .subckt, an element other than X, M, R or C, a dot command kinrow does not read, or a stray "+" line. |
| KR-0408 | A subckt is defined twice in one SPICE file. |
| KR-0500 | the target cell name does not start with the target template's prefix (kr408__) |
| KR-0501 | the source schematic has no subckt for the target cell (kr272__CELL for kr408__CELL) |
| KR-0502 | a source device uses a model that the source template does not use |
| KR-0503 | a sizing table cannot be opened |
| KR-0504 | a sizing table is not valid TOML (toml++'s line and description) |
| KR-0505 | a sizing table entry is not a [DEVICE] section with width and/or length, or has another key |
| KR-0506 | a sizing table names a device that is not in the source subckt |
| KR-0507 | a width override is wider than the target diff band |
| KR-0508 | a width override is under the target model's minimum width |
| KR-0509 | a sizing table value is off the 5 nm grid |
| KR-0510 | a length override is under the target model's minimum length |
| KR-0511 | the target template's minimum device width does not fit its diff band |
| KR-0512 | the target schematic cannot be written |
| KR-0701 | Two labels of different text sit on one net: the layout shorts them. |
| KR-0702 | A label lies on no shape of its layer. |
| KR-0703 | One net name labels two pieces that do not touch. |
| KR-0704 | A device has no gate shapes. |
| KR-0705 | A device lacks exactly one diffusion net on each side of its gate. |
| KR-0711 | A layout device matches no device of the target schematic that fits the rest of the circuit. |
| KR-0713 | A schematic device has no device in the layout. |
| KR-0714 | The source has no li1 or met1 rail on a row edge. |
| KR-0715 | A label needs a 0.17 um square of li1 around its centre. |
| KR-0716 | A target device is wider than its diffusion band on the target row. |
| KR-0717 | The structural match of layout and schematic did not finish within its step limit. |
| KR-0720 | A source gate is horizontal; every gate must run along y. |
| KR-0721 | A source device leaves its diffusion band. |
| KR-0722 | A source device crosses the n-well edge or sits on the wrong side of it. |
| KR-0723 | The source cell has no outline (FIXED_BBOX). |
| KR-0724 | The source outline is not a row of the source template. |
| KR-0725 | A source diffusion or tap lies in the other type's row: n diffusion or p tap above the n-well edge, p diffusion or n tap below it. |
| KR-0726 | The source's ports, in the order of their numbers, are not the target schematic's pins in order. |
| KR-0730 | The source cell lacks a supply or body port (VGND, VPWR, VPB, VNB) to carry over. |
| KR-0731 | The report cannot be written. |
| KR-0801 | The constraints of a pass cannot all hold; the rules on the positive cycle are named. Exit 2. |
| KR-0802 | A pin finds no track centre in its window. Exit 2. |
| KR-0803 | A pass merged or split a net; the shapes are named. Exit 2. |
| KR-0804 | The y pass has run its six passes and an area rule (li.6, m1.6) or an npc join still fails. Exit 2. |
| KR-0805 | A device was drawn at a size other than the target schematic's. Exit 2. |
| KR-0806 | The contact fill joined or split nets; the shape is named. Exit 2. |
| KR-0807 | After a pass or the contact fill, the devices recognised again from poly over diffusion differ from the targets: a channel that no gate made (a device the schematic does not hold), two devices in one channel, a channel that grew past its gate, a device whose gate no longer crosses its diffusion, a device at another width or length, or a device without diffusion past its gate by poly.7 or poly past its diffusion by poly.8. The device and its shapes are named. Exit 2. |
| KR-0808 | After a pass or the contact fill, a merged polygon of diff, tap, poly, li1 or met1 is narrower than its layer's width rule (Magic's width rule, Euclidean at corners); the edge, the missing area and the shapes are named. Exit 2. |
| KR-0809 | After the y pass or the contact fill, a merged li1 or met1 polygon is smaller than its area rule. Exit 2. |
| KR-0810 | After the y pass or the contact fill, a cut is not enclosed by a layer it joins as an enclosure rule asks: on every side (licon.5a, licon.8, m1.4), or on both sides of one axis (licon.5c, licon.7, licon.8a, li.5, m1.5). Exit 2. |
| KR-0811 | A cut cannot be held to the target row's npc core band: a poly cut that the source drew inside its row's strip, inside the core with 0.1 um of npc around it (licon.15), or a diff or tap cut 0.09 um clear of the core (licon.13). The cuts are held one at a time, and the first that the other rules keep out is named with its source line, with the failure it causes. Exit 2. |
| KR-0812 | The finished cell's npc (the core band and the bumps, with what Magic grows around the poly cuts) breaks npc.1, npc.2, npc.4 or licon.13, lacks the core band, or comes within the npc keep-out of the left or right outline outside the core. The fault is named with the poly cut nearest it and the gate or cut it meets. Exit 2. |
| KR-0813 | The x pass has added its three sites and a pin still finds no track centre in its window; the pin is named. Exit 2. |
| KR-0900 | A tap or fill cell was asked for with fewer than one site. |
| KR-0901 | The template's site is too narrow for the rail mcons (ct.2) or for a tap kept half of difftap.3 from both edges. |
| KR-0902 | The template's li1 or met1 rail is too thin to hold a rail mcon with its enclosure (ct.4, m1.4). |
| KR-0903 | The template leaves no room for a one-cut p-tap between the edge strip, the psdm band and the n-well (n/psdm.5b, nsdm.1, difftap.11). |
| KR-0904 | The template leaves no room for a one-cut n-tap inside the n-well and clear of the nsdm band and the edge strip (difftap.10, n/psdm.5b, psdm.1). |
| KR-0905 | The template's implant bands reach past the cell edges (bands.overhang), where the tap's opposite implants would meet them. |
| KR-0910 | `kinrow cells` cannot create its output folder. |
