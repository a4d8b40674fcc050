squall-merge offset: samplers, arrays and comparator, one mismatch draw

* Default trial input; the search below moves it
.param vx=0

* supplies and references
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 200
xcv0 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcv1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Input through 100 ohm a side
vinp vsp 0 {vcm+vx/2}
vinn vsn 0 {vcm-vx/2}
rinp vsp vinp 100
rinn vsn vinn 100

* Track until 121 ns, then sample; en rises with the sample. The plates settle in a few ns,
* and the shorter track keeps a draw under its 20 s budget when eight draws share the cores.
vtrk trk_s 0 pwl(0 {dvdd} 120n {dvdd} 122n 0)
ven en_s 0 pwl(0 0 120n 0 122n {dvdd})
xbt trk_s 0 0 dvdd dvdd trk sky130_fd_sc_hd__buf_4
xbe en_s 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_2

* Clock falls half a period after the sample
vclk clk_s 0 pwl(0 {dvdd} 158.5n {dvdd} 160.5n 0)
rclk clk_s clk 50
xck clk ck avdd 0 sq_clkbuf

* samplers, arrays with bottom plates on vcm, comparator
xsp vinp topp trk avdd 0 sq_bootstrap
xsn vinn topn trk avdd 0 sq_bootstrap
xap topp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sq_cdac
xan topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sq_cdac
cwtp topp 0 30f
cwtn topn 0 30f
xcmp topp topn ck en outp outn avdd 0 sq_comparator
xlp outp 0 0 dvdd dvdd outp_l sky130_fd_sc_hd__buf_2
xln outn 0 0 dvdd dvdd outn_l sky130_fd_sc_hd__buf_2

.save v(outp) v(outn)

* Search the input at which outp flips, 13 halvings of +-50 mV (12 uV); a draw beyond the
* range ends at its edge, 21 LSB, far outside the row's limit
.control
let low = -0.05
let high = 0.05
let step = 0
while step < 13
  let middle = (low + high) / 2
  alterparam vx=$&middle
  reset
  tran 0.2n 190n
  meas tran high_side find v(outp) at=188n
  meas tran low_side find v(outn) at=188n
  if high_side > low_side
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = (low + high) / 2 * 1000
let offset_lsb = (low + high) / 2 / (2.4 / 1024)
print offset_mv
print offset_lsb
.endc
.end
