squall-merge MSB threshold: five conversions 0.5 LSB either side of the second decision's thresholds

.include sq_macro_bench.spice

* The second decision (dout[8]) compares against the MSB group's step, which the top-plate
* parasitic shrinks to 256/(1+alpha) LSB, so its thresholds sit near +-256/(1+alpha) LSB less
* the offset. The run places them itself: eight conversions at +-280 LSB, a quarter LSB apart so
* that their rounding averages out, give the local line code = offset + gain * input (LSB).
* The control section fits it after the eighth code and moves the last five inputs to 0.5 LSB
* either side of its thresholds (codes 767.5 and 255.5 on that line) before they are tracked.
* tools/threshold_post.tcl fits the same eight conversions from the record and derives the
* codes that the five must give.
.param lsb={2.4/1024}
.param fd0={280.00*lsb} fd1={-280.25*lsb} fd2={280.50*lsb} fd3={-280.75*lsb}
.param fd4={280.25*lsb} fd5={-280.00*lsb} fd6={280.75*lsb} fd7={-280.50*lsb}

* 13 MHz clock, 2 ns edges, 50 ohm, high for 45 % of the period at half swing (34.6 ns)
vclk clk_s 0 pulse(0 {dvdd} 10n 2n 2n 32.6154n 76.9231n)

* Fit inputs, each changing 11 ns into its conversion's track as in the conversion bench
vfitp fitp 0 pwl(0 {vcm+fd0/2} 1330n {vcm+fd0/2} 1332n {vcm+fd1/2} 2330n {vcm+fd1/2}
+ 2332n {vcm+fd2/2} 3330n {vcm+fd2/2} 3332n {vcm+fd3/2} 4330n {vcm+fd3/2}
+ 4332n {vcm+fd4/2} 5330n {vcm+fd4/2} 5332n {vcm+fd5/2} 6330n {vcm+fd5/2}
+ 6332n {vcm+fd6/2} 7330n {vcm+fd6/2} 7332n {vcm+fd7/2} 8330n {vcm+fd7/2} 8332n {vcm})
vfitn fitn 0 pwl(0 {vcm-fd0/2} 1330n {vcm-fd0/2} 1332n {vcm-fd1/2} 2330n {vcm-fd1/2}
+ 2332n {vcm-fd2/2} 3330n {vcm-fd2/2} 3332n {vcm-fd3/2} 4330n {vcm-fd3/2}
+ 4332n {vcm-fd4/2} 5330n {vcm-fd4/2} 5332n {vcm-fd5/2} 6330n {vcm-fd5/2}
+ 6332n {vcm-fd6/2} 7330n {vcm-fd6/2} 7332n {vcm-fd7/2} 8330n {vcm-fd7/2} 8332n {vcm})

* Threshold inputs on top of the fit inputs, zero until the control section sets them
vinp vsp fitp pwl(0 0 13500n 0)
vinn vsn fitn pwl(0 0 13500n 0)

* d_cosim's Icarus run cannot be restarted in one ngspice session, so the run pauses
* after the eighth code (dvalid at 8318.7 ns) and resumes with the new inputs in place.
.control
stop when time = 8326n
tran 2n 13.5u

* Read the eight fit conversions: input at each sampling instant, code 5 ns after dvalid
let half = vecmax(v(trk)) / 2
let lsb = 2.4 / 1024
let count = 8
let inputs = vector(count)
let codes = vector(count)
let k = 0
while k lt count
  let edge = k + 1
  meas tran sample when v(trk)=$&half fall=$&edge
  meas tran valid when v(dvalid)=$&half rise=$&edge
  let read = valid + 5e-9
  meas tran plus find v(vsp) at=$&sample
  meas tran minus find v(vsn) at=$&sample
  let inputs[k] = (plus - minus) / lsb
  let code = 0
  foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran level find v($bit) at=$&read
    let code = 2 * code + (level gt half)
  end
  let codes[k] = code
  let k = k + 1
end

* Fit the line and place the inputs at the two thresholds
let mean_input = mean(inputs)
let mean_code = mean(codes)
let run_gain = mean((inputs - mean_input) * (codes - mean_code)) / mean((inputs - mean_input) * (inputs - mean_input))
let run_offset = mean_code - run_gain * mean_input
let high = (767.5 - run_offset) / run_gain
let low = (255.5 - run_offset) / run_gain
echo "msb_fit: gain $&run_gain, offset $&run_offset, thresholds $&low and $&high LSB"
let low_outer = (low - 0.5) * lsb / 2
let high_inner = (high - 0.5) * lsb / 2
let low_inner = (low + 0.5) * lsb / 2
let high_outer = (high + 0.5) * lsb / 2
let low_outer_n = -low_outer
let high_inner_n = -high_inner
let low_inner_n = -low_inner
let high_outer_n = -high_outer

* Move the inputs 11 ns into each remaining track, the fifth like the first
alter @vinp[pwl] = [ 0 0 8330n 0 8332n $&low_outer 9330n $&low_outer 9332n $&high_inner 10330n $&high_inner 10332n $&low_inner 11330n $&low_inner 11332n $&high_outer 12330n $&high_outer 12332n $&low_outer 13500n $&low_outer ]
alter @vinn[pwl] = [ 0 0 8330n 0 8332n $&low_outer_n 9330n $&low_outer_n 9332n $&high_inner_n 10330n $&high_inner_n 10332n $&low_inner_n 11330n $&low_inner_n 11332n $&high_outer_n 12330n $&high_outer_n 12332n $&low_outer_n 13500n $&low_outer_n ]
resume

linearize v(trk) v(vsp) v(vsn) v(dvalid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(trk) v(vsp) v(vsn) v(dvalid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
quit
.endc
.end
