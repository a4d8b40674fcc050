MSB driver step into its group

* Step timing
.param tclk=76.9n tedge=20n
.param tlaunch={tedge+1n}
.param tsettle={tedge+2*tclk}
.param lsb={2*vref/1024}

* Supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Reference with its source impedance and 40 pF of decap at the low capacitor corner
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 50
xcref0 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref3 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref4 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref5 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref6 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref7 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref8 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Common mode with its source impedance and 10 pF of decap at the low capacitor corner
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 200
xccm0 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=40
xccm1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=40
xccm2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=40

* Sixteen and 256 array units of 3 x 3 um, top plate first
.subckt msb_units16 top bottom
xu0 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu1 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu2 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu3 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu4 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu5 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu6 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu7 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu8 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu9 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu10 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu11 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu12 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu13 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu14 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xu15 top bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends msb_units16
.subckt msb_units256 top bottom
xs0 top bottom msb_units16
xs1 top bottom msb_units16
xs2 top bottom msb_units16
xs3 top bottom msb_units16
xs4 top bottom msb_units16
xs5 top bottom msb_units16
xs6 top bottom msb_units16
xs7 top bottom msb_units16
xs8 top bottom msb_units16
xs9 top bottom msb_units16
xs10 top bottom msb_units16
xs11 top bottom msb_units16
xs12 top bottom msb_units16
xs13 top bottom msb_units16
xs14 top bottom msb_units16
xs15 top bottom msb_units16
.ends msb_units256

* MSB group and the rest of each array, whose other plates stay at vcm
xgroupp topp bp msb_units256
xgroupn topn bn msb_units256
xrestp topp vcm msb_units256
xrestn topn vcm msb_units256

* Bottom-plate parasitic of b8 measured on the extracted array, which does not change with the
* corner, and the bus to the array as sq_core estimates it
cparp bp 0 277.4f
cparn bn 0 277.4f
cbusp bp 0 5f
cbusn bn 0 5f

* Top-plate parasitic of the extracted array and the comparator, sampler and wiring load
ctopp topp 0 75.4f
ctopn topn 0 75.4f
cloadp topp 0 280f
cloadn topn 0 280f

* Precharge the top plates to vcm
* The switch opens 16 ns before the step, so its charge injection is part of the settled value.
vpre presrc 0 pwl(0 {dvdd} 3n {dvdd} 5n 0)
rpre presrc prein 50
xbpre prein 0 0 dvdd dvdd pre sky130_fd_sc_hd__buf_2
xmprep topp pre vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpren topn pre vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Launch the step through the controller's kit buffer
vstep stepsrc 0 pwl(0 0 {tlaunch} 0 {tlaunch+2n} {dvdd})
rstep stepsrc stepin 50
xbgp stepin 0 0 dvdd dvdd gp sky130_fd_sc_hd__buf_2
xbrn stepin 0 0 dvdd dvdd rn sky130_fd_sc_hd__buf_2
xbhold 0 0 0 dvdd dvdd hold sky130_fd_sc_hd__buf_2

* The two MSB drivers, p side to ground and n side to vref
xdrvp bp hold gp vref vcm avdd 0 sq_dacdrv256
xdrvn bn rn hold vref vcm avdd 0 sq_dacdrv256

.save v(topp) v(topn) v(gp) v(vref)
.csparam supply = {dvdd}
.csparam lsb = {lsb}
.csparam reference = {vref}
.csparam tedge = {tedge}
.csparam tsettle = {tsettle}

.control
tran 0.05n $&tsettle

* Step and the settled value two clocks after it
meas tran tinput when v(gp)=$&supply/2 rise=1
meas tran vstartp find v(topp) at=$&tedge
meas tran vstartn find v(topn) at=$&tedge
meas tran vsettledp find v(topp) at=$&tsettle
meas tran vsettledn find v(topn) at=$&tsettle
let step = abs(vsettledp - vsettledn - vstartp + vstartn) / lsb
echo "step_lsb = $&step"

* Residue 25 ns after the input edge, each side and together
let budget = tinput + 25n
meas tran vbudgetp find v(topp) at=$&budget
meas tran vbudgetn find v(topn) at=$&budget
let residue_gnd = abs(vbudgetp - vsettledp) / lsb
let residue_ref = abs(vbudgetn - vsettledn) / lsb
let residue = abs(vbudgetp - vbudgetn - vsettledp + vsettledn) / lsb
echo "residue_gnd_lsb = $&residue_gnd"
echo "residue_ref_lsb = $&residue_ref"
echo "residue_lsb = $&residue"

* Single-pole time constant that leaves the same residue
let tau = 25 / ln(step / residue)
echo "tau_ns = $&tau"

* Reference droop in the first 25 ns
let after = tedge + 25n
meas tran vrefmin min v(vref) from=$&tedge to=$&after
let droop = (reference - vrefmin) * 1e3
echo "vref_droop_mv = $&droop"
.endc

.end
