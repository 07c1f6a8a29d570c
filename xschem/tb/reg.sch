v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LDO load and line regulation} 40 -760 0 0 0.4 0.4 {}
N 80 -390 80 -370 {lab=vin}
N 80 -310 80 -290 {lab=0}
N 200 -390 200 -370 {lab=vref}
N 200 -310 200 -290 {lab=0}
N 420 -580 420 -560 {lab=vin}
N 420 -440 420 -420 {lab=ibias}
N 620 -480 620 -460 {lab=vin}
N 620 -260 620 -240 {lab=0}
N 480 -400 500 -400 {lab=vref}
N 480 -360 500 -360 {lab=ibias}
N 480 -320 500 -320 {lab=vsense}
N 740 -360 760 -360 {lab=vout}
N 840 -490 840 -470 {lab=vout}
N 840 -410 840 -390 {lab=vsense}
N 960 -490 960 -470 {lab=vout}
N 960 -410 960 -390 {lab=load}
N 1080 -390 1080 -370 {lab=load}
N 1080 -310 1080 -290 {lab=0}
N 1200 -390 1200 -370 {lab=vout}
N 1200 -310 1200 -290 {lab=0}
C {vsource.sym} 80 -340 0 0 {name=Vin value=\{vline\} savecurrent=false}
C {vsource.sym} 200 -340 0 0 {name=Vref value=0.5 savecurrent=false}
C {ibias_source.sym} 420 -500 0 0 {name=Xibias}
C {ldo.sym} 620 -360 0 0 {name=Xdut}
C {lab_pin.sym} 80 -390 0 0 {name=p1 sig_type=std_logic lab=vin}
C {gnd.sym} 80 -290 0 0 {name=l1 lab=0}
C {lab_pin.sym} 200 -390 0 0 {name=p2 sig_type=std_logic lab=vref}
C {gnd.sym} 200 -290 0 0 {name=l2 lab=0}
C {lab_pin.sym} 420 -580 0 0 {name=p3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 420 -420 0 0 {name=p4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -480 0 0 {name=p5 sig_type=std_logic lab=vin}
C {gnd.sym} 620 -240 0 0 {name=l3 lab=0}
C {lab_pin.sym} 480 -400 0 0 {name=p6 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 -360 0 0 {name=p7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 -320 0 0 {name=p8 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 760 -360 0 1 {name=p9 sig_type=std_logic lab=vout}
C {vsource.sym} 840 -440 0 0 {name=Vsense value=0 savecurrent=false}
C {vsource.sym} 960 -440 0 0 {name=Vload value=0 savecurrent=false}
C {lab_pin.sym} 840 -490 0 0 {name=p10 sig_type=std_logic lab=vout}
C {lab_pin.sym} 840 -390 0 0 {name=p11 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 960 -490 0 0 {name=p12 sig_type=std_logic lab=vout}
C {lab_pin.sym} 960 -390 0 0 {name=p15 sig_type=std_logic lab=load}
C {isource.sym} 1080 -340 0 0 {name=Iload value=\{il\}}
C {capa.sym} 1200 -340 0 0 {name=Cload value=100p m=1}
C {lab_pin.sym} 1080 -390 0 0 {name=p13 sig_type=std_logic lab=load}
C {gnd.sym} 1080 -290 0 0 {name=l5 lab=0}
C {lab_pin.sym} 1200 -390 0 0 {name=p14 sig_type=std_logic lab=vout}
C {gnd.sym} 1200 -290 0 0 {name=l6 lab=0}
C {code_shown.sym} 760 -680 0 0 {name=conditions only_toplevel=true value=".param vline=\{vdd\} il=0"}
C {code_shown.sym} 40 -180 0 0 {name=measure only_toplevel=true value=".control
* Six operating points, each solved afresh: the load step at the corner VIN, then VIN
* from 1.6 V to 1.95 V at zero load and at 5 mA
op
alterparam il=5m
reset
op
alterparam vline=1.6
alterparam il=0
reset
op
alterparam vline=1.95
reset
op
alterparam vline=1.6
alterparam il=5m
reset
op
alterparam vline=1.95
reset
op
let load_reg_mv_per_ma = abs(op1.v(vout) - op2.v(vout))*1000/5
let line_zero = abs(op4.v(vout) - op3.v(vout))*1000/0.35
let line_full = abs(op6.v(vout) - op5.v(vout))*1000/0.35
echo \\"load_reg_mv_per_ma = $&load_reg_mv_per_ma\\"
echo \\"line_reg_mv_per_v = $&line_zero\\"
echo \\"line_reg_mv_per_v = $&line_full\\"
.endc"}
