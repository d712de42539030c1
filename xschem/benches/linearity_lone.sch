v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -600 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 -30 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -600 30 0 0 {name=l2 lab=GND}
C {isource.sym} -300 0 2 0 {name=ictl value=\{ictl\}}
C {lab_pin.sym} -300 -30 3 1 {name=p3 sig_type=std_logic lab=ictl}
C {lab_pin.sym} -300 30 3 0 {name=p4 sig_type=std_logic lab=vdd}
C {ring.sym} 100 0 0 0 {name=xring}
C {lab_pin.sym} 100 -140 3 1 {name=p5 sig_type=std_logic lab=vdd}
C {gnd.sym} 100 140 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 0 0 0 0 {name=p7 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 0 -80 0 0 {name=p8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 200 -80 0 1 {name=p9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 200 -40 0 1 {name=p10 sig_type=std_logic lab=n2}
C {lab_pin.sym} 200 0 0 1 {name=p11 sig_type=std_logic lab=n3}
C {lab_pin.sym} 200 40 0 1 {name=p12 sig_type=std_logic lab=n4}
C {lab_pin.sym} 200 80 0 1 {name=p13 sig_type=std_logic lab=n5}
C {outbuf.sym} 500 0 0 0 {name=xbuf}
C {lab_pin.sym} 500 -80 3 1 {name=p14 sig_type=std_logic lab=vdd}
C {gnd.sym} 500 80 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 420 0 0 0 {name=p16 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 -40 0 0 {name=p17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 40 0 0 {name=p18 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 580 0 0 1 {name=p19 sig_type=std_logic lab=out}
C {capa.sym} 700 40 0 0 {name=cout m=1 value=100f}
C {lab_pin.sym} 700 10 3 1 {name=p20 sig_type=std_logic lab=out}
C {gnd.sym} 700 70 0 0 {name=l21 lab=GND}
C {code_shown.sym} -600 600 0 0 {name=bench only_toplevel=false value=".param vdd=3.3 ictl=8u

* N1 is held low while the operating point is found, so the ring starts from one edge
.ic v(n1)=0

.control
set num_threads=1
save out
let half = @vsupply[dc]/2
set skip = 5
set periods = 4
let last = $skip + $periods
* the linearity testbench's script puts the currents and their names here, 0.5, 1 and 1.5 times the corner's I_ref
set currents = ( 4u 8u 12u )
set k = 1
foreach name 0p5 1p0 1p5
  set current = $currents[$k]
  alterparam ictl = $current
  reset
  * the window follows 2 MHz at 8 uA, slower than the ring at any corner, and 250 steps a period at 10 MHz
  let estimate = 8e-6/$current/2e6
  let step = 0.4e-9*8e-6/$current
  let stop = ($&last + 2)*estimate
  tran $&step $&stop 0 $&step
  meas tran window trig v(out) val=$&half rise=$skip targ v(out) val=$&half rise=$&last
  let lone_\{$name\}_mhz = $periods/window/1e6
  print lone_\{$name\}_mhz
  let next = $k + 1
  set k = \\"$&next\\"
end
.endc
"}
T {ring and its buffer alone at set control currents, for the linearity testbench's end points} -600 -600 0 0 0.4 0.4 {}
