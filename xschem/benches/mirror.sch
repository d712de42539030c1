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
C {lab_pin.sym} 550 180 1 0 {name=p10 sig_type=std_logic lab=hold1_1x1}
C {vcvs.sym} 550 300 0 0 {name=ehold1_1x1 value=1}
C {lab_pin.sym} 550 270 3 1 {name=p11 sig_type=std_logic lab=hold1_1x1}
C {gnd.sym} 550 330 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 510 280 0 0 {name=p12 sig_type=std_logic lab=in_1x1}
C {gnd.sym} 510 320 0 0 {name=l4 lab=GND}
C {vsource.sym} 750 150 0 0 {name=vout2_1x1 value=0 savecurrent=false}
C {lab_pin.sym} 750 120 3 1 {name=p13 sig_type=std_logic lab=out2_1x1}
C {lab_pin.sym} 750 180 1 0 {name=p14 sig_type=std_logic lab=hold2_1x1}
C {vcvs.sym} 750 300 0 0 {name=ehold2_1x1 value=1}
C {lab_pin.sym} 750 270 3 1 {name=p15 sig_type=std_logic lab=hold2_1x1}
C {gnd.sym} 750 330 0 0 {name=l5 lab=GND}
C {lab_pin.sym} 710 280 0 0 {name=p16 sig_type=std_logic lab=in_1x1}
C {gnd.sym} 710 320 0 0 {name=l6 lab=GND}
C {mirror1.sym} 1200 0 0 0 {name=x_1x2 cell=mirror_1x2}
C {lab_pin.sym} 1120 0 0 0 {name=p17 sig_type=std_logic lab=in_1x2}
C {lab_pin.sym} 1200 -80 3 1 {name=p18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 1 {name=p19 sig_type=std_logic lab=out1_1x2}
C {vsource.sym} 1000 150 0 0 {name=vin_1x2 value=0 savecurrent=false}
C {lab_pin.sym} 1000 120 3 1 {name=p20 sig_type=std_logic lab=in_1x2}
C {lab_pin.sym} 1000 180 1 0 {name=p21 sig_type=std_logic lab=feed_1x2}
C {isource.sym} 1000 300 0 0 {name=iin_1x2 value=\{iref\}}
C {lab_pin.sym} 1000 270 3 1 {name=p22 sig_type=std_logic lab=feed_1x2}
C {gnd.sym} 1000 330 0 0 {name=l7 lab=GND}
C {vsource.sym} 1450 150 0 0 {name=vout1_1x2 value=0 savecurrent=false}
C {lab_pin.sym} 1450 120 3 1 {name=p23 sig_type=std_logic lab=out1_1x2}
C {lab_pin.sym} 1450 180 1 0 {name=p24 sig_type=std_logic lab=hold1_1x2}
C {vcvs.sym} 1450 300 0 0 {name=ehold1_1x2 value=1}
C {lab_pin.sym} 1450 270 3 1 {name=p25 sig_type=std_logic lab=hold1_1x2}
C {gnd.sym} 1450 330 0 0 {name=l8 lab=GND}
C {lab_pin.sym} 1410 280 0 0 {name=p26 sig_type=std_logic lab=in_1x2}
C {gnd.sym} 1410 320 0 0 {name=l9 lab=GND}
C {mirror1.sym} 2100 0 0 0 {name=x_1x4 cell=mirror_1x4}
C {lab_pin.sym} 2020 0 0 0 {name=p27 sig_type=std_logic lab=in_1x4}
C {lab_pin.sym} 2100 -80 3 1 {name=p28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 0 0 1 {name=p29 sig_type=std_logic lab=out1_1x4}
C {vsource.sym} 1900 150 0 0 {name=vin_1x4 value=0 savecurrent=false}
C {lab_pin.sym} 1900 120 3 1 {name=p30 sig_type=std_logic lab=in_1x4}
C {lab_pin.sym} 1900 180 1 0 {name=p31 sig_type=std_logic lab=feed_1x4}
C {isource.sym} 1900 300 0 0 {name=iin_1x4 value=\{iref\}}
C {lab_pin.sym} 1900 270 3 1 {name=p32 sig_type=std_logic lab=feed_1x4}
C {gnd.sym} 1900 330 0 0 {name=l10 lab=GND}
C {vsource.sym} 2350 150 0 0 {name=vout1_1x4 value=0 savecurrent=false}
C {lab_pin.sym} 2350 120 3 1 {name=p33 sig_type=std_logic lab=out1_1x4}
C {lab_pin.sym} 2350 180 1 0 {name=p34 sig_type=std_logic lab=hold1_1x4}
C {vcvs.sym} 2350 300 0 0 {name=ehold1_1x4 value=1}
C {lab_pin.sym} 2350 270 3 1 {name=p35 sig_type=std_logic lab=hold1_1x4}
C {gnd.sym} 2350 330 0 0 {name=l11 lab=GND}
C {lab_pin.sym} 2310 280 0 0 {name=p36 sig_type=std_logic lab=in_1x4}
C {gnd.sym} 2310 320 0 0 {name=l12 lab=GND}
C {code_shown.sym} -260 480 0 0 {name=bench only_toplevel=false value=".param vdd=3.3
.param iref=8u

.control
set num_threads=1
op

let mirror_1x1_in_ua = i(vin_1x1)*1e6
let mirror_1x1_out1_ua = i(vout1_1x1)*1e6
let mirror_1x1_out2_ua = i(vout2_1x1)*1e6
let mirror_1x1_vsg_v = v(vdd) - v(in_1x1)
let mirror_1x2_in_ua = i(vin_1x2)*1e6
let mirror_1x2_out1_ua = i(vout1_1x2)*1e6
let mirror_1x2_vsg_v = v(vdd) - v(in_1x2)
let mirror_1x4_in_ua = i(vin_1x4)*1e6
let mirror_1x4_out1_ua = i(vout1_1x4)*1e6
let mirror_1x4_vsg_v = v(vdd) - v(in_1x4)
print mirror_1x1_in_ua mirror_1x1_out1_ua mirror_1x1_out2_ua mirror_1x1_vsg_v
print mirror_1x2_in_ua mirror_1x2_out1_ua mirror_1x2_vsg_v
print mirror_1x4_in_ua mirror_1x4_out1_ua mirror_1x4_vsg_v

* one figure per output, nominal ratio k
let ratio_error_pct = 100*abs(i(vout1_1x1)/(1*i(vin_1x1)) - 1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(vout2_1x1)/(1*i(vin_1x1)) - 1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(vout1_1x2)/(2*i(vin_1x2)) - 1)
print ratio_error_pct
let ratio_error_pct = 100*abs(i(vout1_1x4)/(4*i(vin_1x4)) - 1)
print ratio_error_pct
.endc
"}
T {mirror ratio testbench, outputs held at the diode voltage} -260 -300 0 0 0.4 0.4 {}
