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
C {pair.sym} 300 0 0 0 {name=x_s cell=pair_s}
C {lab_pin.sym} 220 -20 0 0 {name=p3 sig_type=std_logic lab=inp_s}
C {lab_pin.sym} 220 20 0 0 {name=p4 sig_type=std_logic lab=inn_s}
C {lab_pin.sym} 280 -80 3 1 {name=p5 sig_type=std_logic lab=dp_s}
C {lab_pin.sym} 320 -80 3 1 {name=p6 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 280 80 1 0 {name=p7 sig_type=std_logic lab=s_s}
C {gnd.sym} 320 80 0 0 {name=l3 lab=GND}
C {res.sym} 500 -300 0 0 {name=rp_s value=\{rload\} m=1}
C {lab_pin.sym} 500 -330 3 1 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -270 1 0 {name=p9 sig_type=std_logic lab=loadp_s}
C {vsource.sym} 500 -150 0 0 {name=vdp_s value=0 savecurrent=false}
C {lab_pin.sym} 500 -180 3 1 {name=p10 sig_type=std_logic lab=loadp_s}
C {lab_pin.sym} 500 -120 1 0 {name=p11 sig_type=std_logic lab=dp_s}
C {res.sym} 650 -300 0 0 {name=rn_s value=\{rload\} m=1}
C {lab_pin.sym} 650 -330 3 1 {name=p12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 650 -270 1 0 {name=p13 sig_type=std_logic lab=loadn_s}
C {vsource.sym} 650 -150 0 0 {name=vdn_s value=0 savecurrent=false}
C {lab_pin.sym} 650 -180 3 1 {name=p14 sig_type=std_logic lab=loadn_s}
C {lab_pin.sym} 650 -120 1 0 {name=p15 sig_type=std_logic lab=dn_s}
C {isource.sym} 650 200 0 0 {name=itail_s value=\{itail\}}
C {lab_pin.sym} 650 170 3 1 {name=p16 sig_type=std_logic lab=s_s}
C {gnd.sym} 650 230 0 0 {name=l4 lab=GND}
C {vsource.sym} 50 350 0 0 {name=vid_s value=0 savecurrent=false}
C {lab_pin.sym} 50 320 3 1 {name=p17 sig_type=std_logic lab=diff_s}
C {gnd.sym} 50 380 0 0 {name=l5 lab=GND}
C {vcvs.sym} 250 350 0 0 {name=ep_s value=0.5}
C {lab_pin.sym} 250 320 3 1 {name=p18 sig_type=std_logic lab=inp_s}
C {lab_pin.sym} 250 380 1 0 {name=p19 sig_type=std_logic lab=cm}
C {lab_pin.sym} 210 330 0 0 {name=p20 sig_type=std_logic lab=diff_s}
C {gnd.sym} 210 370 0 0 {name=l6 lab=GND}
C {vcvs.sym} 450 350 0 0 {name=en_s value=-0.5}
C {lab_pin.sym} 450 320 3 1 {name=p21 sig_type=std_logic lab=inn_s}
C {lab_pin.sym} 450 380 1 0 {name=p22 sig_type=std_logic lab=cm}
C {lab_pin.sym} 410 330 0 0 {name=p23 sig_type=std_logic lab=diff_s}
C {gnd.sym} 410 370 0 0 {name=l7 lab=GND}
C {pair.sym} 1200 0 0 0 {name=x_m cell=pair_m}
C {lab_pin.sym} 1120 -20 0 0 {name=p24 sig_type=std_logic lab=inp_m}
C {lab_pin.sym} 1120 20 0 0 {name=p25 sig_type=std_logic lab=inn_m}
C {lab_pin.sym} 1180 -80 3 1 {name=p26 sig_type=std_logic lab=dp_m}
C {lab_pin.sym} 1220 -80 3 1 {name=p27 sig_type=std_logic lab=dn_m}
C {lab_pin.sym} 1180 80 1 0 {name=p28 sig_type=std_logic lab=s_m}
C {gnd.sym} 1220 80 0 0 {name=l8 lab=GND}
C {res.sym} 1400 -300 0 0 {name=rp_m value=\{rload\} m=1}
C {lab_pin.sym} 1400 -330 3 1 {name=p29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -270 1 0 {name=p30 sig_type=std_logic lab=loadp_m}
C {vsource.sym} 1400 -150 0 0 {name=vdp_m value=0 savecurrent=false}
C {lab_pin.sym} 1400 -180 3 1 {name=p31 sig_type=std_logic lab=loadp_m}
C {lab_pin.sym} 1400 -120 1 0 {name=p32 sig_type=std_logic lab=dp_m}
C {res.sym} 1550 -300 0 0 {name=rn_m value=\{rload\} m=1}
C {lab_pin.sym} 1550 -330 3 1 {name=p33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1550 -270 1 0 {name=p34 sig_type=std_logic lab=loadn_m}
C {vsource.sym} 1550 -150 0 0 {name=vdn_m value=0 savecurrent=false}
C {lab_pin.sym} 1550 -180 3 1 {name=p35 sig_type=std_logic lab=loadn_m}
C {lab_pin.sym} 1550 -120 1 0 {name=p36 sig_type=std_logic lab=dn_m}
C {isource.sym} 1550 200 0 0 {name=itail_m value=\{itail\}}
C {lab_pin.sym} 1550 170 3 1 {name=p37 sig_type=std_logic lab=s_m}
C {gnd.sym} 1550 230 0 0 {name=l9 lab=GND}
C {vsource.sym} 950 350 0 0 {name=vid_m value=0 savecurrent=false}
C {lab_pin.sym} 950 320 3 1 {name=p38 sig_type=std_logic lab=diff_m}
C {gnd.sym} 950 380 0 0 {name=l10 lab=GND}
C {vcvs.sym} 1150 350 0 0 {name=ep_m value=0.5}
C {lab_pin.sym} 1150 320 3 1 {name=p39 sig_type=std_logic lab=inp_m}
C {lab_pin.sym} 1150 380 1 0 {name=p40 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1110 330 0 0 {name=p41 sig_type=std_logic lab=diff_m}
C {gnd.sym} 1110 370 0 0 {name=l11 lab=GND}
C {vcvs.sym} 1350 350 0 0 {name=en_m value=-0.5}
C {lab_pin.sym} 1350 320 3 1 {name=p42 sig_type=std_logic lab=inn_m}
C {lab_pin.sym} 1350 380 1 0 {name=p43 sig_type=std_logic lab=cm}
C {lab_pin.sym} 1310 330 0 0 {name=p44 sig_type=std_logic lab=diff_m}
C {gnd.sym} 1310 370 0 0 {name=l12 lab=GND}
C {pair.sym} 2100 0 0 0 {name=x_l cell=pair_l}
C {lab_pin.sym} 2020 -20 0 0 {name=p45 sig_type=std_logic lab=inp_l}
C {lab_pin.sym} 2020 20 0 0 {name=p46 sig_type=std_logic lab=inn_l}
C {lab_pin.sym} 2080 -80 3 1 {name=p47 sig_type=std_logic lab=dp_l}
C {lab_pin.sym} 2120 -80 3 1 {name=p48 sig_type=std_logic lab=dn_l}
C {lab_pin.sym} 2080 80 1 0 {name=p49 sig_type=std_logic lab=s_l}
C {gnd.sym} 2120 80 0 0 {name=l13 lab=GND}
C {res.sym} 2300 -300 0 0 {name=rp_l value=\{rload\} m=1}
C {lab_pin.sym} 2300 -330 3 1 {name=p50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 -270 1 0 {name=p51 sig_type=std_logic lab=loadp_l}
C {vsource.sym} 2300 -150 0 0 {name=vdp_l value=0 savecurrent=false}
C {lab_pin.sym} 2300 -180 3 1 {name=p52 sig_type=std_logic lab=loadp_l}
C {lab_pin.sym} 2300 -120 1 0 {name=p53 sig_type=std_logic lab=dp_l}
C {res.sym} 2450 -300 0 0 {name=rn_l value=\{rload\} m=1}
C {lab_pin.sym} 2450 -330 3 1 {name=p54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2450 -270 1 0 {name=p55 sig_type=std_logic lab=loadn_l}
C {vsource.sym} 2450 -150 0 0 {name=vdn_l value=0 savecurrent=false}
C {lab_pin.sym} 2450 -180 3 1 {name=p56 sig_type=std_logic lab=loadn_l}
C {lab_pin.sym} 2450 -120 1 0 {name=p57 sig_type=std_logic lab=dn_l}
C {isource.sym} 2450 200 0 0 {name=itail_l value=\{itail\}}
C {lab_pin.sym} 2450 170 3 1 {name=p58 sig_type=std_logic lab=s_l}
C {gnd.sym} 2450 230 0 0 {name=l14 lab=GND}
C {vsource.sym} 1850 350 0 0 {name=vid_l value=0 savecurrent=false}
C {lab_pin.sym} 1850 320 3 1 {name=p59 sig_type=std_logic lab=diff_l}
C {gnd.sym} 1850 380 0 0 {name=l15 lab=GND}
C {vcvs.sym} 2050 350 0 0 {name=ep_l value=0.5}
C {lab_pin.sym} 2050 320 3 1 {name=p60 sig_type=std_logic lab=inp_l}
C {lab_pin.sym} 2050 380 1 0 {name=p61 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2010 330 0 0 {name=p62 sig_type=std_logic lab=diff_l}
C {gnd.sym} 2010 370 0 0 {name=l16 lab=GND}
C {vcvs.sym} 2250 350 0 0 {name=en_l value=-0.5}
C {lab_pin.sym} 2250 320 3 1 {name=p63 sig_type=std_logic lab=inn_l}
C {lab_pin.sym} 2250 380 1 0 {name=p64 sig_type=std_logic lab=cm}
C {lab_pin.sym} 2210 330 0 0 {name=p65 sig_type=std_logic lab=diff_l}
C {gnd.sym} 2210 370 0 0 {name=l17 lab=GND}
C {code_shown.sym} -260 560 0 0 {name=bench only_toplevel=false value=".param vdd=3.3
.param itail=16u rload=50k

.control
set num_threads=1

* coarse sweep, then a fine one about its crossing
foreach key s m l
  dc vid_$key -20m 20m 20u
  let unbalance = i(vdp_$key) - i(vdn_$key)
  meas dc coarse_crossing_$key when unbalance=0
  let low = coarse_crossing_$key - 40u
  let high = coarse_crossing_$key + 40u
  dc vid_$key $&low $&high 0.05u
  let unbalance = i(vdp_$key) - i(vdn_$key)
  meas dc crossing_$key when unbalance=0
  let pair_\{$key\}_signed_offset_uv = crossing_$key*1e6
  let offset_uv = abs(crossing_$key)*1e6
  print pair_\{$key\}_signed_offset_uv offset_uv
end
.endc
"}
T {matched pair offset testbench, equal resistor loads, ideal tail} -260 -460 0 0 0.4 0.4 {}
