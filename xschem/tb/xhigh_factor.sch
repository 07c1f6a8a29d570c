v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Declared body factor R(T) / R(25 C) of res_xhigh_po, which ngspice leaves out} 0 -200 0 0 0.3 0.3 {}
N 0 -60 0 -40 {lab=tc1}
N 0 20 0 40 {lab=0}
N 200 -60 200 -40 {lab=factor}
N 200 20 200 40 {lab=0}
C {vsource.sym} 0 -10 0 0 {name=Vtc1 value=\{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs\} savecurrent=false}
C {bsource.sym} 200 -10 0 0 {name=Bfactor VAR=V FUNC="1 + v(tc1)*(temper - 25) + 2.7e-6*(temper - 25)**2" m=1}
C {gnd.sym} 0 40 0 0 {name=l1 lab=0}
C {gnd.sym} 200 40 0 0 {name=l2 lab=0}
C {lab_pin.sym} 0 -60 0 0 {name=p1 sig_type=std_logic lab=tc1}
C {opin.sym} 200 -60 0 0 {name=p2 lab=factor}
