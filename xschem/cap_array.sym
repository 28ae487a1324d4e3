v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
T {@symname} -50 45 0 0 0.25 0.25 {}
T {@name} -50 -65 0 0 0.25 0.25 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bp dir=inout}
T {bp} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=lp dir=inout}
T {lp} -55 14 0 0 0.2 0.2 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vss dir=inout}
T {vss} 55 -26 0 1 0.2 0.2 {}
