v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=res_pair_m"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=A2 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=B1 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=B2 dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {A1} -55 -25 0 0 0.2 0.2 {}
T {A2} -55 15 0 0 0.2 0.2 {}
T {B1} 55 -25 0 1 0.2 0.2 {}
T {B2} 55 15 0 1 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@cell} -30 -45 0 0 0.25 0.25 {}
