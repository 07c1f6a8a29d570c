v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.48 V across 480 kohm of res_xhigh_po sets the current, which Bbias copies into ibias.
ngspice keeps this resistor flat over temperature, so the copy is divided by the kit's declared factor.
Rbias has its P end (the model's r1) at 0 V, because the model's substrate term reads that end.} -40 -420 0 0 0.3 0.3 {}
N 0 -220 0 -200 {lab=fixed}
N 0 -140 0 -120 {lab=0}
N 200 -250 200 -220 {lab=fixed}
N 200 -160 200 -140 {lab=sense}
N 200 -80 200 -60 {lab=sense}
N 200 0 200 20 {lab=0}
N 220 -190 260 -190 {lab=0}
N 400 -240 400 -220 {lab=vin}
N 400 -160 400 -140 {lab=ibias}
C {vsource.sym} 0 -170 0 0 {name=Vfixed value=0.48 savecurrent=false}
C {sky130_fd_pr/res_xhigh_po.sym} 200 -190 2 0 {name=Rbias
W=0.35
L=65.43
model=res_xhigh_po
spiceprefix=X
mult=1}
C {vsource.sym} 200 -30 0 0 {name=Vsense value=0 savecurrent=false}
C {bsource.sym} 400 -190 0 0 {name=Bbias VAR=I FUNC="i(Vsense)/v(factor)" m=1}
C {xhigh_factor.sym} 400 -40 0 0 {name=Xfactor}
C {gnd.sym} 0 -120 0 0 {name=l1 lab=0}
C {gnd.sym} 200 20 0 0 {name=l2 lab=0}
C {gnd.sym} 260 -190 0 0 {name=l3 lab=0}
C {lab_pin.sym} 0 -220 0 0 {name=p1 sig_type=std_logic lab=fixed}
C {lab_pin.sym} 200 -250 0 0 {name=p2 sig_type=std_logic lab=fixed}
C {lab_pin.sym} 200 -60 0 0 {name=p3 sig_type=std_logic lab=sense}
C {lab_pin.sym} 200 -160 0 1 {name=p4 sig_type=std_logic lab=sense}
C {lab_pin.sym} 480 -40 0 1 {name=p5 sig_type=std_logic lab=factor}
C {iopin.sym} 400 -240 0 0 {name=p6 lab=vin}
C {opin.sym} 400 -140 0 0 {name=p7 lab=ibias}
