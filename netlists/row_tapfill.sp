* row_tapfill -- the row test structures of the tap and fill LVS (verify/lvs_row.py).
* Schematic written apart from the layout. Every such row holds one uts_tiehi and one uts_tielo between taps
* and fills, e.g. uts_tap | uts_fill1 | uts_tiehi | uts_fill2 | uts_tielo | uts_fill4 |
* uts_fill8 | uts_tap. The taps and fills have no devices: what they must do shows in
* the ties' terminals. Both ties' sources sit on the rails the fills carry through, the
* PMOS bulks on the one NWell, which the row ties to VDD, the NMOS bulks on the
* substrate, which the row ties to VSS; VDD and VSS are two nets.
* The tie subckts are the cells' own schematics (netlists/uts_tiehi.sp,
* netlists/uts_tielo.sp), read together with this file.
.SUBCKT row_tapfill HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
XHI HI VDD VSS uts_tiehi
XLO LO VDD VSS uts_tielo
.ENDS row_tapfill
