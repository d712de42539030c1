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
C {mirror1.sym} 2100 0 0 0 {name=x_1x2 cell=mirror_1x2}
C {lab_pin.sym} 2020 0 0 0 {name=p19 sig_type=std_logic lab=in_1x2}
C {lab_pin.sym} 2100 -80 3 1 {name=p20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 0 0 1 {name=p21 sig_type=std_logic lab=out1_1x2}
C {vsource.sym} 1900 150 0 0 {name=vin_1x2 value=0 savecurrent=false}
C {lab_pin.sym} 1900 120 3 1 {name=p22 sig_type=std_logic lab=in_1x2}
C {lab_pin.sym} 1900 180 1 0 {name=p23 sig_type=std_logic lab=feed_1x2}
C {isource.sym} 1900 300 0 0 {name=iin_1x2 value=\{iref\}}
C {lab_pin.sym} 1900 270 3 1 {name=p24 sig_type=std_logic lab=feed_1x2}
C {gnd.sym} 1900 330 0 0 {name=l5 lab=GND}
C {vsource.sym} 2350 150 0 0 {name=vout1_1x2 value=0 savecurrent=false}
C {lab_pin.sym} 2350 120 3 1 {name=p25 sig_type=std_logic lab=out1_1x2}
C {lab_pin.sym} 2350 180 1 0 {name=p26 sig_type=std_logic lab=load_out1_1x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 300 0 0 {name=md1a_1x2 w=80u l=10u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 270 3 1 {name=p27 sig_type=std_logic lab=load_out1_1x2}
C {lab_pin.sym} 2330 300 0 0 {name=p28 sig_type=std_logic lab=load_out1_1x2}
C {lab_pin.sym} 2370 300 0 1 {name=p29 sig_type=std_logic lab=GND}
C {gnd.sym} 2370 330 0 0 {name=l6 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2510 300 0 0 {name=md1b_1x2 w=80u l=10u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2530 270 3 1 {name=p30 sig_type=std_logic lab=load_out1_1x2}
C {lab_pin.sym} 2490 300 0 0 {name=p31 sig_type=std_logic lab=load_out1_1x2}
C {lab_pin.sym} 2530 300 0 1 {name=p32 sig_type=std_logic lab=GND}
C {gnd.sym} 2530 330 0 0 {name=l7 lab=GND}
C {mirror1.sym} 3900 0 0 0 {name=x_1x4 cell=mirror_1x4}
C {lab_pin.sym} 3820 0 0 0 {name=p33 sig_type=std_logic lab=in_1x4}
C {lab_pin.sym} 3900 -80 3 1 {name=p34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 0 0 1 {name=p35 sig_type=std_logic lab=out1_1x4}
C {vsource.sym} 3700 150 0 0 {name=vin_1x4 value=0 savecurrent=false}
C {lab_pin.sym} 3700 120 3 1 {name=p36 sig_type=std_logic lab=in_1x4}
C {lab_pin.sym} 3700 180 1 0 {name=p37 sig_type=std_logic lab=feed_1x4}
C {isource.sym} 3700 300 0 0 {name=iin_1x4 value=\{iref\}}
C {lab_pin.sym} 3700 270 3 1 {name=p38 sig_type=std_logic lab=feed_1x4}
C {gnd.sym} 3700 330 0 0 {name=l8 lab=GND}
C {vsource.sym} 4150 150 0 0 {name=vout1_1x4 value=0 savecurrent=false}
C {lab_pin.sym} 4150 120 3 1 {name=p39 sig_type=std_logic lab=out1_1x4}
C {lab_pin.sym} 4150 180 1 0 {name=p40 sig_type=std_logic lab=load_out1_1x4}
C {sg13g2_pr/sg13_hv_nmos.sym} 4150 300 0 0 {name=md1a_1x4 w=80u l=10u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4170 270 3 1 {name=p41 sig_type=std_logic lab=load_out1_1x4}
C {lab_pin.sym} 4130 300 0 0 {name=p42 sig_type=std_logic lab=load_out1_1x4}
C {lab_pin.sym} 4170 300 0 1 {name=p43 sig_type=std_logic lab=GND}
C {gnd.sym} 4170 330 0 0 {name=l9 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 4310 300 0 0 {name=md1b_1x4 w=80u l=10u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4330 270 3 1 {name=p44 sig_type=std_logic lab=load_out1_1x4}
C {lab_pin.sym} 4290 300 0 0 {name=p45 sig_type=std_logic lab=load_out1_1x4}
C {lab_pin.sym} 4330 300 0 1 {name=p46 sig_type=std_logic lab=GND}
C {gnd.sym} 4330 330 0 0 {name=l10 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 4470 300 0 0 {name=md1c_1x4 w=80u l=10u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4490 270 3 1 {name=p47 sig_type=std_logic lab=load_out1_1x4}
C {lab_pin.sym} 4450 300 0 0 {name=p48 sig_type=std_logic lab=load_out1_1x4}
C {lab_pin.sym} 4490 300 0 1 {name=p49 sig_type=std_logic lab=GND}
C {gnd.sym} 4490 330 0 0 {name=l11 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 4630 300 0 0 {name=md1d_1x4 w=80u l=10u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4650 270 3 1 {name=p50 sig_type=std_logic lab=load_out1_1x4}
C {lab_pin.sym} 4610 300 0 0 {name=p51 sig_type=std_logic lab=load_out1_1x4}
C {lab_pin.sym} 4650 300 0 1 {name=p52 sig_type=std_logic lab=GND}
C {gnd.sym} 4650 330 0 0 {name=l12 lab=GND}
C {code_shown.sym} -260 480 0 0 {name=bench only_toplevel=false value=".param vdd=3.3
.param iref=8u

.control
set num_threads=1
let reference = @iin_1x1[dc]

* each output into nmos diodes of its own current, at 0.5, 1 and 1.5 times the reference
foreach percent 50 100 150
  let feed = reference*$percent/100
  alter iin_1x1 dc = feed
  alter iin_1x2 dc = feed
  alter iin_1x4 dc = feed
  op

  let mirror_1x1_out1_v_$percent = v(out1_1x1)
  let mirror_1x1_out2_v_$percent = v(out2_1x1)
  let mirror_1x2_out1_v_$percent = v(out1_1x2)
  let mirror_1x4_out1_v_$percent = v(out1_1x4)
  print mirror_1x1_out1_v_$percent mirror_1x1_out2_v_$percent mirror_1x2_out1_v_$percent mirror_1x4_out1_v_$percent

  let mirror_1x1_out1_vs_in_pct_$percent = 100*(i(vout1_1x1)/(1*i(vin_1x1)) - 1)
  let mirror_1x1_out2_vs_in_pct_$percent = 100*(i(vout2_1x1)/(1*i(vin_1x1)) - 1)
  let mirror_1x2_out1_vs_in_pct_$percent = 100*(i(vout1_1x2)/(2*i(vin_1x2)) - 1)
  let mirror_1x4_out1_vs_in_pct_$percent = 100*(i(vout1_1x4)/(4*i(vin_1x4)) - 1)
  let mirror_1x1_out1_vs_out2_pct_$percent = 100*(i(vout1_1x1)/i(vout2_1x1) - 1)
  print mirror_1x1_out1_vs_in_pct_$percent mirror_1x1_out2_vs_in_pct_$percent mirror_1x2_out1_vs_in_pct_$percent mirror_1x4_out1_vs_in_pct_$percent
  print mirror_1x1_out1_vs_out2_pct_$percent

  let ratio_error_pct = abs(mirror_1x1_out1_vs_in_pct_$percent)
  print ratio_error_pct
  let ratio_error_pct = abs(mirror_1x1_out2_vs_in_pct_$percent)
  print ratio_error_pct
  let ratio_error_pct = abs(mirror_1x2_out1_vs_in_pct_$percent)
  print ratio_error_pct
  let ratio_error_pct = abs(mirror_1x4_out1_vs_in_pct_$percent)
  print ratio_error_pct
end
.endc
"}
T {mirror ratio testbench, each output into nmos diodes of its own current} -260 -300 0 0 0.4 0.4 {}
