v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LDO poles of the loop opened at VSENSE} 40 -760 0 0 0.4 0.4 {}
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
N 1080 -390 1080 -370 {lab=vout}
N 1080 -310 1080 -290 {lab=0}
N 1200 -390 1200 -370 {lab=vout}
N 1200 -310 1200 -290 {lab=0}
C {vsource.sym} 80 -340 0 0 {name=Vin value=\{vdd\} savecurrent=false}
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
C {isource.sym} 1080 -340 0 0 {name=Iload value=\{iload\}}
C {capa.sym} 1200 -340 0 0 {name=Cload value=100p m=1}
C {lab_pin.sym} 1080 -390 0 0 {name=p13 sig_type=std_logic lab=vout}
C {gnd.sym} 1080 -290 0 0 {name=l5 lab=0}
C {lab_pin.sym} 1200 -390 0 0 {name=p14 sig_type=std_logic lab=vout}
C {gnd.sym} 1200 -290 0 0 {name=l6 lab=0}
C {vcvs.sym} 1440 -440 0 0 {name=Ebuffer value=1}
C {lab_pin.sym} 1440 -470 0 0 {name=p101 sig_type=std_logic lab=buffered}
C {gnd.sym} 1440 -410 0 0 {name=l102 lab=0}
C {lab_pin.sym} 1400 -460 0 0 {name=p103 sig_type=std_logic lab=vout}
C {gnd.sym} 1400 -420 0 0 {name=l104 lab=0}
C {res.sym} 1580 -440 0 0 {name=Rslow value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1580 -470 0 0 {name=p105 sig_type=std_logic lab=buffered}
C {lab_pin.sym} 1580 -410 0 0 {name=p106 sig_type=std_logic lab=slow}
C {capa.sym} 1700 -440 0 0 {name=Cslow value=\{tie\} m=1}
C {lab_pin.sym} 1700 -470 0 0 {name=p107 sig_type=std_logic lab=slow}
C {gnd.sym} 1700 -410 0 0 {name=l108 lab=0}
C {vcvs.sym} 1860 -440 0 0 {name=Etie value=1}
C {lab_pin.sym} 1860 -470 0 0 {name=p109 sig_type=std_logic lab=tie}
C {gnd.sym} 1860 -410 0 0 {name=l110 lab=0}
C {lab_pin.sym} 1820 -460 0 0 {name=p111 sig_type=std_logic lab=slow}
C {gnd.sym} 1820 -420 0 0 {name=l112 lab=0}
C {vsource.sym} 1980 -440 0 0 {name=Vtie value=0 savecurrent=false}
C {lab_pin.sym} 1980 -470 0 0 {name=p113 sig_type=std_logic lab=tie}
C {lab_pin.sym} 1980 -410 0 0 {name=p114 sig_type=std_logic lab=tie_meas}
C {res.sym} 2100 -440 0 0 {name=Rtie value=1k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 2100 -470 0 0 {name=p115 sig_type=std_logic lab=tie_meas}
C {lab_pin.sym} 2100 -410 0 0 {name=p116 sig_type=std_logic lab=vsense}
C {cccs.sym} 1440 -200 0 0 {name=Fdivider vnam=Vtie value=1}
C {lab_pin.sym} 1440 -230 0 0 {name=p117 sig_type=std_logic lab=vout}
C {gnd.sym} 1440 -170 0 0 {name=l118 lab=0}
C {vsource.sym} 1580 -200 0 0 {name=Vheld value=\{held\} savecurrent=false}
C {lab_pin.sym} 1580 -230 0 0 {name=p119 sig_type=std_logic lab=held}
C {gnd.sym} 1580 -170 0 0 {name=l120 lab=0}
C {res.sym} 1700 -200 0 0 {name=Rdivider value=\{divider\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1700 -230 0 0 {name=p121 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1700 -170 0 0 {name=p122 sig_type=std_logic lab=held}
T {DC tie: VSENSE follows VOUT through a low-pass filter of 1 kohm and \{tie\}} 1400 -560 0 0 0.3 0.3 {}
T {The divider current stays on VOUT, and its resistance loads VOUT in the analysis} 1400 -300 0 0 0.3 0.3 {}
C {code_shown.sym} 760 -680 0 0 {name=conditions only_toplevel=true value=".param held=1.2 divider=1e12"}
C {code_shown.sym} 40 -180 0 0 {name=measure only_toplevel=true value=".control
* The loop is opened for the analysis alone: VSENSE is held at AC ground, and VOUT keeps the
* divider's resistance as its load, returned to the operating voltage so that it draws no current
op
let vout_op = v(vout)
let divider_ohm = v(vsense)/i(Vtie)
alterparam held = $&vout_op
alterparam divider = $&divider_ohm
reset
pz vsense 0 vout 0 vol pol
print all
.endc"}
