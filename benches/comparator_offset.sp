Comparator systematic offset testbench

.param vx = 0
.param cmin = 0.6

* Supply both domains
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Stand in for the top plates with 10 pF fed through 500 ohm
vsp srcp 0 {cmin + vx/2}
vsn srcn 0 {cmin - vx/2}
rsp srcp inp 500
rsn srcn inn 500
xcapp inp 0 sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcapn inn 0 sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

* Raise en through a kit buffer, then let ck fall once through a kit buffer on avdd
ven ensrc 0 pwl(0 0 5n 0 7n {dvdd})
xenbuf ensrc 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_2
vck cksrc 0 pwl(0 {vdd} 100n {vdd} 102n 0)
xckbuf cksrc 0 0 avdd avdd ck sky130_fd_sc_hd__buf_4
cckwire ck 0 190f

xdut inp inn ck en outp outn avdd 0 sq_comparator

* Load the outputs with controller inputs
xloadp outp 0 0 dvdd dvdd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 dvdd dvdd loadn sky130_fd_sc_hd__buf_2

* Set the output latch to the previous decision while en still holds the comparator in reset:
* 1 mA into outp for a high (prev = 1), into outn for a low (prev = 0)
.param prev = 0
iprevp 0 outp pwl(0 0 1n 0 1.1n {1m*prev} 3n {1m*prev} 3.1n 0)
iprevn 0 outn pwl(0 0 1n 0 1.1n {1m*(1-prev)} 3n {1m*(1-prev)} 3.1n 0)

.save v(outp) v(outn) v(inp) v(inn)
.csparam supply = {vdd}

* Bisect the input at which outp wins, 15 halvings of +-5 mV (0.3 uV, 1.3e-4 LSB), once after a
* low and once after a high held in the output latch. The offset is the mean of the two; half
* their difference is the previous decision's pull, which comparator_memory judges.
.control
let thresholds = vector(2)
let state = 0
while state < 2
  alterparam prev = $&state
  let low = -0.005
  let high = 0.005
  let step = 0
  while step < 15
    let middle = (low + high) / 2
    alterparam vx = $&middle
    reset
    tran 10p 115n
    meas tran high_side find v(outp) at=114n
    meas tran low_side find v(outn) at=114n
    meas tran before_p find v(outp) at=90n
    meas tran before_n find v(outn) at=90n
    if abs(high_side - low_side) < supply/2
      echo "no decision at vx = $&middle V"
      quit 1
    end
    if (before_p - before_n) * (state - 0.5) < supply/4
      echo "the latch did not hold the previous decision $&state before ck fell"
      quit 1
    end
    if high_side > low_side
      let high = middle
    else
      let low = middle
    end
    echo "previous $&state, step $&step: vx = $&middle V, outp $&high_side V, outn $&low_side V"
    let step = step + 1
  end

  * Check that the search stayed inside its range
  let threshold = (low + high) / 2
  if abs(threshold) > 0.0049
    echo "offset search hit its range edge"
    quit 1
  end
  let thresholds[state] = threshold
  let state = state + 1
end

let after_low_lsb = thresholds[0] / (2.4 / 1024)
let after_high_lsb = thresholds[1] / (2.4 / 1024)
let offset_v = (thresholds[0] + thresholds[1]) / 2
let offset_mv = offset_v * 1000
let offset_lsb = offset_v / (2.4 / 1024)
let previous_pull_lsb = (thresholds[1] - thresholds[0]) / 2 / (2.4 / 1024)
echo "after_low_lsb = $&after_low_lsb"
echo "after_high_lsb = $&after_high_lsb"
echo "previous_pull_lsb = $&previous_pull_lsb"
echo "offset_mv = $&offset_mv"
echo "offset_lsb = $&offset_lsb"
quit
.endc

.end
