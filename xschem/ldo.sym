v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 100 0 120 0 {}
L 4 -120 40 -100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VIN dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VREF dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=IBIAS dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=VOUT dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=VSENSE dir=in}
T {VIN} -12 -76 0 0 0.2 0.2 {}
T {VSS} -12 60 0 0 0.2 0.2 {}
T {VREF} -94 -48 0 0 0.2 0.2 {}
T {IBIAS} -94 -8 0 0 0.2 0.2 {}
T {VSENSE} -94 32 0 0 0.2 0.2 {}
T {VOUT} 94 -8 0 1 0.2 0.2 {}
T {@symname} -20 -40 0 0 0.3 0.3 {}
T {@name} 105 -95 0 0 0.2 0.2 {}
