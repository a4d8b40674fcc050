MSB step of the DAC drivers

* Clock and step timing
.param tclk=76.9n tedge=20n
.param tlaunch={tedge+1n}
.param tfall={tedge+0.43*tclk}
.param tsettle={tedge+2*tclk}
.param lsb={2*vref/1024}

* Supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Reference with its source impedance and decap
* Size the decaps to reach 40 pF and 10 pF at the low capacitor corner.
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

* Common mode with its source impedance and decap
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 200
xccm0 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=40
xccm1 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=40
xccm2 vcm 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=40

* Arrays and top-plate loads
xcdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vcm 0 sq_cdac
xcdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcm 0 sq_cdac
cloadp topp 0 280f
cloadn topn 0 280f

* Precharge the top plates to vcm
* The switch opens 16 ns before the clock edge, so its charge injection is part of the settled value.
vpre presrc 0 pwl(0 {dvdd} 3n {dvdd} 5n 0)
rpre presrc prein 50
xbpre prein 0 0 dvdd dvdd pre sky130_fd_sc_hd__buf_2
xmprep topp pre vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpren topn pre vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Launch the MSB decision after the clock edge
vstep stepsrc 0 pwl(0 0 {tlaunch} 0 {tlaunch+2n} {dvdd})
rstep stepsrc stepin 50
xbgp stepin 0 0 dvdd dvdd gp8 sky130_fd_sc_hd__buf_2
xbrn stepin 0 0 dvdd dvdd rn8 sky130_fd_sc_hd__buf_2

* Hold every other request low
xbhold 0 0 0 dvdd dvdd hold sky130_fd_sc_hd__buf_2

* Drivers, p side to ground and n side to vref
xdrvp8 bp8 hold gp8 vref vcm avdd 0 sq_dacdrv256
xdrvn8 bn8 rn8 hold vref vcm avdd 0 sq_dacdrv256
xdrvp7 bp7 hold hold vref vcm avdd 0 sq_dacdrv128
xdrvn7 bn7 hold hold vref vcm avdd 0 sq_dacdrv128
xdrvp6 bp6 hold hold vref vcm avdd 0 sq_dacdrv64
xdrvn6 bn6 hold hold vref vcm avdd 0 sq_dacdrv64
xdrvp5 bp5 hold hold vref vcm avdd 0 sq_dacdrv32
xdrvn5 bn5 hold hold vref vcm avdd 0 sq_dacdrv32
xdrvp4 bp4 hold hold vref vcm avdd 0 sq_dacdrv16
xdrvn4 bn4 hold hold vref vcm avdd 0 sq_dacdrv16
xdrvp3 bp3 hold hold vref vcm avdd 0 sq_dacdrv8
xdrvn3 bn3 hold hold vref vcm avdd 0 sq_dacdrv8
xdrvp2 bp2 hold hold vref vcm avdd 0 sq_dacdrv4
xdrvn2 bn2 hold hold vref vcm avdd 0 sq_dacdrv4
xdrvp1 bp1 hold hold vref vcm avdd 0 sq_dacdrv2
xdrvn1 bn1 hold hold vref vcm avdd 0 sq_dacdrv2
xdrvp0 bp0 hold hold vref vcm avdd 0 sq_dacdrv2
xdrvn0 bn0 hold hold vref vcm avdd 0 sq_dacdrv2

.save v(topp) v(topn) v(vref) v(gp8) i(vavdd)
.save v(xdrvp8.tn) v(xdrvp8.ngate) v(xdrvn8.tn) v(xdrvn8.pgate)
.tran 0.05n {tsettle}

* Residue at the falling edge
.meas tran vfallp find v(topp) at={tfall}
.meas tran vfalln find v(topn) at={tfall}
.meas tran vfall param='vfallp-vfalln'
.meas tran vsettledp find v(topp) at={tsettle}
.meas tran vsettledn find v(topn) at={tsettle}
.meas tran vsettled param='vsettledp-vsettledn'
.meas tran residue_lsb param='abs(vfall-vsettled)/lsb'
.meas tran step_lsb param='abs(vsettled)/lsb'

* Residue against the 25 ns budget after a 3 ns path
.meas tran vbudgetp find v(topp) at={tedge+28n}
.meas tran vbudgetn find v(topn) at={tedge+28n}
.meas tran vbudget param='vbudgetp-vbudgetn'
.meas tran residue_budget_lsb param='abs(vbudget-vsettled)/lsb'
.meas tran tdriver when v(gp8)={dvdd/2} rise=1
.meas tran path_ns param='(tdriver-tedge)*1e9'

* Single-pole time constant that leaves the same residue
.meas tran tau_ns param='(tedge+28n-tdriver)*1e9/ln(step_lsb/residue_budget_lsb)'

* Break-before-make on both MSB drivers
.meas tran tvcmp when v(xdrvp8.tn)={vdd/2} fall=1
.meas tran tgnd when v(xdrvp8.ngate)={vdd/2} rise=1
.meas tran dead_gnd_ns param='(tgnd-tvcmp)*1e9'
.meas tran tvcmn when v(xdrvn8.tn)={vdd/2} fall=1
.meas tran tref when v(xdrvn8.pgate)={vdd/2} fall=1
.meas tran dead_ref_ns param='(tref-tvcmn)*1e9'

* Reference droop and drive energy
.meas tran vrefmin min v(vref) from={tedge} to={tfall}
.meas tran vref_droop_mv param='(vref-vrefmin)*1e3'
.meas tran qavdd integ i(vavdd) from={tedge} to={tedge+20n}
.meas tran drive_pj param='-qavdd*vdd*1e12'

.end
