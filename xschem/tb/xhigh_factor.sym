v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=factor dir=out}
T {factor} 54 -8 0 1 0.2 0.2 {}
T {@symname} -54 -24 0 0 0.2 0.2 {}
T {@name} -54 34 0 0 0.2 0.2 {}
