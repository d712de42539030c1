v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -600 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -30 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 30 0 0 {name=l1 lab=GND}
C {vsource.sym} -400 0 0 0 {name=vddbias value=0 savecurrent=false}
C {lab_pin.sym} -400 -30 3 1 {name=p2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 1 0 {name=p3 sig_type=std_logic lab=vdd_bias}
C {vsource.sym} -200 0 0 0 {name=vddvtoi value=0 savecurrent=false}
C {lab_pin.sym} -200 -30 3 1 {name=p4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 30 1 0 {name=p5 sig_type=std_logic lab=vdd_vtoi}
C {bias.sym} 100 0 0 0 {name=xbias}
C {lab_pin.sym} 100 -140 3 1 {name=p6 sig_type=std_logic lab=vdd_bias}
C {gnd.sym} 100 140 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 200 -60 0 1 {name=p7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 200 -20 0 1 {name=p8 sig_type=std_logic lab=isense}
C {lab_pin.sym} 200 20 0 1 {name=p9 sig_type=std_logic lab=ivtoi}
C {lab_pin.sym} 200 60 0 1 {name=p10 sig_type=std_logic lab=iexc}
C {vtoi.sym} 600 0 0 0 {name=xdut}
C {lab_pin.sym} 600 -120 3 1 {name=p11 sig_type=std_logic lab=vdd_vtoi}
C {gnd.sym} 600 120 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 500 -40 0 0 {name=p12 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 500 0 0 0 {name=p13 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 500 40 0 0 {name=p14 sig_type=std_logic lab=ivtoi}
C {lab_pin.sym} 700 0 0 1 {name=p15 sig_type=std_logic lab=iout}
C {vsource.sym} 900 150 0 0 {name=viref value=0 savecurrent=false}
C {lab_pin.sym} 900 120 3 1 {name=p16 sig_type=std_logic lab=iref}
C {lab_pin.sym} 900 180 1 0 {name=p17 sig_type=std_logic lab=load_iref}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=md_iref w=108u l=18u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 3 1 {name=p18 sig_type=std_logic lab=load_iref}
C {lab_pin.sym} 880 300 0 0 {name=p19 sig_type=std_logic lab=load_iref}
C {lab_pin.sym} 920 300 0 1 {name=p20 sig_type=std_logic lab=GND}
C {gnd.sym} 920 330 0 0 {name=l4 lab=GND}
C {vsource.sym} 1150 150 0 0 {name=visense value=0 savecurrent=false}
C {lab_pin.sym} 1150 120 3 1 {name=p21 sig_type=std_logic lab=isense}
C {lab_pin.sym} 1150 180 1 0 {name=p22 sig_type=std_logic lab=load_isense}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 300 0 0 {name=md_isense w=108u l=18u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 270 3 1 {name=p23 sig_type=std_logic lab=load_isense}
C {lab_pin.sym} 1130 300 0 0 {name=p24 sig_type=std_logic lab=load_isense}
C {lab_pin.sym} 1170 300 0 1 {name=p25 sig_type=std_logic lab=GND}
C {gnd.sym} 1170 330 0 0 {name=l5 lab=GND}
C {vsource.sym} 1400 150 0 0 {name=vid value=0 savecurrent=false}
C {lab_pin.sym} 1400 120 3 1 {name=p26 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1400 180 1 0 {name=p27 sig_type=std_logic lab=load_isense}
C {vsource.sym} 1650 150 0 0 {name=viexc value=0 savecurrent=false}
C {lab_pin.sym} 1650 120 3 1 {name=p28 sig_type=std_logic lab=iexc}
C {lab_pin.sym} 1650 180 1 0 {name=p29 sig_type=std_logic lab=load_iexc}
C {sg13g2_pr/rppd.sym} 1650 300 0 0 {name=riexc w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 270 3 1 {name=p30 sig_type=std_logic lab=load_iexc}
C {gnd.sym} 1650 330 0 0 {name=l6 lab=GND}
C {vsource.sym} -600 -400 0 0 {name=vcm value=\{vdd/2\} savecurrent=false}
C {lab_pin.sym} -600 -430 3 1 {name=p31 sig_type=std_logic lab=vhalf}
C {vsource.sym} -800 -400 0 0 {name=vshift value=\{cm\} savecurrent=false}
C {lab_pin.sym} -800 -430 3 1 {name=p50 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -800 -370 1 0 {name=p51 sig_type=std_logic lab=vhalf}
C {gnd.sym} -600 -370 0 0 {name=l7 lab=GND}
C {vsource.sym} -400 -400 0 0 {name=vdiff value=0 savecurrent=false}
C {lab_pin.sym} -400 -430 3 1 {name=p33 sig_type=std_logic lab=vdiff}
C {gnd.sym} -400 -370 0 0 {name=l8 lab=GND}
C {vcvs.sym} -100 -400 0 0 {name=ep value=0.5}
C {lab_pin.sym} -100 -430 3 1 {name=p34 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -100 -370 1 0 {name=p35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -140 -420 0 0 {name=p36 sig_type=std_logic lab=vdiff}
C {gnd.sym} -140 -380 0 0 {name=l9 lab=GND}
C {vcvs.sym} 200 -400 0 0 {name=en value=-0.5}
C {lab_pin.sym} 200 -430 3 1 {name=p37 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 200 -370 1 0 {name=p38 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 160 -420 0 0 {name=p39 sig_type=std_logic lab=vdiff}
C {gnd.sym} 160 -380 0 0 {name=l10 lab=GND}
C {isource.sym} 500 -450 2 0 {name=irv value=2u}
C {lab_pin.sym} 500 -420 1 0 {name=p40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -480 3 1 {name=p41 sig_type=std_logic lab=rv_top}
C {sg13g2_pr/rppd.sym} 700 -450 0 0 {name=rr1 w=0.5e-6 l=26.85e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -480 3 1 {name=p42 sig_type=std_logic lab=rv_top}
C {lab_pin.sym} 700 -420 1 0 {name=p43 sig_type=std_logic lab=rv1}
C {sg13g2_pr/rppd.sym} 850 -450 0 0 {name=rr2 w=0.5e-6 l=26.85e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 -480 3 1 {name=p44 sig_type=std_logic lab=rv1}
C {lab_pin.sym} 850 -420 1 0 {name=p45 sig_type=std_logic lab=rv2}
C {sg13g2_pr/rppd.sym} 1000 -450 0 0 {name=rr3 w=0.5e-6 l=26.85e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -480 3 1 {name=p46 sig_type=std_logic lab=rv2}
C {lab_pin.sym} 1000 -420 1 0 {name=p47 sig_type=std_logic lab=rv3}
C {sg13g2_pr/rppd.sym} 1150 -450 0 0 {name=rr4 w=0.5e-6 l=26.85e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 -480 3 1 {name=p48 sig_type=std_logic lab=rv3}
C {lab_pin.sym} 1150 -420 1 0 {name=p49 sig_type=std_logic lab=rv4}
C {sg13g2_pr/rppd.sym} 1300 -450 0 0 {name=rr5 w=0.5e-6 l=26.85e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -480 3 1 {name=p60 sig_type=std_logic lab=rv4}
C {lab_pin.sym} 1300 -420 1 0 {name=p61 sig_type=std_logic lab=rv5}
C {sg13g2_pr/rppd.sym} 1450 -450 0 0 {name=rr6 w=0.5e-6 l=26.85e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 -480 3 1 {name=p62 sig_type=std_logic lab=rv5}
C {lab_pin.sym} 1450 -420 1 0 {name=p63 sig_type=std_logic lab=rv6}
C {sg13g2_pr/rppd.sym} 1600 -450 0 0 {name=rr7 w=0.5e-6 l=26.85e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -480 3 1 {name=p64 sig_type=std_logic lab=rv6}
C {lab_pin.sym} 1600 -420 1 0 {name=p65 sig_type=std_logic lab=rv7}
C {sg13g2_pr/rppd.sym} 1750 -450 0 0 {name=rr8 w=0.5e-6 l=26.85e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -480 3 1 {name=p66 sig_type=std_logic lab=rv7}
C {lab_pin.sym} 1750 -420 1 0 {name=p67 sig_type=std_logic lab=vcm}
C {code_shown.sym} -600 500 0 0 {name=bench only_toplevel=false value=".param vdd=3.3 cm=0
* the input at the first point of each sweep, for the start values
.param vid=-0.25

* Newton starts from these values and converges without gmin stepping, and the tight reltol keeps it from
* stopping 0.05 % short of the operating point that stepping reaches
.include $ROOT/xschem/benches/bias_nodeset.spice
.include $ROOT/xschem/benches/vtoi_nodeset.spice
.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one sweep of the input at each common mode, each from an operating point that starts at its first point;
* a common-mode step inside one sweep sent that point back to gmin stepping. vshift holds cm for the loop bench,
* which takes this circuit
foreach shift -0.125 0 0.125
  alterparam cm = $shift
  reset
  dc vdiff -0.25 0.25 0.025
  let rv = (v(rv_top) - v(vcm))/@irv[dc]
  wrdata vtoi_sweep.txt i(vid) i(viref) rv i(vddvtoi) v(vcm)
  set appendwrite
  unset wr_vecnames
end
.endc
"}
T {V-to-I testbench, differential input swept at a common mode around VDD/2, output into the sense ring's diode} -600 -700 0 0 0.4 0.4 {}
