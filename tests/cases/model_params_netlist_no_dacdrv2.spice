* Netlist stand-in that lacks the drivers of groups 2 and 1

.subckt sq_dacdrv256 bp r g vref vcm avdd avss
.ends sq_dacdrv256

.subckt sq_dacdrv128 bp r g vref vcm avdd avss
.ends sq_dacdrv128

.subckt sq_dacdrv64 bp r g vref vcm avdd avss
.ends sq_dacdrv64

.subckt sq_dacdrv32 bp r g vref vcm avdd avss
.ends sq_dacdrv32

.subckt sq_dacdrv16 bp r g vref vcm avdd avss
.ends sq_dacdrv16

.subckt sq_dacdrv8 bp r g vref vcm avdd avss
.ends sq_dacdrv8

.subckt sq_dacdrv4 bp r g vref vcm avdd avss
.ends sq_dacdrv4

.subckt sq_comparator inp inn ck en outp outn avdd avss
.ends sq_comparator
