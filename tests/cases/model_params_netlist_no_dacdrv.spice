* Netlist stand-in without the DAC drivers

.subckt sq_comparator inp inn ck en outp outn avdd avss
.ends sq_comparator
