v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -300 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -30 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l1 lab=GND}
C {vsource.sym} -300 200 0 0 {name=vcm value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -300 170 3 1 {name=p2 sig_type=std_logic lab=cm}
C {gnd.sym} -300 230 0 0 {name=l2 lab=GND}
C {pair.sym} 300 0 0 0 {name=x_m cell=pair_m}
C {lab_pin.sym} 220 -20 0 0 {name=p3 sig_type=std_logic lab=inp_m}
C {lab_pin.sym} 220 20 0 0 {name=p4 sig_type=std_logic lab=inn_m}
C {lab_pin.sym} 280 -80 3 1 {name=p5 sig_type=std_logic lab=dp_m}
C {lab_pin.sym} 320 -80 3 1 {name=p6 sig_type=std_logic lab=dn_m}
C {lab_pin.sym} 280 80 1 0 {name=p7 sig_type=std_logic lab=s_m}
C {gnd.sym} 320 80 0 0 {name=l3 lab=GND}
C {res.sym} 500 -300 0 0 {name=rp_m value=\{rload\} m=1}
C {lab_pin.sym} 500 -330 3 1 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -270 1 0 {name=p9 sig_type=std_logic lab=loadp_m}
C {vsource.sym} 500 -150 0 0 {name=vdp_m value=0 savecurrent=false}
C {lab_pin.sym} 500 -180 3 1 {name=p10 sig_type=std_logic lab=loadp_m}
C {lab_pin.sym} 500 -120 1 0 {name=p11 sig_type=std_logic lab=dp_m}
C {res.sym} 650 -300 0 0 {name=rn_m value=\{rload\} m=1}
C {lab_pin.sym} 650 -330 3 1 {name=p12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 -270 1 0 {name=p13 sig_type=std_logic lab=loadn_m}
C {vsource.sym} 650 -150 0 0 {name=vdn_m value=0 savecurrent=false}
C {lab_pin.sym} 650 -180 3 1 {name=p14 sig_type=std_logic lab=loadn_m}
C {lab_pin.sym} 650 -120 1 0 {name=p15 sig_type=std_logic lab=dn_m}
C {isource.sym} 650 200 0 0 {name=itail_m value=\{itail\}}
C {lab_pin.sym} 650 170 3 1 {name=p16 sig_type=std_logic lab=s_m}
C {gnd.sym} 650 230 0 0 {name=l4 lab=GND}
C {vsource.sym} 50 350 0 0 {name=vid_m value=0 savecurrent=false}
C {lab_pin.sym} 50 320 3 1 {name=p17 sig_type=std_logic lab=diff_m}
C {gnd.sym} 50 380 0 0 {name=l5 lab=GND}
C {vcvs.sym} 250 350 0 0 {name=ep_m value=0.5}
C {lab_pin.sym} 250 320 3 1 {name=p18 sig_type=std_logic lab=inp_m}
C {lab_pin.sym} 250 380 1 0 {name=p19 sig_type=std_logic lab=cm}
C {lab_pin.sym} 210 330 0 0 {name=p20 sig_type=std_logic lab=diff_m}
C {gnd.sym} 210 370 0 0 {name=l6 lab=GND}
C {vcvs.sym} 450 350 0 0 {name=en_m value=-0.5}
C {lab_pin.sym} 450 320 3 1 {name=p21 sig_type=std_logic lab=inn_m}
C {lab_pin.sym} 450 380 1 0 {name=p22 sig_type=std_logic lab=cm}
C {lab_pin.sym} 410 330 0 0 {name=p23 sig_type=std_logic lab=diff_m}
C {gnd.sym} 410 370 0 0 {name=l7 lab=GND}
C {code_shown.sym} -260 560 0 0 {name=bench only_toplevel=false value=".param vdd=3.3
.param itail=16u rload=50k

.control
set num_threads=1
dc vid_m -20m 20m 20u
let unbalance = i(vdp_m) - i(vdn_m)
meas dc crossing when unbalance=0
let offset_mv = crossing*1e3
print offset_mv
.endc
"}
T {pair_m mismatch testbench, equal resistor loads, ideal tail} -260 -460 0 0 0.4 0.4 {}
