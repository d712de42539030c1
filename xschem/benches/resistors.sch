v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -500 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 -30 3 1 {name=p_supply sig_type=std_logic lab=vdd}
C {gnd.sym} -500 30 0 0 {name=l_supply lab=GND}
C {respair.sym} 0 0 0 0 {name=x_s cell=res_pair_s}
C {lab_pin.sym} -80 -20 0 0 {name=p1 sig_type=std_logic lab=a1_s}
C {lab_pin.sym} -80 20 0 0 {name=p2 sig_type=std_logic lab=a2_s}
C {lab_pin.sym} 80 -20 0 1 {name=p3 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 80 20 0 1 {name=p4 sig_type=std_logic lab=b2_s}
C {gnd.sym} 0 80 0 0 {name=l1 lab=GND}
C {isource.sym} -250 200 2 0 {name=ia_s value=\{itest\}}
C {lab_pin.sym} -250 170 3 1 {name=p5 sig_type=std_logic lab=a1_s}
C {lab_pin.sym} -250 230 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {vsource.sym} -250 350 0 0 {name=va_s value=0 savecurrent=false}
C {lab_pin.sym} -250 320 3 1 {name=p6 sig_type=std_logic lab=a2_s}
C {gnd.sym} -250 380 0 0 {name=l3 lab=GND}
C {isource.sym} 250 200 2 0 {name=ib_s value=\{itest\}}
C {lab_pin.sym} 250 170 3 1 {name=p7 sig_type=std_logic lab=b1_s}
C {lab_pin.sym} 250 230 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {vsource.sym} 250 350 0 0 {name=vb_s value=0 savecurrent=false}
C {lab_pin.sym} 250 320 3 1 {name=p8 sig_type=std_logic lab=b2_s}
C {gnd.sym} 250 380 0 0 {name=l5 lab=GND}
C {respair.sym} 900 0 0 0 {name=x_m cell=res_pair_m}
C {lab_pin.sym} 820 -20 0 0 {name=p9 sig_type=std_logic lab=a1_m}
C {lab_pin.sym} 820 20 0 0 {name=p10 sig_type=std_logic lab=a2_m}
C {lab_pin.sym} 980 -20 0 1 {name=p11 sig_type=std_logic lab=b1_m}
C {lab_pin.sym} 980 20 0 1 {name=p12 sig_type=std_logic lab=b2_m}
C {gnd.sym} 900 80 0 0 {name=l6 lab=GND}
C {isource.sym} 650 200 2 0 {name=ia_m value=\{itest\}}
C {lab_pin.sym} 650 170 3 1 {name=p13 sig_type=std_logic lab=a1_m}
C {lab_pin.sym} 650 230 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {vsource.sym} 650 350 0 0 {name=va_m value=0 savecurrent=false}
C {lab_pin.sym} 650 320 3 1 {name=p14 sig_type=std_logic lab=a2_m}
C {gnd.sym} 650 380 0 0 {name=l8 lab=GND}
C {isource.sym} 1150 200 2 0 {name=ib_m value=\{itest\}}
C {lab_pin.sym} 1150 170 3 1 {name=p15 sig_type=std_logic lab=b1_m}
C {lab_pin.sym} 1150 230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {vsource.sym} 1150 350 0 0 {name=vb_m value=0 savecurrent=false}
C {lab_pin.sym} 1150 320 3 1 {name=p16 sig_type=std_logic lab=b2_m}
C {gnd.sym} 1150 380 0 0 {name=l10 lab=GND}
C {respair.sym} 1800 0 0 0 {name=x_l cell=res_pair_l}
C {lab_pin.sym} 1720 -20 0 0 {name=p17 sig_type=std_logic lab=a1_l}
C {lab_pin.sym} 1720 20 0 0 {name=p18 sig_type=std_logic lab=a2_l}
C {lab_pin.sym} 1880 -20 0 1 {name=p19 sig_type=std_logic lab=b1_l}
C {lab_pin.sym} 1880 20 0 1 {name=p20 sig_type=std_logic lab=b2_l}
C {gnd.sym} 1800 80 0 0 {name=l11 lab=GND}
C {isource.sym} 1550 200 2 0 {name=ia_l value=\{itest\}}
C {lab_pin.sym} 1550 170 3 1 {name=p21 sig_type=std_logic lab=a1_l}
C {lab_pin.sym} 1550 230 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {vsource.sym} 1550 350 0 0 {name=va_l value=0 savecurrent=false}
C {lab_pin.sym} 1550 320 3 1 {name=p22 sig_type=std_logic lab=a2_l}
C {gnd.sym} 1550 380 0 0 {name=l13 lab=GND}
C {isource.sym} 2050 200 2 0 {name=ib_l value=\{itest\}}
C {lab_pin.sym} 2050 170 3 1 {name=p23 sig_type=std_logic lab=b1_l}
C {lab_pin.sym} 2050 230 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {vsource.sym} 2050 350 0 0 {name=vb_l value=0 savecurrent=false}
C {lab_pin.sym} 2050 320 3 1 {name=p24 sig_type=std_logic lab=b2_l}
C {gnd.sym} 2050 380 0 0 {name=l15 lab=GND}
C {code_shown.sym} -260 520 0 0 {name=bench only_toplevel=false value=".param vdd=3.3
.param itest=5u

.control
set num_threads=1
op

let res_pair_s_ra_kohm = (v(a1_s) - v(a2_s))/i(va_s)/1e3
let res_pair_s_rb_kohm = (v(b1_s) - v(b2_s))/i(vb_s)/1e3
let res_pair_m_ra_kohm = (v(a1_m) - v(a2_m))/i(va_m)/1e3
let res_pair_m_rb_kohm = (v(b1_m) - v(b2_m))/i(vb_m)/1e3
let res_pair_l_ra_kohm = (v(a1_l) - v(a2_l))/i(va_l)/1e3
let res_pair_l_rb_kohm = (v(b1_l) - v(b2_l))/i(vb_l)/1e3
print res_pair_s_ra_kohm res_pair_s_rb_kohm res_pair_m_ra_kohm res_pair_m_rb_kohm res_pair_l_ra_kohm res_pair_l_rb_kohm

* one figure per cell, nominal ratio k
let ratio_error_pct = 100*abs(res_pair_s_rb_kohm/(2*res_pair_s_ra_kohm) - 1)
print ratio_error_pct
let ratio_error_pct = 100*abs(res_pair_m_rb_kohm/(4*res_pair_m_ra_kohm) - 1)
print ratio_error_pct
let ratio_error_pct = 100*abs(res_pair_l_rb_kohm/(15*res_pair_l_ra_kohm) - 1)
print ratio_error_pct
.endc
"}
T {resistor pair ratio testbench, 5 uA forced through each resistor} -260 -300 0 0 0.4 0.4 {}
