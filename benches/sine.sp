squall-merge whole-circuit sine: 64 conversions of a coherent near-Nyquist sine

.include sq_macro_bench.spice

* 31 cycles in 64 conversions of 1 us, at -0.5 dBFS of the 2.4 V differential range
.param per={1u/13}
.param fin={31/64*1meg}
.param amp={1.2*pwr(10, -0.5/20)}

* 13 MHz clock, 2 ns edges, 50 ohm
vclk clk_s 0 pulse(0 {dvdd} 10n 2n 2n {per/2-2n} {per})

* Sine from the start, so that the first conversion after reset is one of the record's
vinp vsp 0 sin({vcm} {amp/2} {fin})
vinn vsn 0 sin({vcm} {-amp/2} {fin})

.control

* Keep ngspice's truncation tolerance at 1, as the conversion bench does
tran 2n 64.5u
linearize v(trk) v(vsp) v(vsn) v(dvalid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(trk) v(vsp) v(vsn) v(dvalid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
quit
.endc
.end
