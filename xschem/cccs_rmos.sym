v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 40 0 {}
L 4 40 0 40 120 {}
L 4 40 120 -40 120 {}
L 4 -40 120 -40 0 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=a dir=inout}
T {a} -35 14 0 0 0.2 0.2 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=b dir=inout}
T {b} -35 34 0 0 0.2 0.2 {}
L 7 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=g dir=inout}
T {g} -35 54 0 0 0.2 0.2 {}
L 7 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=body dir=inout}
T {body} -35 74 0 0 0.2 0.2 {}
L 7 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vdd dir=inout}
T {vdd} -35 94 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} -40 125 0 0 0.25 0.25 {}
