v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
L 4 0 -10 0 10 {}
L 4 -5 5 0 10 {}
L 4 0 10 5 5 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vin dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=ibias dir=out}
A 4 0 0 20 270 360 {}
T {vin} 5 -56 0 0 0.2 0.2 {}
T {ibias} 5 44 0 0 0.2 0.2 {}
T {@symname} 25 -16 0 0 0.2 0.2 {}
T {@name} 25 2 0 0 0.2 0.2 {}
