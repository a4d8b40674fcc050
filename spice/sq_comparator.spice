* StrongARM comparator with NOR latch

.subckt sq_comparator inp inn ck en outp outn avdd avss

* Gate the clock with en, rst = ck | !en
xmckbn ckb ck avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmckbp ckb ck avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND sized to swing the tail gate and the four reset gates in about 0.1 ns
xmrstn1 rst ckb nandmid avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrstn2 nandmid en avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrstp1 rst ckb avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrstp2 rst en avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tail switch, wide enough that the tail reaches the pair's operating point within the first 0.2 ns
xmtail tail rst avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Input pair, 28 um2 a side in four instances. The area is the largest whose channel, fully
* formed after a decision, stays under 250 fF. Its mismatch gives 2.1 mV of the offset.
* The wells sit at avdd so that body effect lowers the overdrive and raises the integration gain.
* The side with the lower gate wins, so the inp devices feed latchn.
xmip1 drainp inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmin1 drainn inn tail avdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmip2 drainp inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmin2 drainn inn tail avdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmip3 drainp inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmin3 drainn inn tail avdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmip4 drainp inp tail avdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmin4 drainn inn tail avdd sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Cross-coupled PMOS, wells at avdd. Body effect holds them off until the drains have
* integrated about 0.8 V, and the width brings their mismatch down to 0.9 mV at the input.
xmlatchpn latchn latchp drainp avdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmlatchpp latchp latchn drainn avdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Cross-coupled NMOS, referred to the input through both gain phases
xmlatchnn latchn latchp avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlatchnp latchp latchn avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset switches, small because the high half leaves them tens of ns
xmresetn latchn rst avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmresetp latchp rst avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmresetdp drainp rst avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmresetdn drainn rst avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer each latch node with a high-threshold inverter pair. Both latch nodes rise together to
* about 0.8 V before they split, which would pull both NOR outputs low and load the latch with
* the NOR's state. The weak long NMOS keeps the threshold between 0.8 and 1.1 V.
xmbufpn setpb latchp avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbufpp setpb latchp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsetpn setp setpb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsetpp setp setpb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbufnn setnb latchn avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbufnp setnb latchn avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsetnn setn setnb avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsetnp setn setnb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR latch, outp = NOR(setn, outn), PMOS stack twice the NMOS width
xmorpp1 norp setn avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmorpp2 outp outn norp avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmorpn1 outp setn avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmorpn2 outp outn avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR latch, outn = NOR(setp, outp)
xmornp1 norn setp avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmornp2 outn outp norn avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmornn1 outn setp avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmornn2 outn outp avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cancel the pair's common-mode kick
* As the tail rises, the pair's channels take charge from the floating top plates, whose
* impedance differs between the two sides for most DAC codes (vref PMOS against ground NMOS
* switches). The differential part of that kick moved the threshold with the DAC state by up to
* 1.6 LSB, so each input also carries a device that is inverted in reset and emptied as cancel
* falls with ck. cancel rises 15 to 23 ns after en (half supply, schematic; 19 to 31 ns drawn),
* once the samplers have opened and before the first decision 38.5 ns after en.
xmenln enl en avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the delay of cancel
xmenlp enl en avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release when en falls
xmenlc avss enl avss avss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 fF delay load
xmcanp1 cancelm ckb avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rise within the reset half
xmcanp2 cancel enl cancelm avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rise within the reset half
xmcann1 cancel ckb avss avss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the fall against the tail's rise
xmcann2 cancel enl avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds cancel low in track
xmkickp1 cancel inp cancel avdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 15 um2 a side, about half the pair
xmkickp2 cancel inp cancel avdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 15 um2 a side, about half the pair
xmkickn1 cancel inn cancel avdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as on inp
xmkickn2 cancel inn cancel avdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ as on inp

.ends sq_comparator
