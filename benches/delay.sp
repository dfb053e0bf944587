delay: rw_delay rising and falling edges at codes 0 to 7

Vdd vdd 0 {vdd}

* ARR source; the driving inverters invert it, so IN rises at about 0.55 ns and falls 3 ns later
Vsrc src 0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0 3.5n 0 3.6n {vdd})

* Each output sees the strobe NAND and the inverter that resets the pulse latch. The NAND's
* other input is tied high, as the armed latch holds it while DLY rises.

* code 0
Rt00 t00 0 200
Rt01 t01 0 200
Rt02 t02 0 200
Rs0 src a0 200
XMPD0 in0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMND0 in0 a0 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xdut0 in0 t00 t01 t02 out0 vdd 0 rw_delay
XMPA0 stbn0 out0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB0 stbn0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA0 stbn0 out0 sb0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB0 sb0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPL0 dl0 out0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL0 dl0 out0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code 1, T0 high
Rt10 t10 vdd 200
Rt11 t11 0 200
Rt12 t12 0 200
Rs1 src a1 200
XMPD1 in1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMND1 in1 a1 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xdut1 in1 t10 t11 t12 out1 vdd 0 rw_delay
XMPA1 stbn1 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB1 stbn1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA1 stbn1 out1 sb1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB1 sb1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPL1 dl1 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL1 dl1 out1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code 2, T1 high
Rt20 t20 0 200
Rt21 t21 vdd 200
Rt22 t22 0 200
Rs2 src a2 200
XMPD2 in2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMND2 in2 a2 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xdut2 in2 t20 t21 t22 out2 vdd 0 rw_delay
XMPA2 stbn2 out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB2 stbn2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA2 stbn2 out2 sb2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB2 sb2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPL2 dl2 out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL2 dl2 out2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code 3, T0 T1 high
Rt30 t30 vdd 200
Rt31 t31 vdd 200
Rt32 t32 0 200
Rs3 src a3 200
XMPD3 in3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMND3 in3 a3 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xdut3 in3 t30 t31 t32 out3 vdd 0 rw_delay
XMPA3 stbn3 out3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB3 stbn3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA3 stbn3 out3 sb3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB3 sb3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPL3 dl3 out3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL3 dl3 out3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code 4, T2 high
Rt40 t40 0 200
Rt41 t41 0 200
Rt42 t42 vdd 200
Rs4 src a4 200
XMPD4 in4 a4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMND4 in4 a4 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xdut4 in4 t40 t41 t42 out4 vdd 0 rw_delay
XMPA4 stbn4 out4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB4 stbn4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA4 stbn4 out4 sb4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB4 sb4 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPL4 dl4 out4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL4 dl4 out4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code 5, T0 T2 high
Rt50 t50 vdd 200
Rt51 t51 0 200
Rt52 t52 vdd 200
Rs5 src a5 200
XMPD5 in5 a5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMND5 in5 a5 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xdut5 in5 t50 t51 t52 out5 vdd 0 rw_delay
XMPA5 stbn5 out5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB5 stbn5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA5 stbn5 out5 sb5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB5 sb5 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPL5 dl5 out5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL5 dl5 out5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code 6, T1 T2 high
Rt60 t60 0 200
Rt61 t61 vdd 200
Rt62 t62 vdd 200
Rs6 src a6 200
XMPD6 in6 a6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMND6 in6 a6 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xdut6 in6 t60 t61 t62 out6 vdd 0 rw_delay
XMPA6 stbn6 out6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB6 stbn6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA6 stbn6 out6 sb6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB6 sb6 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPL6 dl6 out6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL6 dl6 out6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* code 7, T0 T1 T2 high
Rt70 t70 vdd 200
Rt71 t71 vdd 200
Rt72 t72 vdd 200
Rs7 src a7 200
XMPD7 in7 a7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMND7 in7 a7 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xdut7 in7 t70 t71 t72 out7 vdd 0 rw_delay
XMPA7 stbn7 out7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB7 stbn7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA7 stbn7 out7 sb7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB7 sb7 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPL7 dl7 out7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNL7 dl7 out7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.save v(vdd) v(in0) v(out0) v(in1) v(out1) v(in2) v(out2) v(in3) v(out3) v(in4) v(out4) v(in5) v(out5) v(in6) v(out6) v(in7) v(out7)
.tran 20p 7n

.control
set num_threads=1
run

* rising and falling delays, IN to OUT at half supply
let half = v(vdd)[0]/2
meas tran rise0 trig v(in0) val=$&half rise=1 targ v(out0) val=$&half rise=1
meas tran fall0 trig v(in0) val=$&half fall=1 targ v(out0) val=$&half fall=1
meas tran rise1 trig v(in1) val=$&half rise=1 targ v(out1) val=$&half rise=1
meas tran fall1 trig v(in1) val=$&half fall=1 targ v(out1) val=$&half fall=1
meas tran rise2 trig v(in2) val=$&half rise=1 targ v(out2) val=$&half rise=1
meas tran fall2 trig v(in2) val=$&half fall=1 targ v(out2) val=$&half fall=1
meas tran rise3 trig v(in3) val=$&half rise=1 targ v(out3) val=$&half rise=1
meas tran fall3 trig v(in3) val=$&half fall=1 targ v(out3) val=$&half fall=1
meas tran rise4 trig v(in4) val=$&half rise=1 targ v(out4) val=$&half rise=1
meas tran fall4 trig v(in4) val=$&half fall=1 targ v(out4) val=$&half fall=1
meas tran rise5 trig v(in5) val=$&half rise=1 targ v(out5) val=$&half rise=1
meas tran fall5 trig v(in5) val=$&half fall=1 targ v(out5) val=$&half fall=1
meas tran rise6 trig v(in6) val=$&half rise=1 targ v(out6) val=$&half rise=1
meas tran fall6 trig v(in6) val=$&half fall=1 targ v(out6) val=$&half fall=1
meas tran rise7 trig v(in7) val=$&half rise=1 targ v(out7) val=$&half rise=1
meas tran fall7 trig v(in7) val=$&half fall=1 targ v(out7) val=$&half fall=1

* figures in ns
let d0_ns = rise0*1e9
let d1_ns = rise1*1e9
let d2_ns = rise2*1e9
let d3_ns = rise3*1e9
let d4_ns = rise4*1e9
let d5_ns = rise5*1e9
let d6_ns = rise6*1e9
let d7_ns = rise7*1e9
let step1_ns = (rise1-rise0)*1e9
let step2_ns = (rise2-rise1)*1e9
let step3_ns = (rise3-rise2)*1e9
let step4_ns = (rise4-rise3)*1e9
let step5_ns = (rise5-rise4)*1e9
let step6_ns = (rise6-rise5)*1e9
let step7_ns = (rise7-rise6)*1e9
let steps = vector(7)
let steps[0] = step1_ns
let steps[1] = step2_ns
let steps[2] = step3_ns
let steps[3] = step4_ns
let steps[4] = step5_ns
let steps[5] = step6_ns
let steps[6] = step7_ns
let falls = vector(8)
let falls[0] = fall0*1e9
let falls[1] = fall1*1e9
let falls[2] = fall2*1e9
let falls[3] = fall3*1e9
let falls[4] = fall4*1e9
let falls[5] = fall5*1e9
let falls[6] = fall6*1e9
let falls[7] = fall7*1e9
let step_max_ns = vecmax(steps)
let step_min_ns = vecmin(steps)
let fall_max_ns = vecmax(falls)
print d0_ns d1_ns d2_ns d3_ns d4_ns d5_ns d6_ns d7_ns step1_ns step2_ns step3_ns step4_ns step5_ns step6_ns step7_ns step_max_ns step_min_ns fall_max_ns
.endc
.end
