* squall-merge analog core
* Hand-written top level; decks .include it. The controller sits outside, in the bench.

.subckt sq_core vinp vinn vref vcm clk ck trk en
+ rp8 rp7 rp6 rp5 rp4 rp3 rp2 rp1 rp0 gp8 gp7 gp6 gp5 gp4 gp3 gp2 gp1 gp0
+ rn8 rn7 rn6 rn5 rn4 rn3 rn2 rn1 rn0 gn8 gn7 gn6 gn5 gn4 gn3 gn2 gn1 gn0
+ outp outn avdd avss

* samplers
xsp vinp topp trk avdd avss sq_bootstrap
xsn vinn topn trk avdd avss sq_bootstrap

* arrays, dummy unit on vcm
xap topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm avss sq_cdac
xan topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm avss sq_cdac

* bottom-plate drivers, p side
xdp8 bp8 rp8 gp8 vref vcm avdd avss sq_dacdrv256
xdp7 bp7 rp7 gp7 vref vcm avdd avss sq_dacdrv128
xdp6 bp6 rp6 gp6 vref vcm avdd avss sq_dacdrv64
xdp5 bp5 rp5 gp5 vref vcm avdd avss sq_dacdrv32
xdp4 bp4 rp4 gp4 vref vcm avdd avss sq_dacdrv16
xdp3 bp3 rp3 gp3 vref vcm avdd avss sq_dacdrv8
xdp2 bp2 rp2 gp2 vref vcm avdd avss sq_dacdrv4
xdp1 bp1 rp1 gp1 vref vcm avdd avss sq_dacdrv2
xdp0 bp0 rp0 gp0 vref vcm avdd avss sq_dacdrv2

* bottom-plate drivers, n side
xdn8 bn8 rn8 gn8 vref vcm avdd avss sq_dacdrv256
xdn7 bn7 rn7 gn7 vref vcm avdd avss sq_dacdrv128
xdn6 bn6 rn6 gn6 vref vcm avdd avss sq_dacdrv64
xdn5 bn5 rn5 gn5 vref vcm avdd avss sq_dacdrv32
xdn4 bn4 rn4 gn4 vref vcm avdd avss sq_dacdrv16
xdn3 bn3 rn3 gn3 vref vcm avdd avss sq_dacdrv8
xdn2 bn2 rn2 gn2 vref vcm avdd avss sq_dacdrv4
xdn1 bn1 rn1 gn1 vref vcm avdd avss sq_dacdrv2
xdn0 bn0 rn0 gn0 vref vcm avdd avss sq_dacdrv2

* comparator and clock
xcmp topp topn ck en outp outn avdd avss sq_comparator
xck clk ck avdd avss sq_clkbuf

* vref decap, 9 x 5.0 pF MIM, so that 40 pF holds at the low capacitor corner
xcr0 vref avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr1 vref avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr2 vref avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr3 vref avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr4 vref avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr5 vref avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr6 vref avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr7 vref avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcr8 vref avss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vcm decap, 3 x 4.0 pF MIM, 10 pF at the low capacitor corner
xcc0 vcm avss sky130_fd_pr__cap_mim_m3_1 w=50 l=40
xcc1 vcm avss sky130_fd_pr__cap_mim_m3_1 w=50 l=40
xcc2 vcm avss sky130_fd_pr__cap_mim_m3_1 w=50 l=40

* avdd decap, two NMOS gates of 600 um2 (about 10 pF); the kit's longest bin is 20 um
xca0 avss avdd avss avss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58
xca1 avss avdd avss avss sky130_fd_pr__nfet_01v8 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Wire loads between blocks, until the top level is drawn. The array's own wiring, the
* comparator's input tracks and the clock buffer's output stage are in their extractions.
* Lengths are from the floorplan: the halves mirror about the comparator (42.8 x 113.6 um),
* each array is 146.4 x 209.3 um with its drivers in a row under it, and the clock buffer sits
* under the comparator at the level of the drivers' row. A lone 0.3 um met2 or met3 wire is 0.1 fF/um at the kit's
* high-capacitance corner (0.08 nominal).

* Top plate from the sampler above the array to its met4 header, then across to the
* comparator's input track 17 um below its upper edge, about 100 um of met3 between avss
* shields at 0.25 fF/um (the kit's 74 aF/um of sidewall on each side)
cwtp topp avss 30f
cwtn topn avss 30f

* Each bus from its driver up across the array's tap ring and bus stack, about 30 um, and up
* to 20 um along the row, at 0.1 fF/um
cwp8 bp8 avss 5f
cwp7 bp7 avss 5f
cwp6 bp6 avss 5f
cwp5 bp5 avss 5f
cwp4 bp4 avss 5f
cwp3 bp3 avss 5f
cwp2 bp2 avss 5f
cwp1 bp1 avss 5f
cwp0 bp0 avss 5f
cwn8 bn8 avss 5f
cwn7 bn7 avss 5f
cwn6 bn6 avss 5f
cwn5 bn5 avss 5f
cwn4 bn4 avss 5f
cwn3 bn3 avss 5f
cwn2 bn2 avss 5f
cwn1 bn1 avss 5f
cwn0 bn0 avss 5f

* ck about 60 um up the axis to the comparator's ck track, 54 um above its lower edge, and up
* to 140 um down past the drivers' row to the controller's clock input cell, at 0.1 fF/um
cwck ck avss 20f
.ends sq_core
