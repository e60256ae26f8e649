* noise_inv -- a static inverter of sizes fixed here, written for tests/test_noise.py (the noise benches'
* code run on a cell whose DC transfer curve the test computes on its own). NMOS 0.50 um,
* PMOS 1.00 um, both at the kit's 0.13 um length: about a twice-as-wide PMOS, the usual
* ratio for a switching point near VDD / 2. The kit's ngspice models are subcircuits: X lines.
.SUBCKT noise_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
.ENDS noise_inv
