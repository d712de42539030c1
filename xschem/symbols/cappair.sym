v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=cap_pair_m"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TA dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=TB dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=COM dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {TA} -55 -5 0 0 0.2 0.2 {}
T {TB} 55 -5 0 1 0.2 0.2 {}
T {COM} -15 45 0 1 0.2 0.2 {}
T {VSS} 15 45 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@cell} -30 -45 0 0 0.25 0.25 {}
