squall-merge sampler: on-resistance at the top of the range and hold droop

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Two tracks of 231 ns, each after a hold, through a kit buffer
vtrack trk_s 0 pwl(0 0 400n 0 402n {dvdd} 631n {dvdd} 633n 0
+ 1440n 0 1442n {dvdd} 1671n {dvdd} 1673n 0)
rtrack trk_s trk_drive 50
xtrack trk_drive 0 0 dvdd dvdd trk sky130_fd_sc_hd__buf_2

* Hold the comparator in reset: ck high, en low
xtie 0 0 dvdd dvdd ck en sky130_fd_sc_hd__conb_1

* Common mode through 200 ohm with 10.9 pF of MIM decap
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 200
xdecap1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap3 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap4 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap5 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap6 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Full-scale inputs, 100 ohm a side
* The first track takes vinp at the top of the range and the second vinn. Each input jumps to
* the opposite extreme 10 ns after its sampling instant, so the off switches hold off the
* full range for the whole hold.
.param high={vcm + 0.6} low={vcm - 0.6}
vinp_s srcp 0 pwl(0 {high} 642n {high} 644n {low} 1682n {low} 1684n {high})
vinn_s srcn 0 pwl(0 {low} 642n {low} 644n {high} 1682n {high} 1684n {low})
rinp srcp vinp 100
rinn srcn vinn 100

* Test currents into the top plates while tracking
* +-50 uA around the settled input, 60 ns each, off 30 ns before sampling. The plates
* settle with (Ron + 100 ohm) x 10.5 pF, about 2 ns, so 60 ns leaves them settled.
iprobep 0 topp pwl(0 0 480n 0 482n 50u 540n 50u 542n -50u 600n -50u 602n 0)
iproben 0 topn pwl(0 0 1520n 0 1522n 50u 1580n 50u 1582n -50u 1640n -50u 1642n 0)

* samplers, arrays with every bottom plate on vcm, comparator input and wiring
xsp vinp topp trk avdd 0 sq_bootstrap
xsn vinn topn trk avdd 0 sq_bootstrap
xarrayp topp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sq_cdac
xarrayn topn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 sq_cdac
xcomparator topp topn ck en outp outn avdd 0 sq_comparator
cwirep topp 0 30f
cwiren topn 0 30f

* Tighten reltol: the droop budget is 0.59 mV on a 1.2 V plate
.options reltol=1e-5
.save v(trk) v(vinp) v(vinn) v(topp) v(topn)
.tran 0.2n 2470n 0 1n

* On-resistance: the switch voltage per switch current, +50 uA against -50 uA
.meas tran pos_top_p find v(topp) at=535n
.meas tran pos_in_p find v(vinp) at=535n
.meas tran neg_top_p find v(topp) at=595n
.meas tran neg_in_p find v(vinp) at=595n
.meas tran pos_top_n find v(topn) at=1575n
.meas tran pos_in_n find v(vinn) at=1575n
.meas tran neg_top_n find v(topn) at=1635n
.meas tran neg_in_n find v(vinn) at=1635n
.meas tran sampler_ron_p_ohm param='((pos_top_p - pos_in_p) - (neg_top_p - neg_in_p)) / 100u'
.meas tran sampler_ron_n_ohm param='((pos_top_n - pos_in_n) - (neg_top_n - neg_in_n)) / 100u'
.meas tran sampler_ron_ohm param='max(sampler_ron_p_ohm, sampler_ron_n_ohm)'

* Held input at the top of the range at the end of track, for reference
.meas tran sampler_track_in_v find v(vinp) at=625n

* Droop over 770 ns from 20 ns after each sampling instant, once the input has jumped
.meas tran first_topp_start find v(topp) at=652n
.meas tran first_topn_start find v(topn) at=652n
.meas tran first_topp_end find v(topp) at=1422n
.meas tran first_topn_end find v(topn) at=1422n
.meas tran second_topp_start find v(topp) at=1692n
.meas tran second_topn_start find v(topn) at=1692n
.meas tran second_topp_end find v(topp) at=2462n
.meas tran second_topn_end find v(topn) at=2462n
.meas tran first_droop_lsb param='((first_topp_end - first_topn_end) - (first_topp_start - first_topn_start)) / (2.4 / 1024)'
.meas tran second_droop_lsb param='((second_topp_end - second_topn_end) - (second_topp_start - second_topn_start)) / (2.4 / 1024)'
.meas tran sampler_droop_signed_lsb param='abs(first_droop_lsb) > abs(second_droop_lsb) ? first_droop_lsb : second_droop_lsb'
.meas tran sampler_droop_lsb param='abs(sampler_droop_signed_lsb)'

* Feedthrough of the input jump through the off switches, 8 ns to 20 ns after sampling
.meas tran first_topp_before find v(topp) at=640n
.meas tran first_topn_before find v(topn) at=640n
.meas tran sampler_feedthrough_lsb param='((first_topp_start - first_topn_start) - (first_topp_before - first_topn_before)) / (2.4 / 1024)'
.end
