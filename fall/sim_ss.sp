* sim pterf_1 ss
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include /work/main/build/e1/pterf_1.sch.spice
.temp -40
.options method=gear
Vsup_VPWR VPWR 0 0.6
Vsup_VGND VGND 0 0
Vsup_VPB VPB 0 0.6
Vsup_VNB VNB 0 0
VP PCLK 0 sin(0.3 0.3 5e6 0 0 -90)
VD D 0 pwl(0 0 1e-9 0)
X1 D PCLK Q VPWR VGND VPB VNB pterf_1
CL Q 0 3e-15
.control
alter @vd[pwl] = [ 0 0 2.69714e-07 0 2.7138e-07 0.6 6.61276e-07 0.6 6.62943e-07 0 1.06971e-06 0 1.07138e-06 0.6 1.26128e-06 0.6 1.26294e-06 0 1.46971e-06 0 1.47138e-06 0.6 2.06128e-06 0.6 2.06294e-06 0 ]
tran 3.9999999999999996e-10 2.4e-6
echo "@@CASE late"
meas tran q0 find v(q) at=2e-7
meas tran q1 find v(q) at=4e-7
meas tran q2 find v(q) at=6e-7
meas tran q3 find v(q) at=8e-7
meas tran q4 find v(q) at=1e-6
meas tran q5 find v(q) at=1.2e-6
meas tran q6 find v(q) at=1.4000000000000001e-6
meas tran q7 find v(q) at=1.6000000000000001e-6
meas tran q8 find v(q) at=1.8000000000000001e-6
meas tran q9 find v(q) at=2e-6
meas tran q10 find v(q) at=2.1999999999999997e-6
meas tran q11 find v(q) at=2.4e-6
destroy all
alter @vd[pwl] = [ 0 0 7.76823e-08 0 7.93489e-08 0.6 4.75339e-07 0.6 4.77005e-07 0 8.77682e-07 0 8.79349e-07 0.6 1.07534e-06 0.6 1.07701e-06 0 1.27768e-06 0 1.27935e-06 0.6 1.87534e-06 0.6 1.87701e-06 0 ]
tran 3.9999999999999996e-10 2.4e-6
echo "@@CASE early"
meas tran q0 find v(q) at=2e-7
meas tran q1 find v(q) at=4e-7
meas tran q2 find v(q) at=6e-7
meas tran q3 find v(q) at=8e-7
meas tran q4 find v(q) at=1e-6
meas tran q5 find v(q) at=1.2e-6
meas tran q6 find v(q) at=1.4000000000000001e-6
meas tran q7 find v(q) at=1.6000000000000001e-6
meas tran q8 find v(q) at=1.8000000000000001e-6
meas tran q9 find v(q) at=2e-6
meas tran q10 find v(q) at=2.1999999999999997e-6
meas tran q11 find v(q) at=2.4e-6
destroy all
alter @vp[sin] = [ 0.3 0.3 1e+06 0 0 -90 ]
alter @vd[pwl] = [ 0 0 1.38354e-06 0 1.38521e-06 0.6 2.36245e-06 0.6 2.36411e-06 0 ]
tran 1.9999999999999997e-9 3e-6
echo "@@CASE f1e6"
meas tran q0 find v(q) at=1e-6
meas tran q1 find v(q) at=2.0000000000000003e-6
meas tran q2 find v(q) at=3e-6
meas tran tqr when v(q)=0.3 rise=1 td=1.3843750000000002e-6
meas tran tqf when v(q)=0.3 fall=1 td=2.363281e-6
destroy all
alter @vp[sin] = [ 0.3 0.3 2e+06 0 0 -90 ]
alter @vd[pwl] = [ 0 0 6.87399e-07 0 6.89066e-07 0.6 1.17422e-06 0.6 1.17588e-06 0 ]
tran 9.999999999999999e-10 1.5e-6
echo "@@CASE f2e6"
meas tran q0 find v(q) at=5e-7
meas tran q1 find v(q) at=1.0000000000000002e-6
meas tran q2 find v(q) at=1.5e-6
meas tran tqr when v(q)=0.3 rise=1 td=6.882324375e-7
meas tran tqf when v(q)=0.3 fall=1 td=1.17504875e-6
destroy all
alter @vp[sin] = [ 0.3 0.3 5e+06 0 0 -90 ]
alter @vd[pwl] = [ 0 0 2.69714e-07 0 2.7138e-07 0.6 4.61276e-07 0.6 4.62943e-07 0 ]
tran 3.9999999999999996e-10 6e-7
echo "@@CASE f5e6"
meas tran q0 find v(q) at=2e-7
meas tran q1 find v(q) at=4e-7
meas tran q2 find v(q) at=6e-7
meas tran tqr when v(q)=0.3 rise=1 td=2.705469e-7
meas tran tqf when v(q)=0.3 fall=1 td=4.621094e-7
destroy all
alter @vp[sin] = [ 0.3 0.3 1e+07 0 0 -90 ]
alter @vd[pwl] = [ 0 0 1.31979e-07 0 1.33646e-07 0.6 2.24596e-07 0.6 2.26263e-07 0 ]
tran 1.9999999999999998e-10 3e-7
echo "@@CASE f10e6"
meas tran q0 find v(q) at=1e-7
meas tran q1 find v(q) at=2e-7
meas tran q2 find v(q) at=3e-7
meas tran tqr when v(q)=0.3 rise=1 td=1.328125e-7
meas tran tqf when v(q)=0.3 fall=1 td=2.25429687e-7
destroy all
alter @vp[sin] = [ 0.3 0.3 2e+07 0 0 -90 ]
alter @vd[pwl] = [ 0 0 6.55729e-08 0 6.72396e-08 0.6 1.11882e-07 0.6 1.13548e-07 0 ]
tran 9.999999999999999e-11 1.5e-7
echo "@@CASE f20e6"
meas tran q0 find v(q) at=5e-8
meas tran q1 find v(q) at=1e-7
meas tran q2 find v(q) at=1.5e-7
meas tran tqr when v(q)=0.3 rise=1 td=6.640625e-8
meas tran tqf when v(q)=0.3 fall=1 td=1.1271484349999999e-7
destroy all
alter @vp[sin] = [ 0.3 0.3 3e+07 0 0 -90 ]
alter @vd[pwl] = [ 0 0 4.34375e-08 0 4.51042e-08 0.6 7.43099e-08 0.6 7.59766e-08 0 ]
tran 6.666666666666667e-11 1e-7
echo "@@CASE f30e6"
meas tran q0 find v(q) at=3.3333333333333334e-8
meas tran q1 find v(q) at=6.666666666666667e-8
meas tran q2 find v(q) at=1e-7
meas tran tqr when v(q)=0.3 rise=1 td=4.4270833333333335e-8
meas tran tqf when v(q)=0.3 fall=1 td=7.5143229e-8
destroy all
alter @vp[sin] = [ 0.3 0.3 4e+07 0 0 -90 ]
alter @vd[pwl] = [ 0 0 3.23698e-08 0 3.40365e-08 0.6 5.55241e-08 0.6 5.71908e-08 0 ]
tran 4.9999999999999995e-11 7.5e-8
echo "@@CASE f40e6"
meas tran q0 find v(q) at=2.5e-8
meas tran q1 find v(q) at=5e-8
meas tran q2 find v(q) at=7.5e-8
meas tran tqr when v(q)=0.3 rise=1 td=3.3203125e-8
meas tran tqf when v(q)=0.3 fall=1 td=5.6357421749999994e-8
destroy all
echo "@@END"
.endc
.end
