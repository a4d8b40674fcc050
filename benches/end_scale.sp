squall-merge end of scale: six conversions 2 to 4 codes inside each end of the range

.include sq_macro_bench.spice

* Codes 2 to 4 come after eight or nine equal decisions, when one plate of a side has
* stepped on vref switches alone and the other on ground switches alone. The run places
* them itself: six conversions over +-470 LSB, set off by quarter LSB so that their rounding
* averages out, give the line code = offset + gain * input (LSB). The control section fits it
* after the sixth code and moves the last six inputs onto codes 2, 1021, 3, 1020, 4 and 1019
* of that line, each after a jump across the range. tools/threshold_post.tcl fits the same six
* conversions from the record and reports each code's distance from the line.
.param lsb={2.4/1024}
.param fd0={-470.25*lsb} fd1={470.50*lsb} fd2={-340.75*lsb}
.param fd3={340.00*lsb} fd4={-200.50*lsb} fd5={200.25*lsb}

* 13 MHz clock, 2 ns edges, 50 ohm
vclk clk_s 0 pulse(0 {dvdd} 10n 2n 2n 36.4615n 76.9231n)

* Fit inputs, each changing 11 ns into its conversion's track as in the conversion bench
vfitp fitp 0 pwl(0 {vcm+fd0/2} 1330n {vcm+fd0/2} 1332n {vcm+fd1/2} 2330n {vcm+fd1/2}
+ 2332n {vcm+fd2/2} 3330n {vcm+fd2/2} 3332n {vcm+fd3/2} 4330n {vcm+fd3/2}
+ 4332n {vcm+fd4/2} 5330n {vcm+fd4/2} 5332n {vcm+fd5/2} 6330n {vcm+fd5/2} 6332n {vcm})
vfitn fitn 0 pwl(0 {vcm-fd0/2} 1330n {vcm-fd0/2} 1332n {vcm-fd1/2} 2330n {vcm-fd1/2}
+ 2332n {vcm-fd2/2} 3330n {vcm-fd2/2} 3332n {vcm-fd3/2} 4330n {vcm-fd3/2}
+ 4332n {vcm-fd4/2} 5330n {vcm-fd4/2} 5332n {vcm-fd5/2} 6330n {vcm-fd5/2} 6332n {vcm})

* End inputs on top of the fit inputs, zero until the control section sets them
vinp vsp fitp pwl(0 0 12500n 0)
vinn vsn fitn pwl(0 0 12500n 0)

* d_cosim's Icarus run cannot be restarted in one ngspice session, so the run pauses
* after the sixth code (dvalid at 6318.7 ns) and resumes with the new inputs in place.
.control
stop when time = 6326n
tran 2n 12.5u

* Read the six fit conversions: input at each sampling instant, code 5 ns after dvalid
let half = vecmax(v(trk)) / 2
let lsb = 2.4 / 1024
let count = 6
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

* Fit the line and place the inputs on the end codes
let mean_input = mean(inputs)
let mean_code = mean(codes)
let run_gain = mean((inputs - mean_input) * (codes - mean_code)) / mean((inputs - mean_input) * (inputs - mean_input))
let run_offset = mean_code - run_gain * mean_input
echo "end_fit: gain $&run_gain, offset $&run_offset"
let in2 = (2 - run_offset) / run_gain * lsb / 2
let in1021 = (1021 - run_offset) / run_gain * lsb / 2
let in3 = (3 - run_offset) / run_gain * lsb / 2
let in1020 = (1020 - run_offset) / run_gain * lsb / 2
let in4 = (4 - run_offset) / run_gain * lsb / 2
let in1019 = (1019 - run_offset) / run_gain * lsb / 2
let in2_n = -in2
let in1021_n = -in1021
let in3_n = -in3
let in1020_n = -in1020
let in4_n = -in4
let in1019_n = -in1019

* Move the inputs 11 ns into each remaining track
alter @vinp[pwl] = [ 0 0 6330n 0 6332n $&in2 7330n $&in2 7332n $&in1021 8330n $&in1021 8332n $&in3 9330n $&in3 9332n $&in1020 10330n $&in1020 10332n $&in4 11330n $&in4 11332n $&in1019 12500n $&in1019 ]
alter @vinn[pwl] = [ 0 0 6330n 0 6332n $&in2_n 7330n $&in2_n 7332n $&in1021_n 8330n $&in1021_n 8332n $&in3_n 9330n $&in3_n 9332n $&in1020_n 10330n $&in1020_n 10332n $&in4_n 11330n $&in4_n 11332n $&in1019_n 12500n $&in1019_n ]
resume

linearize v(trk) v(vsp) v(vsn) v(dvalid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(trk) v(vsp) v(vsn) v(dvalid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
quit
.endc
.end
