v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 30 0 0 {name=l1 lab=GND}
C {vsource.sym} -200 0 0 0 {name=vddbias value=0 savecurrent=false}
C {lab_pin.sym} -200 -30 3 1 {name=p2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 30 1 0 {name=p3 sig_type=std_logic lab=vdd_bias}
C {bias.sym} 100 0 0 0 {name=xbias}
C {lab_pin.sym} 100 -140 3 1 {name=p4 sig_type=std_logic lab=vdd_bias}
C {gnd.sym} 100 140 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 200 -60 0 1 {name=p5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 200 -20 0 1 {name=p6 sig_type=std_logic lab=isense}
C {lab_pin.sym} 200 20 0 1 {name=p7 sig_type=std_logic lab=ivtoi}
C {lab_pin.sym} 200 60 0 1 {name=p8 sig_type=std_logic lab=iexc}
C {vsource.sym} 400 150 0 0 {name=viref value=0 savecurrent=false}
C {lab_pin.sym} 400 120 3 1 {name=p9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 180 1 0 {name=p10 sig_type=std_logic lab=load_iref}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=md_iref w=108u l=18u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 3 1 {name=p11 sig_type=std_logic lab=load_iref}
C {lab_pin.sym} 380 300 0 0 {name=p12 sig_type=std_logic lab=load_iref}
C {lab_pin.sym} 420 300 0 1 {name=p13 sig_type=std_logic lab=GND}
C {gnd.sym} 420 330 0 0 {name=l14 lab=GND}
C {vsource.sym} 650 150 0 0 {name=visense value=0 savecurrent=false}
C {lab_pin.sym} 650 120 3 1 {name=p15 sig_type=std_logic lab=isense}
C {lab_pin.sym} 650 180 1 0 {name=p16 sig_type=std_logic lab=load_isense}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 300 0 0 {name=md_isense w=108u l=18u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 270 3 1 {name=p17 sig_type=std_logic lab=load_isense}
C {lab_pin.sym} 630 300 0 0 {name=p18 sig_type=std_logic lab=load_isense}
C {lab_pin.sym} 670 300 0 1 {name=p19 sig_type=std_logic lab=GND}
C {gnd.sym} 670 330 0 0 {name=l20 lab=GND}
C {vsource.sym} 900 150 0 0 {name=vivtoi value=0 savecurrent=false}
C {lab_pin.sym} 900 120 3 1 {name=p21 sig_type=std_logic lab=ivtoi}
C {lab_pin.sym} 900 180 1 0 {name=p22 sig_type=std_logic lab=load_ivtoi}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=md_ivtoi w=20u l=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 3 1 {name=p23 sig_type=std_logic lab=load_ivtoi}
C {lab_pin.sym} 880 300 0 0 {name=p24 sig_type=std_logic lab=load_ivtoi}
C {lab_pin.sym} 920 300 0 1 {name=p25 sig_type=std_logic lab=GND}
C {gnd.sym} 920 330 0 0 {name=l26 lab=GND}
C {vsource.sym} 1150 150 0 0 {name=viexc value=0 savecurrent=false}
C {lab_pin.sym} 1150 120 3 1 {name=p27 sig_type=std_logic lab=iexc}
C {lab_pin.sym} 1150 180 1 0 {name=p28 sig_type=std_logic lab=load_iexc}
C {sg13g2_pr/rppd.sym} 1150 300 0 0 {name=riexc w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 270 3 1 {name=p29 sig_type=std_logic lab=load_iexc}
C {gnd.sym} 1150 330 0 0 {name=l30 lab=GND}
C {isource.sym} 1400 150 2 0 {name=irref value=1u}
C {lab_pin.sym} 1400 120 3 1 {name=p31 sig_type=std_logic lab=rref}
C {lab_pin.sym} 1400 180 1 0 {name=p32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=rref w=0.5e-6 l=40e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 270 3 1 {name=p33 sig_type=std_logic lab=rref}
C {gnd.sym} 1400 330 0 0 {name=l34 lab=GND}
C {code_shown.sym} -400 500 0 0 {name=bench only_toplevel=false value=".param vdd=3.3

* Newton starts from these values and converges without gmin stepping, and the tight reltol keeps it from
* stopping 0.05 % short of the operating point that stepping reaches
.include $ROOT/xschem/benches/bias_nodeset.spice
.option reltol=1e-5

.control
set num_threads=1
op
let iref_ua = i(viref)*1e6
let isense_ua = i(visense)*1e6
let ivtoi_ua = i(vivtoi)*1e6
let iexc_ua = i(viexc)*1e6
let idd_ua = i(vddbias)*1e6 - iref_ua - isense_ua - ivtoi_ua - iexc_ua
print iref_ua isense_ua ivtoi_ua iexc_ua idd_ua

* RS and the reference rppd have the same size, so 1 uA times their ratio is the start-up's leftover current
let leftover_sb_v = v(xbias.sb)
let leftover_ref_v = v(rref)
let leftover_na = 1000*leftover_sb_v/leftover_ref_v
print leftover_sb_v leftover_ref_v leftover_na
.endc
"}
T {bias cell testbench, outputs into the loads of the block} -400 -300 0 0 0.4 0.4 {}
