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
| KR-0215 | A channel has no source or drain diff beside it, or has diff on all four sides. |
| KR-0216 | A .mag label is on a Magic type that kinrow does not map to a layer. |
| KR-0217 | The .mag places a subcell ("use"); only flat cells are read. |
| KR-0401 | The SPICE file cannot be opened. |
| KR-0402 | A SPICE device line does not parse: terminal count, w, l, m, mult or nf. |
| KR-0403 | A SPICE width or length is off the 5 nm grid. |
| KR-0404 | A .subckt has no .ends. |
| KR-0405 | An X or M line names a model that is neither a sky130_fd_pr MOS nor a subckt of the same file. |
| KR-0406 | The named subckt is not in the SPICE file. |
| KR-0407 | A SPICE line is out of place or not read: .ends without .subckt, a mismatched .ends name, an element outside a .subckt, an element other than X, M, R or C, a dot command kinrow does not read, or a stray "+" line. |
| KR-0408 | A subckt is defined twice in one SPICE file. |
