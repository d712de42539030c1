v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -600 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -30 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 30 0 0 {name=l2 lab=GND}
C {vcvs.sym} -600 -400 0 0 {name=ecm value=0.5}
C {lab_pin.sym} -600 -430 3 1 {name=p3 sig_type=std_logic lab=vcm}
C {gnd.sym} -600 -370 0 0 {name=l4 lab=GND}
C {lab_pin.sym} -640 -420 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {gnd.sym} -640 -380 0 0 {name=l6 lab=GND}
C {vsource.sym} -400 -400 0 0 {name=vdiff value=0 savecurrent=false}
C {lab_pin.sym} -400 -430 3 1 {name=p7 sig_type=std_logic lab=vdiff}
C {gnd.sym} -400 -370 0 0 {name=l8 lab=GND}
C {vcvs.sym} -100 -400 0 0 {name=ep value=0.5}
C {lab_pin.sym} -100 -430 3 1 {name=p9 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -100 -370 1 0 {name=p10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -140 -420 0 0 {name=p11 sig_type=std_logic lab=vdiff}
C {gnd.sym} -140 -380 0 0 {name=l12 lab=GND}
C {vcvs.sym} 200 -400 0 0 {name=en value=-0.5}
C {lab_pin.sym} 200 -430 3 1 {name=p13 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 200 -370 1 0 {name=p14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 160 -420 0 0 {name=p15 sig_type=std_logic lab=vdiff}
C {gnd.sym} 160 -380 0 0 {name=l16 lab=GND}
C {bias.sym} 100 0 0 0 {name=xbias}
C {lab_pin.sym} 100 -140 3 1 {name=p17 sig_type=std_logic lab=vdd}
C {gnd.sym} 100 140 0 0 {name=l18 lab=GND}
C {lab_pin.sym} 200 -60 0 1 {name=p19 sig_type=std_logic lab=iref}
C {lab_pin.sym} 200 -20 0 1 {name=p20 sig_type=std_logic lab=isense}
C {lab_pin.sym} 200 20 0 1 {name=p21 sig_type=std_logic lab=ivtoi}
C {lab_pin.sym} 200 60 0 1 {name=p22 sig_type=std_logic lab=iexc}
C {vtoi.sym} 500 0 0 0 {name=xvtoi}
C {lab_pin.sym} 500 -120 3 1 {name=p23 sig_type=std_logic lab=vdd}
C {gnd.sym} 500 120 0 0 {name=l24 lab=GND}
C {lab_pin.sym} 400 -40 0 0 {name=p25 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 400 0 0 0 {name=p26 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 400 40 0 0 {name=p27 sig_type=std_logic lab=ivtoi}
C {lab_pin.sym} 600 0 0 1 {name=p28 sig_type=std_logic lab=iout}
C {vsource.sym} 800 150 0 0 {name=viref value=0 savecurrent=false}
C {lab_pin.sym} 800 120 3 1 {name=p29 sig_type=std_logic lab=iref}
C {lab_pin.sym} 800 180 3 0 {name=p30 sig_type=std_logic lab=load_iref}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=md_iref w=108u l=18u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 3 1 {name=p31 sig_type=std_logic lab=load_iref}
C {lab_pin.sym} 780 300 0 0 {name=p32 sig_type=std_logic lab=load_iref}
C {lab_pin.sym} 820 300 0 1 {name=p33 sig_type=std_logic lab=GND}
C {gnd.sym} 820 330 0 0 {name=l34 lab=GND}
C {vsource.sym} 1000 150 0 0 {name=visense value=0 savecurrent=false}
C {lab_pin.sym} 1000 120 3 1 {name=p35 sig_type=std_logic lab=isense}
C {lab_pin.sym} 1000 180 3 0 {name=p36 sig_type=std_logic lab=load_isense}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=md_isense w=108u l=18u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 3 1 {name=p37 sig_type=std_logic lab=load_isense}
C {lab_pin.sym} 980 300 0 0 {name=p38 sig_type=std_logic lab=load_isense}
C {lab_pin.sym} 1020 300 0 1 {name=p39 sig_type=std_logic lab=GND}
C {gnd.sym} 1020 330 0 0 {name=l40 lab=GND}
C {vsource.sym} 1200 150 0 0 {name=vid value=0 savecurrent=false}
C {lab_pin.sym} 1200 120 3 1 {name=p41 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1200 180 3 0 {name=p42 sig_type=std_logic lab=load_isense}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=riexc w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 270 3 1 {name=p43 sig_type=std_logic lab=iexc}
C {gnd.sym} 1400 330 0 0 {name=l44 lab=GND}
C {code_shown.sym} -600 600 0 0 {name=bench only_toplevel=false value=".param vdd=3.3

.control
set num_threads=1
* Id against the input at both ends of full scale and at zero
dc vdiff -0.25 0.25 0.25
let map_iref_ua = i(viref)[1]*1e6
let map_gain_ua_per_v = (i(vid)[2] - i(vid)[0])/0.5*1e6
let map_offset_ua = i(vid)[1]*1e6
print map_iref_ua map_gain_ua_per_v map_offset_ua
.endc
"}
T {bias and V-to-I with the block's loads: Id against the input, for the linearity testbench's points} -600 -600 0 0 0.4 0.4 {}
