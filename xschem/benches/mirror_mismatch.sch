v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -300 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 -30 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -300 30 0 0 {name=l1 lab=GND}
C {mirror2.sym} 300 0 0 0 {name=x_1x1 cell=mirror_1x1}
C {lab_pin.sym} 220 0 0 0 {name=p2 sig_type=std_logic lab=in_1x1}
C {lab_pin.sym} 300 -80 3 1 {name=p3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -20 0 1 {name=p4 sig_type=std_logic lab=out1_1x1}
C {lab_pin.sym} 380 20 0 1 {name=p5 sig_type=std_logic lab=out2_1x1}
C {vsource.sym} 100 150 0 0 {name=vin_1x1 value=0 savecurrent=false}
C {lab_pin.sym} 100 120 3 1 {name=p6 sig_type=std_logic lab=in_1x1}
C {lab_pin.sym} 100 180 1 0 {name=p7 sig_type=std_logic lab=feed_1x1}
C {isource.sym} 100 300 0 0 {name=iin_1x1 value=\{iref\}}
C {lab_pin.sym} 100 270 3 1 {name=p8 sig_type=std_logic lab=feed_1x1}
C {gnd.sym} 100 330 0 0 {name=l2 lab=GND}
C {vsource.sym} 550 150 0 0 {name=vout1_1x1 value=0 savecurrent=false}
C {lab_pin.sym} 550 120 3 1 {name=p9 sig_type=std_logic lab=out1_1x1}
C {lab_pin.sym} 550 180 1 0 {name=p10 sig_type=std_logic lab=load_out1_1x1}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 300 0 0 {name=md1_1x1 w=80u l=10u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 270 3 1 {name=p11 sig_type=std_logic lab=load_out1_1x1}
C {lab_pin.sym} 530 300 0 0 {name=p12 sig_type=std_logic lab=load_out1_1x1}
C {lab_pin.sym} 570 300 0 1 {name=p13 sig_type=std_logic lab=GND}
C {gnd.sym} 570 330 0 0 {name=l3 lab=GND}
C {vsource.sym} 910 150 0 0 {name=vout2_1x1 value=0 savecurrent=false}
C {lab_pin.sym} 910 120 3 1 {name=p14 sig_type=std_logic lab=out2_1x1}
C {lab_pin.sym} 910 180 1 0 {name=p15 sig_type=std_logic lab=load_out2_1x1}
C {sg13g2_pr/sg13_hv_nmos.sym} 910 300 0 0 {name=md2_1x1 w=80u l=10u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 930 270 3 1 {name=p16 sig_type=std_logic lab=load_out2_1x1}
C {lab_pin.sym} 890 300 0 0 {name=p17 sig_type=std_logic lab=load_out2_1x1}
C {lab_pin.sym} 930 300 0 1 {name=p18 sig_type=std_logic lab=GND}
C {gnd.sym} 930 330 0 0 {name=l4 lab=GND}
C {code_shown.sym} -260 480 0 0 {name=bench only_toplevel=false value=".param vdd=3.3
.param iref=8u

.control
set num_threads=1
op
let out1_vs_out2_pct = 100*(i(vout1_1x1)/i(vout2_1x1) - 1)
let out1_vs_in_pct = 100*(i(vout1_1x1)/i(vin_1x1) - 1)
print out1_vs_out2_pct out1_vs_in_pct
.endc
"}
T {mirror_1x1 mismatch testbench, outputs into nmos diodes at the reference current} -260 -300 0 0 0.4 0.4 {}
