squall-merge conversion: eleven conversions from reset

.include sq_macro_bench.spice

* Differential inputs over +-95 % of full scale, interleaved so that every track follows a large jump
.param vd0=-1.140 vd1=1.140 vd2=-0.912 vd3=0.912 vd4=-0.684 vd5=0.684
.param vd6=-0.456 vd7=0.456 vd8=-0.228 vd9=0.228 vd10=0.000

* 13 MHz clock, 2 ns edges, 50 ohm
vclk clk_s 0 pulse(0 {dvdd} 10n 2n 2n 36.4615n 76.9231n)

* Each input changes 11 ns into its conversion's track (cycle 12 starts 318.7 ns + k us)
vinp vsp 0 pwl(0 {vcm+vd0/2} 1330n {vcm+vd0/2} 1332n {vcm+vd1/2} 2330n {vcm+vd1/2}
+ 2332n {vcm+vd2/2} 3330n {vcm+vd2/2} 3332n {vcm+vd3/2} 4330n {vcm+vd3/2}
+ 4332n {vcm+vd4/2} 5330n {vcm+vd4/2} 5332n {vcm+vd5/2} 6330n {vcm+vd5/2}
+ 6332n {vcm+vd6/2} 7330n {vcm+vd6/2} 7332n {vcm+vd7/2} 8330n {vcm+vd7/2}
+ 8332n {vcm+vd8/2} 9330n {vcm+vd8/2} 9332n {vcm+vd9/2} 10330n {vcm+vd9/2}
+ 10332n {vcm+vd10/2})
vinn vsn 0 pwl(0 {vcm-vd0/2} 1330n {vcm-vd0/2} 1332n {vcm-vd1/2} 2330n {vcm-vd1/2}
+ 2332n {vcm-vd2/2} 3330n {vcm-vd2/2} 3332n {vcm-vd3/2} 4330n {vcm-vd3/2}
+ 4332n {vcm-vd4/2} 5330n {vcm-vd4/2} 5332n {vcm-vd5/2} 6330n {vcm-vd5/2}
+ 6332n {vcm-vd6/2} 7330n {vcm-vd6/2} 7332n {vcm-vd7/2} 8330n {vcm-vd7/2}
+ 8332n {vcm-vd8/2} 9330n {vcm-vd8/2} 9332n {vcm-vd9/2} 10330n {vcm-vd9/2}
+ 10332n {vcm-vd10/2})

* Power over nine whole conversions, from the second sampling instant (1549.5 ns); the bench's
* Tcl compares the vref charge of the same window with the MCS calculation
.meas tran iavdd avg i(vavdd) from=1549.5n to=10549.5n
.meas tran ivref avg i(vvref) from=1549.5n to=10549.5n
.meas tran power_uw param='-(vdd*iavdd + vref*ivref)*1e6'
.meas tran vref_uw param='-vref*ivref*1e6'
.save i(vavdd) i(vvref)

* One run only: a .tran card beside a control-section run would simulate twice in batch mode
.control

* Keep ngspice's truncation tolerance at 1, as it sets it for circuits with XSPICE devices.
* Looser settings move the power: set xtrtol=2 raised power_uw by 3.5 % at ff_hot, and
* xtrtol=7 put the codes tens of LSB off.
tran 2n 11.5u
linearize v(trk) v(vsp) v(vsn) v(dvalid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(trk) v(vsp) v(vsn) v(dvalid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
* Without quit, batch mode measures once more after the section, on vectors no longer there
quit
.endc
.end
