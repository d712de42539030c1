v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @cell"
template="name=x1 cell=pair_m"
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
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=DP dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=DN dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=S dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
T {INP} -55 -25 0 0 0.2 0.2 {}
T {INN} -55 15 0 0 0.2 0.2 {}
T {DP} -25 -55 0 0 0.2 0.2 {}
T {DN} 15 -55 0 0 0.2 0.2 {}
T {S} -25 45 0 0 0.2 0.2 {}
T {VSS} 15 45 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@cell} -20 -5 0 0 0.25 0.25 {}
