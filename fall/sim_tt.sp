* sim pterf_1 tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/build/e1/pterf_1.sch.spice
.temp 25
.options method=gear
Vsup_VPWR VPWR 0 0.5
Vsup_VGND VGND 0 0
Vsup_VPB VPB 0 0.5
Vsup_VNB VNB 0 0
VP PCLK 0 sin(0.25 0.25 5e6 0 0 -90)
VD D 0 pwl(0 0 1e-9 0)
X1 D PCLK Q VPWR VGND VPB VNB pterf_1
CL Q 0 3e-15
.control
alter @vd[pwl] = [ 0 0 2.52839e-07 0 2.54505e-07 0.5 6.4862e-07 0.5 6.50286e-07 0 1.05284e-06 0 1.05451e-06 0.5 1.24862e-06 0.5 1.25029e-06 0 1.45284e-06 0 1.45451e-06 0.5 2.04862e-06 0.5 2.05029e-06 0 ]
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
alter @vd[pwl] = [ 0 0 5.60026e-08 0 5.76693e-08 0.5 4.52487e-07 0.5 4.54154e-07 0 8.56003e-07 0 8.57669e-07 0.5 1.05249e-06 0.5 1.05415e-06 0 1.256e-06 0 1.25767e-06 0.5 1.85249e-06 0.5 1.85415e-06 0 ]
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
alter @vp[sin] = [ 0.25 0.25 1e+06 0 0 -90 ]
alter @vd[pwl] = [ 0 0 1.45385e-06 0 1.45552e-06 0.5 2.45034e-06 0.5 2.45201e-06 0 ]
tran 1.9999999999999997e-9 3e-6
echo "@@CASE f1e6"
meas tran q0 find v(q) at=1e-6
meas tran q1 find v(q) at=2.0000000000000003e-6
meas tran q2 find v(q) at=3e-6
meas tran tqr when v(q)=0.25 rise=1 td=1.4546880000000001e-6
meas tran tqf when v(q)=0.25 fall=1 td=2.451172e-6
destroy all
alter @vp[sin] = [ 0.25 0.25 2e+06 0 0 -90 ]
alter @vd[pwl] = [ 0 0 7.0322e-07 0 7.04886e-07 0.5 1.19926e-06 0.5 1.20093e-06 0 ]
tran 9.999999999999999e-10 1.5e-6
echo "@@CASE f2e6"
meas tran q0 find v(q) at=5e-7
meas tran q1 find v(q) at=1.0000000000000002e-6
meas tran q2 find v(q) at=1.5e-6
meas tran tqr when v(q)=0.25 rise=1 td=7.040529187500001e-7
meas tran tqf when v(q)=0.25 fall=1 td=1.200097703125e-6
destroy all
alter @vp[sin] = [ 0.25 0.25 5e+06 0 0 -90 ]
alter @vd[pwl] = [ 0 0 2.52839e-07 0 2.54505e-07 0.5 4.4862e-07 0.5 4.50286e-07 0 ]
tran 3.9999999999999996e-10 6e-7
echo "@@CASE f5e6"
meas tran q0 find v(q) at=2e-7
meas tran q1 find v(q) at=4e-7
meas tran q2 find v(q) at=6e-7
meas tran tqr when v(q)=0.25 rise=1 td=2.5367187e-7
meas tran tqf when v(q)=0.25 fall=1 td=4.49453125e-7
destroy all
alter @vp[sin] = [ 0.25 0.25 1e+07 0 0 -90 ]
alter @vd[pwl] = [ 0 0 1.24245e-07 0 1.25911e-07 0.5 2.20378e-07 0.5 2.22044e-07 0 ]
tran 1.9999999999999998e-10 3e-7
echo "@@CASE f10e6"
meas tran q0 find v(q) at=1e-7
meas tran q1 find v(q) at=2e-7
meas tran q2 find v(q) at=3e-7
meas tran tqr when v(q)=0.25 rise=1 td=1.25078125e-7
meas tran tqf when v(q)=0.25 fall=1 td=2.2121094e-7
destroy all
alter @vp[sin] = [ 0.25 0.25 2e+07 0 0 -90 ]
alter @vd[pwl] = [ 0 0 6.17057e-08 0 6.33724e-08 0.5 1.09772e-07 0.5 1.11439e-07 0 ]
tran 9.999999999999999e-11 1.5e-7
echo "@@CASE f20e6"
meas tran q0 find v(q) at=5e-8
meas tran q1 find v(q) at=1e-7
meas tran q2 find v(q) at=1.5e-7
meas tran tqr when v(q)=0.25 rise=1 td=6.25390625e-8
meas tran tqf when v(q)=0.25 fall=1 td=1.1060546999999999e-7
destroy all
alter @vp[sin] = [ 0.25 0.25 3e+07 0 0 -90 ]
alter @vd[pwl] = [ 0 0 4.08594e-08 0 4.2526e-08 0.5 7.29036e-08 0.5 7.45703e-08 0 ]
tran 6.666666666666667e-11 1e-7
echo "@@CASE f30e6"
meas tran q0 find v(q) at=3.3333333333333334e-8
meas tran q1 find v(q) at=6.666666666666667e-8
meas tran q2 find v(q) at=1e-7
meas tran tqr when v(q)=0.25 rise=1 td=4.1692708333333333e-8
meas tran tqf when v(q)=0.25 fall=1 td=7.373698e-8
destroy all
alter @vp[sin] = [ 0.25 0.25 4e+07 0 0 -90 ]
alter @vd[pwl] = [ 0 0 3.04362e-08 0 3.21029e-08 0.5 5.44694e-08 0.5 5.61361e-08 0 ]
tran 4.9999999999999995e-11 7.5e-8
echo "@@CASE f40e6"
meas tran q0 find v(q) at=2.5e-8
meas tran q1 find v(q) at=5e-8
meas tran q2 find v(q) at=7.5e-8
meas tran tqr when v(q)=0.25 rise=1 td=3.126953125e-8
meas tran tqf when v(q)=0.25 fall=1 td=5.5302734999999994e-8
destroy all
echo "@@END"
.endc
.end
