v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 0 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 3 1 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 30 0 0 {name=l1 lab=GND}
C {isource.sym} -200 0 0 0 {name=ictl value=\{iref*point\}}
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
.param iref=8u point=1

* N1 is held low while the operating point is found, so the ring starts from one edge
.ic v(n1)=0

.control
set num_threads=1
save n1
let bench_iref_ua = @ictl[dc]*1e6
print bench_iref_ua

* points from the fastest down, so each window follows the period just measured
* the first window follows 2.4 MHz x point, slower than the extracted ring at any corner
set slowest = 2.4e6

* the first period after the kick is up to 2 % short and the error about halves every period,
* so counting starts at the 8th rise, where it is below 0.01 % at every corner
set skip = 8

* a window's reading moves with the phase of the time steps, by up to 0.016 % over 4 periods of 250 steps.
* At 250 steps a period the frequency reads about 0.08 % below its value at 1000.
set periods = 4
set steps = 250
set points = ( 1.5 1.4 1.3 1.2 1.1 1.02 1.01 1.0 0.99 0.98 0.9 0.8 0.7 0.6 0.5 )
let half = @vsupply[dc]/2
let last = $skip + $periods

* a short first run at the fastest point only measures its period, so that every counted point has the same steps a period
alterparam point = $points[1]
reset
let first = 1/($slowest*$points[1])
let step = first/$steps
let stop = 5*first
tran $&step $&stop 0 $&step
meas tran window trig v(n1) val=$&half rise=2 targ v(n1) val=$&half rise=4
let seen = window/2
set estimate = \\"$&seen\\"
set previous = $points[1]

* N1 first rises at once, so the last counted rise comes after about last - 1 periods, two periods before the stop
set k = 1
foreach name 1p5 1p4 1p3 1p2 1p1 1p02 1p01 1p0 0p99 0p98 0p9 0p8 0p7 0p6 0p5
  alterparam point = $points[$k]
  reset
  let window_estimate = $estimate*$previous/$points[$k]
  let step = window_estimate/$steps
  let stop = ($&last + 1)*window_estimate
  tran $&step $&stop 0 $&step
  meas tran window trig v(n1) val=$&half rise=$skip targ v(n1) val=$&half rise=$&last
  let f_\{$name\}_mhz = $periods/window/1e6
  print f_\{$name\}_mhz
  let seen = window/$periods
  set estimate = \\"$&seen\\"
  set previous = $points[$k]
  let next = $k + 1
  set k = \\"$&next\\"
end
.endc
"}
T {ring frequency against control current} -400 -300 0 0 0.4 0.4 {}
