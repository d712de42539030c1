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
set skip = 5
set periods = 4
let last = $skip + $periods

* the linearity testbench's script puts each point's input, share of I_ref and name here, from the map of Id
set inputs = ( 0.25 0 -0.25 )
set shares = ( 1.5 1.0 0.5 )

* 150 steps to the faster period run a third faster than 250, and read the deviation 0.005 to 0.017 % of span lower
* at typical, ss_bcs and ff_bcs
set steps = 150

* a short run at the first point gives both periods; later points scale the sense period by the current
alterparam vid = $inputs[1]
reset
tran 1n 1.5u 0 1n
meas tran guess_r trig v(outr) val=$&half rise=2 targ v(outr) val=$&half rise=4
meas tran guess_s trig v(outs) val=$&half rise=2 targ v(outs) val=$&half rise=4
let period_r = guess_r/2
let period_s = guess_s/2*1.1
set estimate_r = \\"$&period_r\\"
set estimate_s = \\"$&period_s\\"
set previous = $shares[1]

set k = 1
foreach name 1p5 1p0 0p5
  alterparam vid = $inputs[$k]
  reset
  let sense = $estimate_s*$previous/$shares[$k]
  let slow = sense
  if $estimate_r > sense
    let slow = $estimate_r
  end
  let fast = sense
  if $estimate_r < sense
    let fast = $estimate_r
  end
  let step = fast/$steps
  let stop = 1.15*($&last + 1)*slow
  tran $&step $&stop 0 $&step
  meas tran window_r trig v(outr) val=$&half rise=$skip targ v(outr) val=$&half rise=$&last
  meas tran window_s trig v(outs) val=$&half rise=$skip targ v(outs) val=$&half rise=$&last
  let pair_\{$name\}_ratio = window_r/window_s
  print pair_\{$name\}_ratio
  let seen_r = window_r/$periods
  let seen_s = window_s/$periods*1.1
  set estimate_r = \\"$&seen_r\\"
  set estimate_s = \\"$&seen_s\\"
  set previous = $shares[$k]
  let next = $k + 1
  set k = \\"$&next\\"
end
.endc
"}
T {pair at the inputs that the script sets from the map of Id: ratio of the two outputs} -600 -600 0 0 0.4 0.4 {}
