squall-merge comparator memory: decisions on floating top plates after a run of equal decisions

.include ../spice/sq_core.spice

.param per=76.9231n
.param lsb={2.4/1024}
.param vx=0

* Decision that moves pair 8 and decision that moves each of pairs 7..0 (1 is high)
.param dfirst=1 drun=0

* supplies and references through their source impedances
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 0.5
vdvdd dvdd 0 {dvdd}
vvref vref_s 0 {vref}
rvref vref_s vref 50
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 200

* 13 MHz clock, 2 ns edges, 50 ohm; rising edge k at 21 ns + k*per
vclk clk_s 0 pulse(0 {dvdd} 20n 2n 2n 36.4615n {per})
rclk clk_s clk 50

* Input of vx LSB through 100 ohm a side
vinp vsp 0 {vcm+vx*lsb/2}
vinn vsn 0 {vcm-vx*lsb/2}
rinp vsp vinp 100
rinn vsn vinn 100

* Hold for 30 ns so that the boot capacitors charge, track, and sample at the first rising
* edge. Controls change 0.5 ns after each edge, through kit cells as the controller's do.
.param e1={21.5n+per} e2={e1+per} e3={e1+2*per} e4={e1+3*per} e5={e1+4*per}
.param e6={e1+5*per} e7={e1+6*per} e8={e1+7*per} e9={e1+8*per} e10={e1+9*per}
vtrk trk_s 0 pwl(0 0 30n 0 30.1n {dvdd} {e1} {dvdd} {e1+0.1n} 0)
ven en_s 0 pwl(0 0 {e1} 0 {e1+0.1n} {dvdd})
xbtrk trk_s 0 0 dvdd dvdd trk sky130_fd_sc_hd__buf_4
xben en_s 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_2

* Move one pair at each edge in a fixed order, whatever the comparator decides
vgp8 gp8_s 0 pwl(0 0 {e2} 0 {e2+0.1n} {dvdd*dfirst})
vrp8 rp8_s 0 pwl(0 0 {e2} 0 {e2+0.1n} {dvdd*(1-dfirst)})
vgn8 gn8_s 0 pwl(0 0 {e2} 0 {e2+0.1n} {dvdd*(1-dfirst)})
vrn8 rn8_s 0 pwl(0 0 {e2} 0 {e2+0.1n} {dvdd*dfirst})
vgp7 gp7_s 0 pwl(0 0 {e3} 0 {e3+0.1n} {dvdd*drun})
vrp7 rp7_s 0 pwl(0 0 {e3} 0 {e3+0.1n} {dvdd*(1-drun)})
vgn7 gn7_s 0 pwl(0 0 {e3} 0 {e3+0.1n} {dvdd*(1-drun)})
vrn7 rn7_s 0 pwl(0 0 {e3} 0 {e3+0.1n} {dvdd*drun})
vgp6 gp6_s 0 pwl(0 0 {e4} 0 {e4+0.1n} {dvdd*drun})
vrp6 rp6_s 0 pwl(0 0 {e4} 0 {e4+0.1n} {dvdd*(1-drun)})
vgn6 gn6_s 0 pwl(0 0 {e4} 0 {e4+0.1n} {dvdd*(1-drun)})
vrn6 rn6_s 0 pwl(0 0 {e4} 0 {e4+0.1n} {dvdd*drun})
vgp5 gp5_s 0 pwl(0 0 {e5} 0 {e5+0.1n} {dvdd*drun})
vrp5 rp5_s 0 pwl(0 0 {e5} 0 {e5+0.1n} {dvdd*(1-drun)})
vgn5 gn5_s 0 pwl(0 0 {e5} 0 {e5+0.1n} {dvdd*(1-drun)})
vrn5 rn5_s 0 pwl(0 0 {e5} 0 {e5+0.1n} {dvdd*drun})
vgp4 gp4_s 0 pwl(0 0 {e6} 0 {e6+0.1n} {dvdd*drun})
vrp4 rp4_s 0 pwl(0 0 {e6} 0 {e6+0.1n} {dvdd*(1-drun)})
vgn4 gn4_s 0 pwl(0 0 {e6} 0 {e6+0.1n} {dvdd*(1-drun)})
vrn4 rn4_s 0 pwl(0 0 {e6} 0 {e6+0.1n} {dvdd*drun})
vgp3 gp3_s 0 pwl(0 0 {e7} 0 {e7+0.1n} {dvdd*drun})
vrp3 rp3_s 0 pwl(0 0 {e7} 0 {e7+0.1n} {dvdd*(1-drun)})
vgn3 gn3_s 0 pwl(0 0 {e7} 0 {e7+0.1n} {dvdd*(1-drun)})
vrn3 rn3_s 0 pwl(0 0 {e7} 0 {e7+0.1n} {dvdd*drun})
vgp2 gp2_s 0 pwl(0 0 {e8} 0 {e8+0.1n} {dvdd*drun})
vrp2 rp2_s 0 pwl(0 0 {e8} 0 {e8+0.1n} {dvdd*(1-drun)})
vgn2 gn2_s 0 pwl(0 0 {e8} 0 {e8+0.1n} {dvdd*(1-drun)})
vrn2 rn2_s 0 pwl(0 0 {e8} 0 {e8+0.1n} {dvdd*drun})
vgp1 gp1_s 0 pwl(0 0 {e9} 0 {e9+0.1n} {dvdd*drun})
vrp1 rp1_s 0 pwl(0 0 {e9} 0 {e9+0.1n} {dvdd*(1-drun)})
vgn1 gn1_s 0 pwl(0 0 {e9} 0 {e9+0.1n} {dvdd*(1-drun)})
vrn1 rn1_s 0 pwl(0 0 {e9} 0 {e9+0.1n} {dvdd*drun})
vgp0 gp0_s 0 pwl(0 0 {e10} 0 {e10+0.1n} {dvdd*drun})
vrp0 rp0_s 0 pwl(0 0 {e10} 0 {e10+0.1n} {dvdd*(1-drun)})
vgn0 gn0_s 0 pwl(0 0 {e10} 0 {e10+0.1n} {dvdd*(1-drun)})
vrn0 rn0_s 0 pwl(0 0 {e10} 0 {e10+0.1n} {dvdd*drun})
xbgp8 gp8_s 0 0 dvdd dvdd gp8 sky130_fd_sc_hd__buf_1
xbrp8 rp8_s 0 0 dvdd dvdd rp8 sky130_fd_sc_hd__buf_1
xbgn8 gn8_s 0 0 dvdd dvdd gn8 sky130_fd_sc_hd__buf_1
xbrn8 rn8_s 0 0 dvdd dvdd rn8 sky130_fd_sc_hd__buf_1
xbgp7 gp7_s 0 0 dvdd dvdd gp7 sky130_fd_sc_hd__buf_1
xbrp7 rp7_s 0 0 dvdd dvdd rp7 sky130_fd_sc_hd__buf_1
xbgn7 gn7_s 0 0 dvdd dvdd gn7 sky130_fd_sc_hd__buf_1
xbrn7 rn7_s 0 0 dvdd dvdd rn7 sky130_fd_sc_hd__buf_1
xbgp6 gp6_s 0 0 dvdd dvdd gp6 sky130_fd_sc_hd__buf_1
xbrp6 rp6_s 0 0 dvdd dvdd rp6 sky130_fd_sc_hd__buf_1
xbgn6 gn6_s 0 0 dvdd dvdd gn6 sky130_fd_sc_hd__buf_1
xbrn6 rn6_s 0 0 dvdd dvdd rn6 sky130_fd_sc_hd__buf_1
xbgp5 gp5_s 0 0 dvdd dvdd gp5 sky130_fd_sc_hd__buf_1
xbrp5 rp5_s 0 0 dvdd dvdd rp5 sky130_fd_sc_hd__buf_1
xbgn5 gn5_s 0 0 dvdd dvdd gn5 sky130_fd_sc_hd__buf_1
xbrn5 rn5_s 0 0 dvdd dvdd rn5 sky130_fd_sc_hd__buf_1
xbgp4 gp4_s 0 0 dvdd dvdd gp4 sky130_fd_sc_hd__buf_1
xbrp4 rp4_s 0 0 dvdd dvdd rp4 sky130_fd_sc_hd__buf_1
xbgn4 gn4_s 0 0 dvdd dvdd gn4 sky130_fd_sc_hd__buf_1
xbrn4 rn4_s 0 0 dvdd dvdd rn4 sky130_fd_sc_hd__buf_1
xbgp3 gp3_s 0 0 dvdd dvdd gp3 sky130_fd_sc_hd__buf_1
xbrp3 rp3_s 0 0 dvdd dvdd rp3 sky130_fd_sc_hd__buf_1
xbgn3 gn3_s 0 0 dvdd dvdd gn3 sky130_fd_sc_hd__buf_1
xbrn3 rn3_s 0 0 dvdd dvdd rn3 sky130_fd_sc_hd__buf_1
xbgp2 gp2_s 0 0 dvdd dvdd gp2 sky130_fd_sc_hd__buf_1
xbrp2 rp2_s 0 0 dvdd dvdd rp2 sky130_fd_sc_hd__buf_1
xbgn2 gn2_s 0 0 dvdd dvdd gn2 sky130_fd_sc_hd__buf_1
xbrn2 rn2_s 0 0 dvdd dvdd rn2 sky130_fd_sc_hd__buf_1
xbgp1 gp1_s 0 0 dvdd dvdd gp1 sky130_fd_sc_hd__buf_1
xbrp1 rp1_s 0 0 dvdd dvdd rp1 sky130_fd_sc_hd__buf_1
xbgn1 gn1_s 0 0 dvdd dvdd gn1 sky130_fd_sc_hd__buf_1
xbrn1 rn1_s 0 0 dvdd dvdd rn1 sky130_fd_sc_hd__buf_1
xbgp0 gp0_s 0 0 dvdd dvdd gp0 sky130_fd_sc_hd__buf_1
xbrp0 rp0_s 0 0 dvdd dvdd rp0 sky130_fd_sc_hd__buf_1
xbgn0 gn0_s 0 0 dvdd dvdd gn0 sky130_fd_sc_hd__buf_1
xbrn0 rn0_s 0 0 dvdd dvdd rn0 sky130_fd_sc_hd__buf_1

* analog core
xcore vinp vinn vref vcm clk ck trk en
+ rp8 rp7 rp6 rp5 rp4 rp3 rp2 rp1 rp0 gp8 gp7 gp6 gp5 gp4 gp3 gp2 gp1 gp0
+ rn8 rn7 rn6 rn5 rn4 rn3 rn2 rn1 rn0 gn8 gn7 gn6 gn5 gn4 gn3 gn2 gn1 gn0
+ outp outn avdd 0 sq_core

* Load outputs and ck with the controller's input cells
xloutp outp 0 0 dvdd dvdd outp_l sky130_fd_sc_hd__buf_1
xloutn outn 0 0 dvdd dvdd outn_l sky130_fd_sc_hd__buf_1
xlck ck 0 0 dvdd dvdd ck_l sky130_fd_sc_hd__buf_1

* Probe the latch nodes; these sources only read
blcm latch_cm 0 v=(v(xcore.xcmp.latchp)+v(xcore.xcmp.latchn))/2
bldf latch_diff 0 v=v(xcore.xcmp.latchp)-v(xcore.xcmp.latchn)

.save v(ck) v(outp) v(outn) v(xcore.topp) v(xcore.topn) v(latch_cm) v(latch_diff)

.csparam half={vdd/2}
.csparam lsb={lsb}
.csparam e1={e1}
.csparam per={per}

* Each decision's latch nodes rise together before they split. Their difference at a common
* level of 0.3 V is linear in the comparator's effective input over several LSB, and its sign
* is the decision, so the threshold is the residue less that difference over the gain. The gain
* and the threshold without history come from two sign decisions at +-0.5 LSB from track.
* Each run then ends in a decision near zero: eight lows after a high (about -0.25 LSB, against
* the run), its mirror, nine lows from near negative full scale (0.25 LSB), and its mirror.
.control
* Keep steps at 0.2 ns or less: at 1 ns the latch readout drowns in solver ringing
set step = 0.2n

* Calibrate on the sign decision
set reads = ( )
set residues = ( )
foreach x 0.5 -0.5
  alterparam vx=$x
  reset
  tran $step 145n
  meas tran fall_time when v(ck)=$&half fall=1 td=$&e1
  let before = fall_time - 1n
  meas tran top_p find v(xcore.topp) at=$&before
  meas tran top_n find v(xcore.topn) at=$&before
  meas tran read find v(latch_diff) when v(latch_cm)=0.3 rise=1 td=$&fall_time
  let residue = (top_p - top_n) / lsb
  set reads = ( $reads "$&read" )
  set residues = ( $residues "$&residue" )
end
let gain = ($reads[1] - $reads[2]) / ($residues[1] - $residues[2])
let fresh = $residues[1] - $reads[1] / gain
let sample_gain = $residues[1] - $residues[2]
let gain_mv_per_lsb = gain * 1000
echo "memory_gain_mv_per_lsb = $&gain_mv_per_lsb"
echo "memory_fresh_threshold_lsb = $&fresh"
set gain = "$&gain"
set fresh = "$&fresh"
set sample_gain = "$&sample_gain"

* Take the last decision of each run. The last two runs move all nine pairs one way; their
* inputs come from a run of the same moves at zero input, whose residue is the array's whole
* reach at this corner, so that they leave 0.25 LSB after nine steps. Taking the reach from one
* unit's step instead scaled the array's small ratio errors by 511, about 20 LSB off.
set firsts = ( 1 0 0 1 )
set runs = ( 0 1 0 1 )
set inputs = ( 0.75 -0.75 0 0 )
set shifts = ( )
set case = 1
while $case le 4
  alterparam dfirst=$firsts[$case]
  alterparam drun=$runs[$case]
  if $case = 3
    alterparam vx=0
    reset
    tran $step 842n
    let last = e1 + 9 * per - 5n
    meas tran fall_time when v(ck)=$&half fall=1 td=$&last
    let before = fall_time - 1n
    meas tran top_p find v(xcore.topp) at=$&before
    meas tran top_n find v(xcore.topn) at=$&before
    let reach = (top_p - top_n) / lsb
    let full = (0.25 - reach) / $sample_gain
    let mirror = -full
    echo "reach: $&reach LSB at zero input"
    set inputs = ( 0.75 -0.75 "$&full" "$&mirror" )
  end
  alterparam vx=$inputs[$case]
  reset
  tran $step 842n
  let last = e1 + 9 * per - 5n
  meas tran fall_time when v(ck)=$&half fall=1 td=$&last
  let before = fall_time - 1n
  meas tran top_p find v(xcore.topp) at=$&before
  meas tran top_n find v(xcore.topn) at=$&before
  meas tran read find v(latch_diff) when v(latch_cm)=0.3 rise=1 td=$&fall_time
  let residue = (top_p - top_n) / lsb
  let shift = residue - read / $gain - $fresh
  echo "run $case: input $inputs[$case] LSB, last residue $&residue LSB, shift $&shift LSB"
  set shifts = ( $shifts "$&shift" )
  let next = $case + 1
  set case = "$&next"
end

* Report each run and the worst of the four
let after_lows = $shifts[1]
let after_highs = $shifts[2]
let full_lows = $shifts[3]
let full_highs = $shifts[4]
let worst = max(max(abs(after_lows), abs(after_highs)), max(abs(full_lows), abs(full_highs)))
echo "memory_shift_after_lows_lsb = $&after_lows"
echo "memory_shift_after_highs_lsb = $&after_highs"
echo "memory_shift_full_lows_lsb = $&full_lows"
echo "memory_shift_full_highs_lsb = $&full_highs"
echo "memory_shift_lsb = $&worst"
quit
.endc
.end
