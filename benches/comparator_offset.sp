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

* Start the latch with outn high
.ic v(outp)=0 v(outn)={vdd}

.save v(outp) v(outn) v(inp) v(inn)
.csparam supply = {vdd}

* Bisect the input at which outp wins, 15 halvings of +-5 mV (0.3 uV, 1.3e-4 LSB)
.control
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
  if abs(high_side - low_side) < supply/2
    echo "no decision at vx = $&middle V"
    quit 1
  end
  if high_side > low_side
    let high = middle
  else
    let low = middle
  end
  echo "step $&step: vx = $&middle V, outp $&high_side V, outn $&low_side V"
  let step = step + 1
end

* Check that the search stayed inside its range
let offset_v = (low + high) / 2
if abs(offset_v) > 0.0049
  echo "offset search hit its range edge"
  quit 1
end
let offset_mv = offset_v * 1000
let offset_lsb = offset_v / (2.4 / 1024)
echo "offset_mv = $&offset_mv"
echo "offset_lsb = $&offset_lsb"
quit
.endc

.end
