v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -600 0 0 0 {name=vsupply value="pwl(0 \{steady*vdd\} \{ramp\} \{vdd\})" savecurrent=false}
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
C {vcvs.sym} -600 -400 0 0 {name=ecm value=\{0.5+cm/vdd\}}
C {lab_pin.sym} -600 -430 3 1 {name=p31 sig_type=std_logic lab=vcm}
C {gnd.sym} -600 -370 0 0 {name=l7 lab=GND}
C {lab_pin.sym} -640 -420 0 0 {name=p32 sig_type=std_logic lab=vdd}
C {gnd.sym} -640 -380 0 0 {name=l11 lab=GND}
C {vsource.sym} -400 -400 0 0 {name=vdiff value="pwl(0 \{steady*vd0\} \{ramp\} \{vd0\} \{step\} \{vd0\} \{step+edge\} \{vd0+steady*(vd1-vd0)\})" savecurrent=false}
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
C {code_shown.sym} -600 500 0 0 {name=bench only_toplevel=false value=".param vdd=3.3 cm=0 ramp=1u steady=0
.param vd0=-0.25 vd1=0.25 step=1.5u edge=10n
* the bias's zero state is held for the ramp only, so that the step run starts from the true operating point
.if (steady == 0)
.ic v(xbias.pa)=0 v(xbias.cp)=0 v(xbias.pr)=0 v(xbias.na)=0 v(xbias.ca)=0 v(xbias.cb)=0 v(xbias.su)=0
.endif

* start values for the steady run's operating point at vd0
.param vid=\{vd0\}
.include $ROOT/xschem/benches/bias_nodeset.spice
.include $ROOT/xschem/benches/vtoi_nodeset.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(viref) i(vid) v(vdiff)

* with 20 ns steps ngspice stopped on the bias's NA (timestep too small) at ss_wcs and ff_wcs, 3.6 V, and gear did not help
* supply ramp from 0 V at -250 mV, inputs following the supply
tran 10n 8u 0 10n
wrdata vtoi_ramp.txt i(viref) i(vid)

* -250 to +250 mV at 1.5 us at a steady supply
alterparam steady = 1
reset
tran 10n 6u 0 10n
wrdata vtoi_step.txt v(vdiff) i(vid)
.endc
"}
T {V-to-I start-up testbench, from a supply ramp at full-scale input and after a full-scale input step} -600 -700 0 0 0.4 0.4 {}
