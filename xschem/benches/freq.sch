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
C {vsource.sym} -400 -400 0 0 {name=vdiff value=\{vid\} savecurrent=false}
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
C {code_shown.sym} -600 300 0 0 {name=bench only_toplevel=false value=".param vdd=3.3 vid=0

* each ring is held on one edge while the operating point is found, so both start at once
.ic v(xdut.nr1)=0 v(xdut.ns1)=0

.control
set num_threads=1
save outr outs
let half = @vsupply[dc]/2

* counting starts at the 5th rise of each output, where the ratio has settled within 0.005 %
set skip = 5
set periods = 4
let last = $skip + $periods

* a short run gives each output's period, so that the counted run has 250 steps to the faster one's period
tran 1n 1.5u 0 1n
meas tran guess_r trig v(outr) val=$&half rise=2 targ v(outr) val=$&half rise=4
meas tran guess_s trig v(outs) val=$&half rise=2 targ v(outs) val=$&half rise=4
let fast_step = min(guess_r, guess_s)/2/250
let slow_stop = 1.1*($&last + 1)*max(guess_r, guess_s)/2
set step = "$&fast_step"
set stop = "$&slow_stop"

reset
tran $step $stop 0 $step
meas tran window_r trig v(outr) val=$&half rise=$skip targ v(outr) val=$&half rise=$&last
meas tran window_s trig v(outs) val=$&half rise=$skip targ v(outs) val=$&half rise=$&last
let ref_mhz = $periods/window_r/1e6
let sense_mhz = $periods/window_s/1e6
let ratio_pct = 100*window_r/window_s
let ratio_error_pct = abs(ratio_pct - 100)
print ref_mhz sense_mhz ratio_pct ratio_error_pct

* how far OUTS moves against OUTR over the counted periods; rings pulled into lock would hold still
meas tran first_r when v(outr)=$&half rise=$skip
meas tran first_s when v(outs)=$&half rise=$skip
meas tran last_r when v(outr)=$&half rise=$&last
meas tran last_s when v(outs)=$&half rise=$&last
let phase_drift_deg = 360*((last_s - last_r) - (first_s - first_r))*$periods/window_r
print phase_drift_deg
.endc
"}
T {pair at a steady supply: reference frequency, ratio and phase drift of the two outputs} -600 -600 0 0 0.4 0.4 {}
