Clock buffer testbench

.param per = 76.9n
.param tstop = {3*per + 5n}

* Supply both domains
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* Drive the buffer with 13 MHz at 50 % duty from a 50 ohm source
vck cksrc 0 pulse(0 {vdd} 1n 2n 2n {per/2 - 2n} {per})
rck cksrc ckin 50
xdut ckin ck avdd 0 sq_clkbuf

* Load ck as in the macro: the comparator, the controller's clock input cell and 20 fF of wiring
xcmp inp inn ck en outp outn avdd 0 sq_comparator
xckpin ck 0 0 dvdd dvdd ck_b sky130_fd_sc_hd__buf_1
cckwire ck 0 20f

* Let the comparator decide in every low half, one LSB apart at mid-scale
vinp inp 0 {vcm + 1.17m}
vinn inn 0 {vcm - 1.17m}
ven ensrc 0 pwl(0 0 5n 0 7n {dvdd})
xenbuf ensrc 0 0 dvdd dvdd en sky130_fd_sc_hd__buf_2
xloadp outp 0 0 dvdd dvdd loadp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 dvdd dvdd loadn sky130_fd_sc_hd__buf_2

.save v(ck) v(ckin)

* Take both edges of the second and third clocks
.meas tran rise2 trig v(ck) val={0.1*vdd} rise=1 td={per} targ v(ck) val={0.9*vdd} rise=1 td={per}
.meas tran fall2 trig v(ck) val={0.9*vdd} fall=1 td={per} targ v(ck) val={0.1*vdd} fall=1 td={per}
.meas tran rise3 trig v(ck) val={0.1*vdd} rise=1 td={2*per} targ v(ck) val={0.9*vdd} rise=1 td={2*per}
.meas tran fall3 trig v(ck) val={0.9*vdd} fall=1 td={2*per} targ v(ck) val={0.1*vdd} fall=1 td={2*per}
.meas tran clk_edge_ns param='max(max(rise2, fall2), max(rise3, fall3))*1e9'

* Compare the high time of ck with that of ckin in the same clocks
.meas tran high2 trig v(ck) val={vdd/2} rise=1 td={per} targ v(ck) val={vdd/2} fall=1 td={per}
.meas tran high3 trig v(ck) val={vdd/2} rise=1 td={2*per} targ v(ck) val={vdd/2} fall=1 td={2*per}
.meas tran inhigh2 trig v(ckin) val={vdd/2} rise=1 td={per} targ v(ckin) val={vdd/2} fall=1 td={per}
.meas tran inhigh3 trig v(ckin) val={vdd/2} rise=1 td={2*per} targ v(ckin) val={vdd/2} fall=1 td={2*per}
.meas tran duty_err_pct param='max(abs(high2 - inhigh2), abs(high3 - inhigh3))/per*100'

.csparam tstop = {tstop}

.control
tran 5p $&tstop
quit
.endc

.end
