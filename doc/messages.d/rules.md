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
