Sampling bench: bootstrapped switches holding a coherent sine on the arrays

* Supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Track pulse, 230.8 ns high every 1 us, through a kit buffer
vtrack trk_source 0 pulse(0 {dvdd} 100n 2n 2n 228.8n 1u)
rtrack trk_source trk_drive 50
xtrack trk_drive 0 0 dvdd dvdd trk sky130_fd_sc_hd__buf_2

* Hold the comparator in reset: ck high, en low
xtie 0 0 dvdd dvdd ck en sky130_fd_sc_hd__conb_1

* Common mode through 200 ohm with 10.9 pF of MIM decap
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 200
xdecap1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap3 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap4 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap5 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap6 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Full-scale input in bin 31 of 64 at 1 MS/s, 100 ohm a side
.param fin = {31e6 / 64}
vinp_source srcp 0 sin({vcm} 0.6 {fin} 0 0 10)
vinn_source srcn 0 sin({vcm} -0.6 {fin} 0 0 10)
rinp srcp vinp 100
rinn srcn vinn 100

* Samplers, arrays with every bottom plate on vcm, comparator input and wiring
xsp vinp topp trk avdd 0 sq_bootstrap
xsn vinn topn trk avdd 0 sq_bootstrap
xarrayp topp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sq_cdac
xarrayn topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sq_cdac
xcomparator topp topn ck en outp outn avdd 0 sq_comparator
cwirep topp 0 30f
cwiren topn 0 30f

* Tighten reltol so that spurs near -90 dBc are not solver noise
.options reltol=1e-5
.save v(trk) v(avdd) v(vinp) v(vinn) v(topp) v(topn)
+ v(xsp.hold) v(xsp.track) v(xsp.gate) v(xsp.boot_top) v(xsp.boot_bottom) v(xsp.link_gate)
+ v(xsp.pull_mid) v(xsp.sense) v(xsp.late) v(xsp.keep_gate) v(xsp.reset_mid)
+ v(xsn.hold) v(xsn.track) v(xsn.gate) v(xsn.boot_top) v(xsn.boot_bottom) v(xsn.link_gate)
+ v(xsn.pull_mid) v(xsn.sense) v(xsn.late) v(xsn.keep_gate) v(xsn.reset_mid)
.tran 1n 65.1u 0 5n

.control
run

* Define the largest pair of a device, point by point
define larger(a, b) (a + b + abs(a - b)) / 2
define lower(a, b) (a + b - abs(a - b)) / 2
define pairs(d, g, s, b) larger(larger(larger(abs(d - g), abs(d - s)), larger(abs(d - b), abs(g - s))), larger(abs(s - b), abs(g - b)))

* Leave out gate to bulk while the gate is 0.5 V above the lower of drain and source
define channel(d, g, s, b) larger(larger(larger(abs(d - g), abs(d - s)), larger(abs(d - b), abs(g - s))), larger(abs(s - b), abs(g - b) * ((g - lower(d, s)) < 0.5)))

* Take the worst pair over every device of both samplers
let worst = 0 * v(trk)
foreach side p n
  let vin = v(vin{$side})
  let vout = v(top{$side})
  let trk = v(trk)
  let avdd = v(avdd)
  let avss = 0 * v(trk)
  let hold = v(xs{$side}.hold)
  let track = v(xs{$side}.track)
  let gate = v(xs{$side}.gate)
  let top = v(xs{$side}.boot_top)
  let bottom = v(xs{$side}.boot_bottom)
  let link = v(xs{$side}.link_gate)
  let mid = v(xs{$side}.pull_mid)
  let sense = v(xs{$side}.sense)
  let late = v(xs{$side}.late)
  let keep = v(xs{$side}.keep_gate)
  let reset_mid = v(xs{$side}.reset_mid)

  * Inverters and their loads
  let worst = larger(worst, pairs(hold, trk, avdd, avdd))
  let worst = larger(worst, pairs(hold, trk, avss, avss))
  let worst = larger(worst, pairs(avss, hold, avss, avss))
  let worst = larger(worst, pairs(track, hold, avdd, avdd))
  let worst = larger(worst, pairs(track, hold, avss, avss))
  let worst = larger(worst, pairs(avss, track, avss, avss))

  * Switch, capacitor and its charge path
  let worst = larger(worst, channel(vin, gate, vout, avss))
  let worst = larger(worst, abs(top - bottom))
  let worst = larger(worst, pairs(avdd, gate, top, top))
  let worst = larger(worst, pairs(bottom, late, avss, avss))
  let worst = larger(worst, channel(vin, gate, bottom, avss))

  * Link from the capacitor to the gate
  let worst = larger(worst, pairs(gate, link, top, top))
  let worst = larger(worst, channel(link, gate, bottom, avss))
  let worst = larger(worst, pairs(link, track, bottom, avss))
  let worst = larger(worst, pairs(link, track, avdd, avdd))
  let worst = larger(worst, pairs(link, gate, top, top))

  * Gate pull-down
  let worst = larger(worst, pairs(gate, avdd, mid, mid))
  let worst = larger(worst, pairs(mid, hold, avdd, avdd))
  let worst = larger(worst, pairs(avss, mid, avss, avss))
  let worst = larger(worst, pairs(mid, hold, avss, avss))

  * Sense divider, detector, keeper and reset
  let worst = larger(worst, abs(gate - sense))
  let worst = larger(worst, abs(sense))
  let worst = larger(worst, pairs(late, sense, avdd, avdd))
  let worst = larger(worst, pairs(late, sense, avss, avss))
  let worst = larger(worst, pairs(keep, track, avdd, avdd))
  let worst = larger(worst, pairs(keep, track, avss, avss))
  let worst = larger(worst, pairs(avss, keep, avss, avss))
  let worst = larger(worst, pairs(sense, keep, avdd, avdd))
  let worst = larger(worst, pairs(sense, hold, reset_mid, avss))
  let worst = larger(worst, pairs(reset_mid, avdd, avss, avss))
end
let stress = vecmax(worst)
echo "stress_v = $&stress"

* Write the 64 held samples, each read 1 ns before the next track
let difference = v(topp) - v(topn)
linearize difference
echo "# v(topp) - v(topn) at the end of each hold, volts" > sampling_samples.txt
let k = 1
while k <= 64
  let index = 1099 + 1000 * k
  let held = difference[index]
  echo "$&held" >> sampling_samples.txt
  let k = k + 1
end
.endc
.end
