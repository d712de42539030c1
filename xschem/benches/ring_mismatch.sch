v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 30 0 0 {name=l1 lab=GND}
C {isource.sym} -200 0 0 0 {name=ictl value=\{iref\}}
C {lab_pin.sym} -200 -30 3 1 {name=p2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 30 1 0 {name=p3 sig_type=std_logic lab=ictl}
C {ring.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 200 -140 3 1 {name=p4 sig_type=std_logic lab=vdd}
C {gnd.sym} 200 140 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 100 0 0 0 {name=p5 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 100 -80 0 0 {name=p11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 -80 0 1 {name=p6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 300 -40 0 1 {name=p7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 300 0 0 1 {name=p8 sig_type=std_logic lab=n3}
C {lab_pin.sym} 300 40 0 1 {name=p9 sig_type=std_logic lab=n4}
C {lab_pin.sym} 300 80 0 1 {name=p10 sig_type=std_logic lab=n5}
C {code_shown.sym} -400 300 0 0 {name=bench only_toplevel=false value=".param vdd=3.3
.param iref=8u

* N1 is held low while the operating point is found, so the ring starts from one edge
.ic v(n1)=0

.control
set num_threads=1
save n1

* window and step follow a period of 1/(3 MHz), longer than at typical with any sample's mismatch
let estimate = 1/3e6

* the first periods after the kick run up to 2 % fast, so counting starts at the 6th rise. At about 112 steps
* a period the reading of each sample moved by 0.06 % rms with the phase of the time steps, which read the
* sigma of 20 samples as 0.319 % against 0.271 % at 450 steps; 250 steps keep that within 0.005 %
set skip = 6
set periods = 4
let step = estimate/330
let stop = ($skip + $periods + 1)*estimate
tran $&step $&stop 0 $&step

let half = @vsupply[dc]/2
let last = $skip + $periods
meas tran window trig v(n1) val=$&half rise=$skip targ v(n1) val=$&half rise=$&last
let frequency_mhz = $periods/window/1e6

* 100 ln(f) moves by the relative change of f in %, so its sigma over samples is the sigma of f in % of its mean
let frequency_ln_pct = 100*ln(frequency_mhz)
print frequency_mhz frequency_ln_pct
.endc
"}
T {ring frequency at the reference current} -400 -300 0 0 0.4 0.4 {}
