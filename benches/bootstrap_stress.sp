Sampler gate stress testbench: both samplers on array-sized capacitors

* Supplies
* dvdd follows vdd, since the specification gives one supply range for both.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* Track pulses of 230.8 ns every 1 us, after 400 ns of hold that charges the boot capacitors.
* trk reaches both samplers from a kit buf_4 on dvdd, as the controller's output drives it.
vtrack trk_source 0 pulse(0 {vdd} 400n 2n 2n 228.8n 1u)
xtrack trk_source 0 0 dvdd dvdd trk sky130_fd_sc_hd__buf_4

* Full-range inputs through 100 ohm a side, moved only in hold
* Each track starts with the plates at the opposite extreme of the new input, and the samples
* at 0 V and 1.2 V leave each boot capacitor's bottom plate at both ends of the range.
.param high = {vcm + 0.6}
.param low = {vcm - 0.6}
vinp_source sourcep 0 pwl(0 {low}
+ 0.9u {low} 0.905u {high} 1.9u {high} 1.905u {low} 2.9u {low} 2.905u {high}
+ 3.9u {high} 3.905u {vcm} 4.9u {vcm} 4.905u {low} 5.9u {low} 5.905u {high}
+ 6.9u {high} 6.905u {vcm} 7.9u {vcm} 7.905u {low})
vinn_source sourcen 0 pwl(0 {high}
+ 0.9u {high} 0.905u {low} 1.9u {low} 1.905u {high} 2.9u {high} 2.905u {low}
+ 3.9u {low} 3.905u {vcm} 4.9u {vcm} 4.905u {high} 5.9u {high} 5.905u {low}
+ 6.9u {low} 6.905u {vcm} 7.9u {vcm} 7.905u {high})
rinp sourcep vinp 100
rinn sourcen vinn 100

* Array stand-ins: 10.4 pF of MIM at tt, and the top plate's parasitic (array, comparator in
* reset and wiring)
xarrayp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=72 l=72
xarrayn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=72 l=72
cparasiticp voutp 0 350f
cparasiticn voutn 0 350f

xsp vinp voutp trk avdd 0 sq_bootstrap
xsn vinn voutn trk avdd 0 sq_bootstrap

.save v(trk) v(avdd) v(vinp) v(voutp) v(vinn) v(voutn)
+ v(xsp.hold) v(xsp.track) v(xsp.gate) v(xsp.boot_top) v(xsp.boot_bottom) v(xsp.link_gate)
+ v(xsp.pull_mid) v(xsp.sense) v(xsp.late) v(xsp.keep_gate) v(xsp.reset_mid)
+ v(xsn.hold) v(xsn.track) v(xsn.gate) v(xsn.boot_top) v(xsn.boot_bottom) v(xsn.link_gate)
+ v(xsn.pull_mid) v(xsn.sense) v(xsn.late) v(xsn.keep_gate) v(xsn.reset_mid)
.tran 0.1n 8.7u 0 0.5n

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
let weakest = 10
foreach side p n
  let vin = v(vin{$side})
  let vout = v(vout{$side})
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

  * Switch, capacitors and the charge path
  let worst = larger(worst, channel(vin, gate, vout, avss))
  let worst = larger(worst, abs(top - bottom))
  let worst = larger(worst, abs(bottom))
  let worst = larger(worst, pairs(avdd, gate, top, top))
  let worst = larger(worst, pairs(bottom, late, avss, avss))
  let worst = larger(worst, channel(vin, gate, bottom, avss))

  * Link from the capacitor to the gate
  let worst = larger(worst, pairs(gate, link, top, top))
  let worst = larger(worst, channel(link, gate, bottom, avss))
  let worst = larger(worst, pairs(link, track, bottom, avss))
  let worst = larger(worst, pairs(link, track, avdd, avdd))
  let worst = larger(worst, pairs(link, gate, top, top))

  * Gate pull-down, the cascode with its deep n-well on avdd
  let worst = larger(worst, pairs(gate, avdd, mid, mid))
  let worst = larger(worst, abs(avdd - mid))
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

  * Track the smallest boost of any track on either side
  foreach start 400 1400 2400 3400 4400 5400 6400 7400
    let window = (time gt $start * 1e-9) * (time lt ($start + 230) * 1e-9)
    let lift = vecmax((gate - vin) * window)
    let weakest = lower(weakest, lift)
  end
end

* Print the stress only if the gate rose at least 1 V above the input in every track, so that
* a sampler that never switched cannot pass with a small figure
let stress = vecmax(worst)
echo "boost_v = $&weakest"
if weakest gt 1
  echo "stress_v = $&stress"
else
  echo "bootstrap_stress: the gate did not rise 1 V above the input in every track"
end
.endc
.end
