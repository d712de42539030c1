v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=VINP}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=VINN}
C {opin.sym} -600 -240 0 1 {name=p5 lab=IEXC}
C {opin.sym} -600 -200 0 1 {name=p6 lab=OUTS}
C {opin.sym} -600 -160 0 1 {name=p7 lab=OUTR}
C {bias.sym} 0 -400 0 0 {name=xbias}
C {lab_pin.sym} 0 -540 3 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -260 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -460 0 1 {name=l3 sig_type=std_logic lab=ictlr}
C {lab_pin.sym} 100 -420 0 1 {name=l4 sig_type=std_logic lab=ictls}
C {lab_pin.sym} 100 -380 0 1 {name=l5 sig_type=std_logic lab=ivtoi}
C {lab_pin.sym} 100 -340 0 1 {name=l6 sig_type=std_logic lab=IEXC}
C {vtoi.sym} 0 0 0 0 {name=xvtoi}
C {lab_pin.sym} 0 -120 3 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 120 3 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 -40 0 0 {name=l9 sig_type=std_logic lab=VINP}
C {lab_pin.sym} -100 0 0 0 {name=l10 sig_type=std_logic lab=VINN}
C {lab_pin.sym} -100 40 0 0 {name=l11 sig_type=std_logic lab=ivtoi}
C {lab_pin.sym} 100 0 0 1 {name=l12 sig_type=std_logic lab=ictls}
C {ring.sym} 400 -400 0 0 {name=xringr}
C {lab_pin.sym} 400 -540 3 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -260 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -400 0 0 {name=l15 sig_type=std_logic lab=ictlr}
C {lab_pin.sym} 300 -480 0 0 {name=l16 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 500 -480 0 1 {name=l17 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 500 -440 0 1 {name=l18 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 500 -400 0 1 {name=l19 sig_type=std_logic lab=nr3}
C {lab_pin.sym} 500 -360 0 1 {name=l20 sig_type=std_logic lab=nr4}
C {lab_pin.sym} 500 -320 0 1 {name=l21 sig_type=std_logic lab=nr5}
C {ring.sym} 400 0 0 0 {name=xrings}
C {lab_pin.sym} 400 -140 3 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 140 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l24 sig_type=std_logic lab=ictls}
C {lab_pin.sym} 300 -80 0 0 {name=l25 sig_type=std_logic lab=vbps}
C {lab_pin.sym} 500 -80 0 1 {name=l26 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 500 -40 0 1 {name=l27 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 500 0 0 1 {name=l28 sig_type=std_logic lab=ns3}
C {lab_pin.sym} 500 40 0 1 {name=l29 sig_type=std_logic lab=ns4}
C {lab_pin.sym} 500 80 0 1 {name=l30 sig_type=std_logic lab=ns5}
C {outbuf.sym} 800 -400 0 0 {name=xbufr}
C {lab_pin.sym} 800 -480 3 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -320 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -400 0 0 {name=l33 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 720 -440 0 0 {name=l34 sig_type=std_logic lab=vbpr}
C {lab_pin.sym} 720 -360 0 0 {name=l35 sig_type=std_logic lab=ictlr}
C {lab_pin.sym} 880 -400 0 1 {name=l36 sig_type=std_logic lab=OUTR}
C {outbuf.sym} 800 0 0 0 {name=xbufs}
C {lab_pin.sym} 800 -80 3 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 80 3 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l39 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 720 -40 0 0 {name=l40 sig_type=std_logic lab=vbps}
C {lab_pin.sym} 720 40 0 0 {name=l41 sig_type=std_logic lab=ictls}
C {lab_pin.sym} 880 0 0 1 {name=l42 sig_type=std_logic lab=OUTS}
T {ratiometric ring oscillator pair: reference and sense rings from one bias, V-to-I into the sense ring} -600 -560 0 0 0.4 0.4 {}
