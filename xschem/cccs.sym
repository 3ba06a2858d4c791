v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
L 7 -100 -30 -80 -30 {}
L 7 -100 -10 -80 -10 {}
L 7 80 -30 100 -30 {}
L 7 80 -10 100 -10 {}
L 7 -100 30 -80 30 {}
L 7 -100 50 -80 50 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=iinp dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=iinn dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=ioutp dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=ioutn dir=out}
B 5 -102.5 27.5 -97.5 32.5 {name=vctrl dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=ibias dir=in}
T {vdd} 5 -57 0 0 0.2 0.2 {}
T {vss} 5 42 0 0 0.2 0.2 {}
T {iinp} -75 -36 0 0 0.2 0.2 {}
T {iinn} -75 -16 0 0 0.2 0.2 {}
T {ioutp} 75 -36 0 1 0.2 0.2 {}
T {ioutn} 75 -16 0 1 0.2 0.2 {}
T {vctrl} -75 24 0 0 0.2 0.2 {}
T {ibias} -75 44 0 0 0.2 0.2 {}
T {A = 2 k a Rin / Rmos} -70 0 0 0 0.15 0.15 {}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} -80 65 0 0 0.25 0.25 {}
