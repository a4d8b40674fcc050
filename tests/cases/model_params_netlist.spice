* Netlist stand-in for the threshold circuit's checks

.subckt sq_dacdrv bp r g vref vcm avdd avss units=1
.ends sq_dacdrv

.subckt sq_comparator inp inn ck en outp outn avdd avss
.ends sq_comparator
