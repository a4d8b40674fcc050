Group capacitances of the DAC array to its top plate

* The top plate ramps at 1 V/us, so each bottom-plate current in uA is that group's capacitance in pF
.param slope=1e6
vtop topsrc 0 pwl(0 {vcm} 0.1u {vcm} 1.1u {vcm+1})
rtop topsrc top 50

* Hold every bottom plate at ground through an ammeter, then step b8 and b7 in turn by 1 V
* at the same slope, with the top plate held
vb8 b8 0 pwl(0 0 1.3u 0 2.3u 1)
vb7 b7 0 pwl(0 0 2.5u 0 3.5u 1)
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vbd bd 0 0

xdut top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 sq_cdac

.save i(vtop) i(vb8) i(vb7) i(vb6) i(vb5) i(vb4) i(vb3) i(vb2) i(vb1) i(vb0) i(vbd)
.tran 5n 3.5u

* Average the currents over the settled part of the ramp
.meas tran itop avg i(vtop) from=0.5u to=1u
.meas tran i8 avg i(vb8) from=0.5u to=1u
.meas tran i7 avg i(vb7) from=0.5u to=1u
.meas tran i6 avg i(vb6) from=0.5u to=1u
.meas tran i5 avg i(vb5) from=0.5u to=1u
.meas tran i4 avg i(vb4) from=0.5u to=1u
.meas tran i3 avg i(vb3) from=0.5u to=1u
.meas tran i2 avg i(vb2) from=0.5u to=1u
.meas tran i1 avg i(vb1) from=0.5u to=1u
.meas tran i0 avg i(vb0) from=0.5u to=1u
.meas tran idummy avg i(vbd) from=0.5u to=1u

* Group capacitances and the top plate's own parasitic, in fF
.meas tran c_b8_ff param='i8/slope*1e15'
.meas tran c_b7_ff param='i7/slope*1e15'
.meas tran c_b6_ff param='i6/slope*1e15'
.meas tran c_b5_ff param='i5/slope*1e15'
.meas tran c_b4_ff param='i4/slope*1e15'
.meas tran c_b3_ff param='i3/slope*1e15'
.meas tran c_b2_ff param='i2/slope*1e15'
.meas tran c_b1_ff param='i1/slope*1e15'
.meas tran c_b0_ff param='i0/slope*1e15'
.meas tran c_bd_ff param='idummy/slope*1e15'
.meas tran c_rest_ff param='c_b7_ff+c_b6_ff+c_b5_ff+c_b4_ff+c_b3_ff+c_b2_ff+c_b1_ff+c_b0_ff+c_bd_ff'
.meas tran c_array_ff param='c_b8_ff+c_rest_ff'
.meas tran c_top_parasitic_ff param='-itop/slope*1e15-c_array_ff'

* Bottom-plate parasitic of b8 and b7: all the charge drawn by the ramped plate, less the part
* that reaches the top plate, over the group's own capacitance
.meas tran i8_step avg i(vb8) from=1.7u to=2.2u
.meas tran itop8_step avg i(vtop) from=1.7u to=2.2u
.meas tran i7_step avg i(vb7) from=2.9u to=3.4u
.meas tran itop7_step avg i(vtop) from=2.9u to=3.4u
.meas tran b8_parasitic_ff param='(-i8_step-itop8_step)/slope*1e15'
.meas tran b7_parasitic_ff param='(-i7_step-itop7_step)/slope*1e15'
.meas tran b8_parasitic_pct param='100*b8_parasitic_ff/c_b8_ff'
.meas tran b7_parasitic_pct param='100*b7_parasitic_ff/c_b7_ff'
.meas tran bottom_parasitic_pct param='(b8_parasitic_pct+b7_parasitic_pct)/2+abs(b8_parasitic_pct-b7_parasitic_pct)/2'

* Group 256 against the rest, in units of one LSB of the array
.meas tran ratio_err_signed_lsb param='(c_b8_ff-c_rest_ff)/(c_array_ff/512)'
.meas tran ratio_err_lsb param='abs(ratio_err_signed_lsb)'

.end
