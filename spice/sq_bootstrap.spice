* Bootstrapped sampling switch

.subckt sq_bootstrap vin vout trk avdd avss

* Buffer trk into hold and track
* The MOS loads slow both edges, which keeps the Miller kicks on the nodes that sit at
* avdd under 40 mV at 1.9 V.
xhold_p hold trk avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow edge into the load
xhold_n hold trk avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ balanced with the PMOS
xhold_load avss hold avss avss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 35 fF edge load
xtrack_p track hold avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the hold inverter
xtrack_n track hold avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the hold inverter
xtrack_load avss track avss avss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 35 fF edge load

* Main switch
xswitch vin gate vout avss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 62 ohm at 1.2 V at ss_hot, 14 to 16 fF on vout in hold

* Boot capacitor, met3 plate on the bottom
xboot boot_top boot_bottom sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF leaves 0.95 avdd of gate drive after sharing

* Hold the bottom plate near ground until late rises
* At the start of hold the falling gate still pulls the boot capacitor down through the link,
* and the bottom plate floats once the input device opens. At the bottom of the input range it
* fell to -77 mV, which put 1.968 V across the link devices at ss, -40 C, 1.9 V.
xbottom_load boot_bottom avss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, keeps the plate within 20 mV of ground

* Charge the capacitor in hold
xcharge avdd gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so it draws little from the plate before the bottom falls
xground boot_bottom late avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate under 0.1 V within 0.3 ns of late

* Place the capacitor across gate and source in track
xinput vin gate boot_bottom avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the bottom-plate charge from vin
xlink gate link_gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, sets the 3 ns gate rise at tt
xlink_on link_gate gate boot_bottom avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds link_gate, weaker than the kill
xlink_start link_gate track boot_bottom avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the kill at the start of track
xlink_off link_gate track avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamps link_gate near avdd in hold

* Open the link as soon as the gate starts to fall
* The bottom plate is still on vin then, so any charge the link takes from the boot
* capacitor would come out of the input. The kill device pulls link_gate towards boot_top
* and link_off clamps it near avdd, which leaves the link only weakly on at the top of the
* input range until the bottom plate falls.
xlink_kill link_gate gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so link_off holds link_gate under 1.95 V

* Discharge the gate in hold
* The cascode sits in its own p-well in deep n-well, tied to its source, because its drain
* reaches vin + avdd. The weak pull sets a gate slope of 1 to 2 V/ns, and pull_mid stays
* near avdd less a threshold until the gate comes down to it.
xcascode gate avdd pull_mid pull_mid sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold keeps pull_mid high at ss_cold
xmid pull_mid hold avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pull_mid at avdd in track
xmid_load avss pull_mid avss avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ absorbs the hold edge
xpull pull_mid hold avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ current limit that sets the gate slope

* Sense the fall of the gate
* The divider copies about half of the gate step onto sense, which is held at avdd in track.
* Late rises once the gate has fallen by 0.7 to 1.1 avdd: after the input device has opened,
* so the bottom plate takes no charge from vin, and while boot_top to gate is still under
* 1.6 V. The divider keeps this window at every corner, which a delay chain does not.
xsense_couple gate sense sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 19.8 fF
xsense_load sense avss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 $ 13.0 fF, plus about 3 fF of devices
xlate_p late sense avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trip point a little above avdd/2
xlate_n late sense avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Restore sense
* The keeper turns on 3 to 4 ns into track, after most of the gate rise, so that the rise
* does not lift sense above avdd. The reset is slow enough that sense still follows the
* gate down before it is cleared.
xkeep_p keep_gate track avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ releases the keeper quickly in hold
xkeep_n keep_gate track avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow turn-on of the keeper
xkeep_load avss keep_gate avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 130 fF, also absorbs kicks from sense
xkeep sense keep_gate avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small overlap onto sense
xreset sense hold reset_mid avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch
xreset_slow reset_mid avdd avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, clears sense during hold

.ends sq_bootstrap
