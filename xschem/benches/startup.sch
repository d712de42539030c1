v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -600 0 0 0 {name=vsupply value="pwl(0 0 \{ramp\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 -30 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 30 0 0 {name=l2 lab=GND}
C {vcvs.sym} -600 -400 0 0 {name=ecm value=0.5}
C {lab_pin.sym} -600 -430 3 1 {name=p3 sig_type=std_logic lab=vcm}
C {gnd.sym} -600 -370 0 0 {name=l4 lab=GND}
C {lab_pin.sym} -640 -420 0 0 {name=p5 sig_type=std_logic lab=vdd}
C {gnd.sym} -640 -380 0 0 {name=l6 lab=GND}
C {vsource.sym} -400 -400 0 0 {name=vdiff value="pwl(0 0 \{ramp\} \{vid\})" savecurrent=false}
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
C {ringpair.sym} 200 0 0 0 {name=xdut}
C {lab_pin.sym} 200 -140 3 1 {name=p17 sig_type=std_logic lab=vdd}
C {gnd.sym} 200 140 0 0 {name=l18 lab=GND}
C {lab_pin.sym} 80 -40 0 0 {name=p19 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 80 40 0 0 {name=p20 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 320 -80 0 1 {name=p21 sig_type=std_logic lab=iexc}
C {lab_pin.sym} 320 0 0 1 {name=p22 sig_type=std_logic lab=outs}
C {lab_pin.sym} 320 80 0 1 {name=p23 sig_type=std_logic lab=outr}
C {capa.sym} 600 40 0 0 {name=cs m=1 value=100f}
C {lab_pin.sym} 600 10 3 1 {name=p24 sig_type=std_logic lab=outs}
C {gnd.sym} 600 70 0 0 {name=l25 lab=GND}
C {capa.sym} 800 40 0 0 {name=cr m=1 value=100f}
C {lab_pin.sym} 800 10 3 1 {name=p26 sig_type=std_logic lab=outr}
C {gnd.sym} 800 70 0 0 {name=l27 lab=GND}
C {sg13g2_pr/rppd.sym} 1000 40 0 0 {name=riexc w=0.5e-6 l=100e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 10 3 1 {name=p28 sig_type=std_logic lab=iexc}
C {gnd.sym} 1000 70 0 0 {name=l29 lab=GND}
C {code_shown.sym} -600 300 0 0 {name=bench only_toplevel=false value=".param vdd=3.3 ramp=1u
* the slowest sense ring, where the V-to-I moves furthest
.param vid=-0.25

* no node is held: the rings start from the supply ramp alone, as on the chip. Times are read from the
* start of the ramp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outr outs
* the window is 12 us. At ff_wcs, 125 C and 3.6 V the sense ring still slows by 1.2 % over its last three periods
* at 10 us, because a 5 % band of its period needs the V-to-I within about 2 % of full scale. 2 ns steps give 100
* or more a period up to 5 MHz, plenty for a 5 % band
tran 2n 12u 0 2n
wrdata startup_outputs.txt v(outr) v(outs)
.endc
"}
T {pair started by a 1 us supply ramp at the lowest input: time until both outputs settle} -600 -600 0 0 0.4 0.4 {}
