v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cappair.sym} 0 0 0 0 {name=x_s cell=cap_pair_s}
C {lab_pin.sym} -80 0 0 0 {name=p1 sig_type=std_logic lab=ta_s}
C {lab_pin.sym} 80 0 0 1 {name=p2 sig_type=std_logic lab=tb_s}
C {gnd.sym} -20 80 0 0 {name=l1 lab=GND}
C {gnd.sym} 20 80 0 0 {name=l2 lab=GND}
C {vsource.sym} -250 200 0 0 {name=vta_s value="dc \{vdd/2\} ac 1" savecurrent=false}
C {lab_pin.sym} -250 170 3 1 {name=p3 sig_type=std_logic lab=ta_s}
C {gnd.sym} -250 230 0 0 {name=l3 lab=GND}
C {vsource.sym} 250 200 0 0 {name=vtb_s value="dc \{vdd/2\} ac 0" savecurrent=false}
C {lab_pin.sym} 250 170 3 1 {name=p4 sig_type=std_logic lab=tb_s}
C {gnd.sym} 250 230 0 0 {name=l4 lab=GND}
C {cappair.sym} 900 0 0 0 {name=x_m cell=cap_pair_m}
C {lab_pin.sym} 820 0 0 0 {name=p5 sig_type=std_logic lab=ta_m}
C {lab_pin.sym} 980 0 0 1 {name=p6 sig_type=std_logic lab=tb_m}
C {gnd.sym} 880 80 0 0 {name=l5 lab=GND}
C {gnd.sym} 920 80 0 0 {name=l6 lab=GND}
C {vsource.sym} 650 200 0 0 {name=vta_m value="dc \{vdd/2\} ac 1" savecurrent=false}
C {lab_pin.sym} 650 170 3 1 {name=p7 sig_type=std_logic lab=ta_m}
C {gnd.sym} 650 230 0 0 {name=l7 lab=GND}
C {vsource.sym} 1150 200 0 0 {name=vtb_m value="dc \{vdd/2\} ac 0" savecurrent=false}
C {lab_pin.sym} 1150 170 3 1 {name=p8 sig_type=std_logic lab=tb_m}
C {gnd.sym} 1150 230 0 0 {name=l8 lab=GND}
C {cappair.sym} 1800 0 0 0 {name=x_l cell=cap_pair_l}
C {lab_pin.sym} 1720 0 0 0 {name=p9 sig_type=std_logic lab=ta_l}
C {lab_pin.sym} 1880 0 0 1 {name=p10 sig_type=std_logic lab=tb_l}
C {gnd.sym} 1780 80 0 0 {name=l9 lab=GND}
C {gnd.sym} 1820 80 0 0 {name=l10 lab=GND}
C {vsource.sym} 1550 200 0 0 {name=vta_l value="dc \{vdd/2\} ac 1" savecurrent=false}
C {lab_pin.sym} 1550 170 3 1 {name=p11 sig_type=std_logic lab=ta_l}
C {gnd.sym} 1550 230 0 0 {name=l11 lab=GND}
C {vsource.sym} 2050 200 0 0 {name=vtb_l value="dc \{vdd/2\} ac 0" savecurrent=false}
C {lab_pin.sym} 2050 170 3 1 {name=p12 sig_type=std_logic lab=tb_l}
C {gnd.sym} 2050 230 0 0 {name=l12 lab=GND}
C {code_shown.sym} -260 400 0 0 {name=bench only_toplevel=false value=".param vdd=3.3

.control
set num_threads=1

* TA driven, TB at AC ground
ac lin 1 1meg 1meg
set driven_a = $curplot
let omega = 2*pi*real(frequency)
let cap_pair_s_ta_ff = abs(imag(i(vta_s)))/omega*1e15
let cap_pair_s_cab_ff = abs(imag(i(vtb_s)))/omega*1e15
let cap_pair_m_ta_ff = abs(imag(i(vta_m)))/omega*1e15
let cap_pair_m_cab_ff = abs(imag(i(vtb_m)))/omega*1e15
let cap_pair_l_ta_ff = abs(imag(i(vta_l)))/omega*1e15
let cap_pair_l_cab_ff = abs(imag(i(vtb_l)))/omega*1e15

* TB driven, TA at AC ground
alter vta_s acmag = 0
alter vtb_s acmag = 1
alter vta_m acmag = 0
alter vtb_m acmag = 1
alter vta_l acmag = 0
alter vtb_l acmag = 1
ac lin 1 1meg 1meg
let omega = 2*pi*real(frequency)
let cap_pair_s_tb_ff = abs(imag(i(vtb_s)))/omega*1e15
let cap_pair_m_tb_ff = abs(imag(i(vtb_m)))/omega*1e15
let cap_pair_l_tb_ff = abs(imag(i(vtb_l)))/omega*1e15

* imaginary parts only, because a loss or leakage resistance in the cell would otherwise read as capacitance;
* each capacitor is what its plate draws less the coupling, which the driven plate charges as well
let cap_pair_s_cab_ff = \{$driven_a\}.cap_pair_s_cab_ff
let cap_pair_s_ca_ff = \{$driven_a\}.cap_pair_s_ta_ff - cap_pair_s_cab_ff
let cap_pair_s_cb_ff = cap_pair_s_tb_ff - cap_pair_s_cab_ff
let cap_pair_m_cab_ff = \{$driven_a\}.cap_pair_m_cab_ff
let cap_pair_m_ca_ff = \{$driven_a\}.cap_pair_m_ta_ff - cap_pair_m_cab_ff
let cap_pair_m_cb_ff = cap_pair_m_tb_ff - cap_pair_m_cab_ff
let cap_pair_l_cab_ff = \{$driven_a\}.cap_pair_l_cab_ff
let cap_pair_l_ca_ff = \{$driven_a\}.cap_pair_l_ta_ff - cap_pair_l_cab_ff
let cap_pair_l_cb_ff = cap_pair_l_tb_ff - cap_pair_l_cab_ff
print cap_pair_s_ca_ff cap_pair_s_cb_ff cap_pair_s_cab_ff
print cap_pair_m_ca_ff cap_pair_m_cb_ff cap_pair_m_cab_ff
print cap_pair_l_ca_ff cap_pair_l_cb_ff cap_pair_l_cab_ff

* one figure of each kind per cell, nominal ratio k, coupling in % of the smaller capacitor; a figure that
* cannot be computed keeps its first value of 100 %, which fails its row
let ratio_error_pct = 100
let ratio_error_pct = 100*abs(cap_pair_s_cb_ff/(1*cap_pair_s_ca_ff) - 1)
print ratio_error_pct
let coupling_pct = 100
let coupling_pct = 100*cap_pair_s_cab_ff/min(cap_pair_s_ca_ff, cap_pair_s_cb_ff)
print coupling_pct
let ratio_error_pct = 100
let ratio_error_pct = 100*abs(cap_pair_m_cb_ff/(2*cap_pair_m_ca_ff) - 1)
print ratio_error_pct
let coupling_pct = 100
let coupling_pct = 100*cap_pair_m_cab_ff/min(cap_pair_m_ca_ff, cap_pair_m_cb_ff)
print coupling_pct
let ratio_error_pct = 100
let ratio_error_pct = 100*abs(cap_pair_l_cb_ff/(3*cap_pair_l_ca_ff) - 1)
print ratio_error_pct
let coupling_pct = 100
let coupling_pct = 100*cap_pair_l_cab_ff/min(cap_pair_l_ca_ff, cap_pair_l_cb_ff)
print coupling_pct
.endc
"}
T {capacitor pair ratio and coupling testbench, one top plate driven at 1 MHz with the other at AC ground, then the other way round} -260 -300 0 0 0.4 0.4 {}
