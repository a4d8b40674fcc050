squall-merge comparator memory: decisions on floating top plates after a run of equal decisions

.include ../spice/sq_core.spice

.param per=76.9231n
.param lsb={2.4/1024}
.param vx=0

* Select KLU, which runs this circuit about a fifth faster than the sparse solver
.options klu

* Decision that moves pair 8 and decision that moves each of pairs 7..0 (1 is high), and
* whether the pairs move at all
.param dfirst=1 drun=0 moves=1

* Decision held by the output latch before the first (1 high, -1 low, 0 as the operating point
* leaves it)
.param preset=0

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
vgp8 gp8_s 0 pwl(0 0 {e2} 0 {e2+0.1n} {dvdd*dfirst*moves})
vrp8 rp8_s 0 pwl(0 0 {e2} 0 {e2+0.1n} {dvdd*(1-dfirst)*moves})
vgn8 gn8_s 0 pwl(0 0 {e2} 0 {e2+0.1n} {dvdd*(1-dfirst)*moves})
vrn8 rn8_s 0 pwl(0 0 {e2} 0 {e2+0.1n} {dvdd*dfirst*moves})
vgp7 gp7_s 0 pwl(0 0 {e3} 0 {e3+0.1n} {dvdd*drun*moves})
vrp7 rp7_s 0 pwl(0 0 {e3} 0 {e3+0.1n} {dvdd*(1-drun)*moves})
vgn7 gn7_s 0 pwl(0 0 {e3} 0 {e3+0.1n} {dvdd*(1-drun)*moves})
vrn7 rn7_s 0 pwl(0 0 {e3} 0 {e3+0.1n} {dvdd*drun*moves})
vgp6 gp6_s 0 pwl(0 0 {e4} 0 {e4+0.1n} {dvdd*drun*moves})
vrp6 rp6_s 0 pwl(0 0 {e4} 0 {e4+0.1n} {dvdd*(1-drun)*moves})
vgn6 gn6_s 0 pwl(0 0 {e4} 0 {e4+0.1n} {dvdd*(1-drun)*moves})
vrn6 rn6_s 0 pwl(0 0 {e4} 0 {e4+0.1n} {dvdd*drun*moves})
vgp5 gp5_s 0 pwl(0 0 {e5} 0 {e5+0.1n} {dvdd*drun*moves})
vrp5 rp5_s 0 pwl(0 0 {e5} 0 {e5+0.1n} {dvdd*(1-drun)*moves})
vgn5 gn5_s 0 pwl(0 0 {e5} 0 {e5+0.1n} {dvdd*(1-drun)*moves})
vrn5 rn5_s 0 pwl(0 0 {e5} 0 {e5+0.1n} {dvdd*drun*moves})
vgp4 gp4_s 0 pwl(0 0 {e6} 0 {e6+0.1n} {dvdd*drun*moves})
vrp4 rp4_s 0 pwl(0 0 {e6} 0 {e6+0.1n} {dvdd*(1-drun)*moves})
vgn4 gn4_s 0 pwl(0 0 {e6} 0 {e6+0.1n} {dvdd*(1-drun)*moves})
vrn4 rn4_s 0 pwl(0 0 {e6} 0 {e6+0.1n} {dvdd*drun*moves})
vgp3 gp3_s 0 pwl(0 0 {e7} 0 {e7+0.1n} {dvdd*drun*moves})
vrp3 rp3_s 0 pwl(0 0 {e7} 0 {e7+0.1n} {dvdd*(1-drun)*moves})
vgn3 gn3_s 0 pwl(0 0 {e7} 0 {e7+0.1n} {dvdd*(1-drun)*moves})
vrn3 rn3_s 0 pwl(0 0 {e7} 0 {e7+0.1n} {dvdd*drun*moves})
vgp2 gp2_s 0 pwl(0 0 {e8} 0 {e8+0.1n} {dvdd*drun*moves})
vrp2 rp2_s 0 pwl(0 0 {e8} 0 {e8+0.1n} {dvdd*(1-drun)*moves})
vgn2 gn2_s 0 pwl(0 0 {e8} 0 {e8+0.1n} {dvdd*(1-drun)*moves})
vrn2 rn2_s 0 pwl(0 0 {e8} 0 {e8+0.1n} {dvdd*drun*moves})
vgp1 gp1_s 0 pwl(0 0 {e9} 0 {e9+0.1n} {dvdd*drun*moves})
vrp1 rp1_s 0 pwl(0 0 {e9} 0 {e9+0.1n} {dvdd*(1-drun)*moves})
vgn1 gn1_s 0 pwl(0 0 {e9} 0 {e9+0.1n} {dvdd*(1-drun)*moves})
vrn1 rn1_s 0 pwl(0 0 {e9} 0 {e9+0.1n} {dvdd*drun*moves})
vgp0 gp0_s 0 pwl(0 0 {e10} 0 {e10+0.1n} {dvdd*drun*moves})
vrp0 rp0_s 0 pwl(0 0 {e10} 0 {e10+0.1n} {dvdd*(1-drun)*moves})
vgn0 gn0_s 0 pwl(0 0 {e10} 0 {e10+0.1n} {dvdd*(1-drun)*moves})
vrn0 rn0_s 0 pwl(0 0 {e10} 0 {e10+0.1n} {dvdd*drun*moves})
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

* Set the output latch while en holds the comparator in reset
ipresetp 0 outp pwl(0 0 5n 0 6n {1m*max(preset,0)} 14n {1m*max(preset,0)} 15n 0)
ipresetn 0 outn pwl(0 0 5n 0 6n {1m*max(-preset,0)} 14n {1m*max(-preset,0)} 15n 0)

* Step the residue between repeated decisions, through 5 fF into each top plate (0.05 %)
vinjp injp 0 pwl(0 0 3u 0)
vinjn injn 0 pwl(0 0 3u 0)
cinjp injp xcore.topp 5f
cinjn injn xcore.topn 5f

* Probe the latch nodes; these sources only read
blcm latch_cm 0 v=(v(xcore.xcmp.latchp)+v(xcore.xcmp.latchn))/2
bldf latch_diff 0 v=v(xcore.xcmp.latchp)-v(xcore.xcmp.latchn)

.save v(ck) v(outp) v(outn) v(xcore.topp) v(xcore.topn) v(latch_cm) v(latch_diff)

.csparam half={vdd/2}
.csparam lsb={lsb}
.csparam e1={e1}
.csparam per={per}
.csparam e10={e10}

* Each search finds the residue at which one decision flips by deciding on both sides of it.
* The sign decision is searched over short runs of its own, once after a high and once after a
* low held in the output latch, and the mean of the two is the reference for the shifts. At
* ff_cold_hv the two lay 0.41 LSB apart. A whole run for every decision of the full runs would
* take several minutes, so after the bench's own tenth decision the same decision is repeated
* every other period in the same DAC state, with the residue stepped through the 5 fF
* capacitors at the edge where a pair would move. The period between two repeats forces a
* decision of the ninth's sign, because the threshold follows the previous decision: at tt a
* repeat after a low needed 0.08 LSB more than the bench's own after highs.
* A search keeps the highest residue that decided low and the lowest that decided high, and
* stops once they lie within 2.5 half bands, taking the threshold at their mean. It aims first
* where the latch readout of its first decision puts the threshold, or for a mirror run at the
* mirror of its twin's, and doubles its step until it holds both sides.
* Searches 3 to 6 end in the tenth decision: a high then eight lows, its mirror, nine lows
* from near negative full scale, and its mirror.
.control
* Keep steps at 0.2 ns or less: at 0.5 ns one decision at -0.19 LSB came out high
set step = 0.2n
set half_band = 0.02
set most_runs = 12

* Calibrate the readout on the sign decision at +-0.5 LSB
set reads = ( )
set residues = ( )
set decisions = ( )
foreach x 0.5 -0.5
  alterparam vx=$x
  reset
  tran $step 150n
  meas tran fall_time when v(ck)=$&half fall=1 td=$&e1
  let before = fall_time - 1n
  let after = fall_time + 8n
  meas tran top_p find v(xcore.topp) at=$&before
  meas tran top_n find v(xcore.topn) at=$&before
  meas tran read find v(latch_diff) when v(latch_cm)=0.3 rise=1 td=$&fall_time
  meas tran out_p find v(outp) at=$&after
  meas tran out_n find v(outn) at=$&after
  let residue = (top_p - top_n) / lsb
  let decision = out_p gt out_n
  set reads = ( $reads "$&read" )
  set residues = ( $residues "$&residue" )
  set decisions = ( $decisions "$&decision" )
end
if ($decisions[1] ne 1) or ($decisions[2] ne 0)
  echo "Error: the sign decisions at +-0.5 LSB came out $decisions[1] and $decisions[2]"
  quit
end
let gain = ($reads[1] - $reads[2]) / ($residues[1] - $residues[2])
let readout_fresh = $residues[1] - $reads[1] / gain
let sample_gain = $residues[1] - $residues[2]
let gain_mv_per_lsb = gain * 1000
echo "memory_gain_mv_per_lsb = $&gain_mv_per_lsb"
set gain = "$&gain"
set readout_fresh = "$&readout_fresh"
set sample_gain = "$&sample_gain"

* Take the array's whole reach in a full run from a run at zero input. One unit's step times
* 511 scaled the array's small ratio errors to about 20 LSB.
alterparam dfirst=0
alterparam drun=0
alterparam vx=0
reset
tran $step 842n
let watch = e10
meas tran fall_time when v(ck)=$&half fall=1 td=$&watch
let before = fall_time - 1n
meas tran top_p find v(xcore.topp) at=$&before
meas tran top_n find v(xcore.topn) at=$&before
let reach = (top_p - top_n) / lsb
echo "reach: $&reach LSB at zero input"
set reach = "$&reach"

* Search each decision in turn; a step moves the residue by about 0.4 LSB a volt
set firsts = ( 1 1 1 0 0 1 )
set runs = ( 0 0 0 1 0 1 )
set presets = ( 1 -1 0 0 0 0 )
set step_gain = 0.4
set thresholds = ( )
set readout_shifts = ( )
set search = 1
while $search le 6
  alterparam dfirst=$firsts[$search]
  alterparam drun=$runs[$search]
  alterparam preset=$presets[$search]
  if $search le 2
    let first_edge = e1
    set stop = 150n
  else
    let first_edge = e10
    let stop = e10 + 2 * $most_runs * per
    set stop = "$&stop"
  end
  set first_edge = "$&first_edge"

  * Place the first decision from the calibration, the old inputs, the reach or the twin
  set low_x = -1e9
  set high_x = 1e9
  set guess = "$readout_fresh"
  set from_readout = 1
  if $search eq 1
    let input = 0.5 + ($readout_fresh - $residues[1]) / $sample_gain
  end
  if $search eq 2
    let guess = 2 * $readout_fresh - $twin_threshold
    let input = 0.5 + (guess - $residues[1]) / $sample_gain
    set guess = "$&guess"
    set from_readout = 0
  end
  if $search eq 3
    let input = 0.75
  end
  if ($search eq 4) or ($search eq 6)
    let guess = 2 * $fresh - $twin_threshold
    let input = -($twin_input + (-guess - $twin_residue) / $sample_gain)
    set guess = "$&guess"
    set from_readout = 0
  end
  if $search eq 5
    let input = ($readout_fresh - $reach) / $sample_gain
  end
  set input = "$&input"
  set first_input = "$input"

  set level = 0
  set levels_p = "0 0"
  set levels_n = "0 0"
  set span = "$half_band"
  set tries = 0
  set found = 0
  while $found eq 0
    * Run anew for the sign decision and each first decision, else resume with the new step
    if ($search le 2) or ($tries eq 0)
      alterparam vx=$input
      reset
      delete all
      if $search gt 2
        let pauses = 0
        while pauses lt $most_runs
          let pause = $first_edge + 2 * pauses * per + 50n
          stop when time = $&pause
          let pauses = pauses + 1
        end
      end
      tran $step $stop
      let edge = $first_edge
    else
      alter @vinjp[pwl] = [ $levels_p 3u $level ]
      alter @vinjn[pwl] = [ $levels_n 3u $level_n ]
      resume
      let edge = $first_edge + 2 * $tries * per
    end

    * Read the decision, and the forcing one before it
    meas tran fall_time when v(ck)=$&half fall=1 td=$&edge
    let before = fall_time - 1n
    let after = fall_time + 8n
    meas tran top_p find v(xcore.topp) at=$&before
    meas tran top_n find v(xcore.topn) at=$&before
    meas tran read find v(latch_diff) when v(latch_cm)=0.3 rise=1 td=$&fall_time
    meas tran out_p find v(outp) at=$&after
    meas tran out_n find v(outn) at=$&after
    if abs(out_p - out_n) lt $&half
      echo "Error: no decision in search $search at input $input LSB and step $level V"
      quit
    end
    if ($search gt 2) and ($tries gt 0)
      let forced_time = after - per
      meas tran forced_p find v(outp) at=$&forced_time
      meas tran forced_n find v(outn) at=$&forced_time
      if (forced_p gt forced_n) ne $runs[$search]
        echo "Error: the forcing decision in search $search did not follow the run"
        quit
      end
    end
    let residue = (top_p - top_n) / lsb
    let decision = out_p gt out_n
    let count = $tries + 1
    set tries = "$&count"
    echo "search $search, decision $tries: input $input LSB, step $level V, residue $&residue LSB, decision $&decision"

    * Take the readout's threshold as the guess after the first decision
    if $tries eq 1
      set first_residue = "$&residue"
      if $from_readout eq 1
        let estimate = residue - read / $gain
        let readout_shift = estimate - $readout_fresh
        set readout_shifts = ( $readout_shifts "$&readout_shift" )
        echo "search $search: readout shift $&readout_shift LSB"
        if abs(estimate - residue) lt 5
          set guess = "$&estimate"
        end
      end
    end

    * Learn the step's gain from the last two decisions
    if ($search gt 2) and ($tries gt 1)
      if abs($level - $last_level) gt 0.05
        let learned = (residue - $last_residue) / ($level - $last_level)
        if learned gt 0
          set step_gain = "$&learned"
        end
      end
    end
    set last_level = "$level"
    set last_residue = "$&residue"

    * Widen the bracket
    if (decision eq 0) and (residue gt $low_x)
      set low_x = "$&residue"
    end
    if (decision eq 1) and (residue lt $high_x)
      set high_x = "$&residue"
    end

    * Stop on a narrow bracket, else aim the next decision
    let low_x = $low_x
    let high_x = $high_x
    let guess = $guess
    let have_low = low_x gt -1e8
    let have_high = high_x lt 1e8
    if have_low and have_high and (low_x - high_x gt 2 * $half_band)
      echo "Error: decisions out of order in search $search"
      quit
    end
    if have_low and have_high and (high_x - low_x le 2.5 * $half_band)
      set found = 1
    else
      if $tries ge $most_runs
        echo "Error: no bracket of the threshold in search $search after $tries decisions"
        quit
      end
      if have_low and have_high
        let target = (low_x + high_x) / 2
        let below = guess - $half_band
        let above = guess + $half_band
        if (above gt low_x + $half_band / 2) and (above lt high_x - $half_band / 2)
          let target = above
        end
        if (below gt low_x + $half_band / 2) and (below lt high_x - $half_band / 2)
          let target = below
        end
      else
        if have_low
          let target = max(low_x, guess) + $span
        else
          let target = min(high_x, guess) - $span
        end
        let doubled = 2 * $span
        set span = "$&doubled"
      end

      * Move the input, or step the residue for the forcing decision and then onto the target.
      * The forcing decision sits one LSB, the step of pair 0, past whichever of target and
      * guess lies further to the run's side, as the ninth sat to the tenth in the bench's own
      * run, and at least 0.5 LSB past the reference so that it decides the run's way. Its
      * distance matters at ff_cold_hv: the full-lows threshold came out at 1.27 LSB with the
      * forcing decision at 1.17 or -0.5 LSB, while with it at -1.5 LSB a decision at 1.90 LSB
      * still came out low.
      if $search le 2
        let input = $input + (target - residue) / $sample_gain
        set input = "$&input"
      else
        let side = 2 * $runs[$search] - 1
        let forcing_residue = min(min(target, guess) - 1, $fresh - 0.5)
        if side gt 0
          let forcing_residue = max(max(target, guess) + 1, $fresh + 0.5)
        end
        let forcing_level = $level + (forcing_residue - residue) / $step_gain
        let next_level = $level + (target - residue) / $step_gain
        let forcing_edge = $first_edge + (2 * $tries - 1) * per
        let aim_edge = forcing_edge + per
        let forcing_end = forcing_edge + 1n
        let aim_end = aim_edge + 1n
        let level_n = -$level
        let forcing_level_n = -forcing_level
        let next_level_n = -next_level
        set levels_p = "$levels_p $&forcing_edge $level $&forcing_end $&forcing_level $&aim_edge $&forcing_level $&aim_end $&next_level"
        set levels_n = "$levels_n $&forcing_edge $&level_n $&forcing_end $&forcing_level_n $&aim_edge $&forcing_level_n $&aim_end $&next_level_n"
        set level = "$&next_level"
        set level_n = "$&next_level_n"
      end
    end
  end

  * Keep the threshold, and the first decision as this search's placement
  let threshold = (low_x + high_x) / 2
  echo "search $search: threshold $&threshold LSB between $&low_x and $&high_x after $tries decisions"
  set thresholds = ( $thresholds "$&threshold" )
  if $search eq 2
    let fresh = ($twin_threshold + threshold) / 2
    set fresh = "$&fresh"
  end
  set twin_threshold = "$&threshold"
  set twin_input = "$first_input"
  set twin_residue = "$first_residue"
  let next = $search + 1
  set search = "$&next"
end

* Report each shift from the sign decision's mean threshold, and the worst
let fresh = $fresh
let sign_after_high = $thresholds[1] - fresh
let sign_after_low = $thresholds[2] - fresh
let after_lows = $thresholds[3] - fresh
let after_highs = $thresholds[4] - fresh
let full_lows = $thresholds[5] - fresh
let full_highs = $thresholds[6] - fresh
let readout_after_lows = $readout_shifts[2]
let readout_full_lows = $readout_shifts[3]
let worst = max(max(abs(after_lows), abs(after_highs)), max(abs(full_lows), abs(full_highs)))
echo "memory_fresh_threshold_lsb = $&fresh"
echo "memory_sign_after_high_lsb = $&sign_after_high"
echo "memory_sign_after_low_lsb = $&sign_after_low"
echo "memory_readout_after_lows_lsb = $&readout_after_lows"
echo "memory_readout_full_lows_lsb = $&readout_full_lows"
echo "memory_shift_after_lows_lsb = $&after_lows"
echo "memory_shift_after_highs_lsb = $&after_highs"
echo "memory_shift_full_lows_lsb = $&full_lows"
echo "memory_shift_full_highs_lsb = $&full_highs"
echo "memory_shift_lsb = $&worst"
quit
.endc
.end
