squall-merge extremes: zero inputs converted right after each full-scale extreme

.include sq_macro_bench.spice

* Differential inputs: +110 %, zero, -110 %, zero, +110 %
.param vd0=1.32 vd1=0 vd2=-1.32 vd3=0 vd4=1.32

* 13 MHz clock, 2 ns edges, 50 ohm
vclk clk_s 0 pulse(0 {dvdd} 10n 2n 2n 36.4615n 76.9231n)

* Each input changes 11 ns into its conversion's track, as in the conversion bench
vinp vsp 0 pwl(0 {vcm+vd0/2} 1330n {vcm+vd0/2} 1332n {vcm+vd1/2} 2330n {vcm+vd1/2}
+ 2332n {vcm+vd2/2} 3330n {vcm+vd2/2} 3332n {vcm+vd3/2} 4330n {vcm+vd3/2}
+ 4332n {vcm+vd4/2})
vinn vsn 0 pwl(0 {vcm-vd0/2} 1330n {vcm-vd0/2} 1332n {vcm-vd1/2} 2330n {vcm-vd1/2}
+ 2332n {vcm-vd2/2} 3330n {vcm-vd2/2} 3332n {vcm-vd3/2} 4330n {vcm-vd3/2}
+ 4332n {vcm-vd4/2})

* One run only; quit keeps batch mode from measuring again
.control
tran 2n 5.5u
linearize v(trk) v(vsp) v(vsn) v(dvalid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata extremes.txt v(trk) v(vsp) v(vsn) v(dvalid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
quit
.endc
.end
