v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LDO output noise at 5 mA, reference and bias noise excluded} 40 -760 0 0 0.4 0.4 {}
T {The bias block drives only Vcopy. Before the noise run Ibias is set to the current that Vcopy
carries, so IBIAS has the corner's value without the thermal noise of the block's resistor.} 40 -700 0 0 0.25 0.25 {}
N 80 -390 80 -370 {lab=vin}
N 80 -310 80 -290 {lab=0}
N 200 -390 200 -370 {lab=vref}
N 200 -310 200 -290 {lab=0}
N 300 -390 300 -370 {lab=vin}
N 300 -310 300 -290 {lab=ibias}
N 420 -600 420 -580 {lab=vin}
N 420 -460 420 -440 {lab=ibias_block}
N 540 -590 540 -570 {lab=ibias_block}
N 540 -510 540 -490 {lab=0}
N 620 -480 620 -460 {lab=vin}
N 620 -260 620 -240 {lab=0}
N 480 -400 500 -400 {lab=vref}
N 480 -360 500 -360 {lab=ibias}
N 480 -320 500 -320 {lab=vout}
N 740 -360 760 -360 {lab=vout}
N 1080 -390 1080 -370 {lab=vout}
N 1080 -310 1080 -290 {lab=0}
N 1200 -390 1200 -370 {lab=vout}
N 1200 -310 1200 -290 {lab=0}
C {vsource.sym} 80 -340 0 0 {name=Vin value=\{vdd\} savecurrent=false}
C {vsource.sym} 200 -340 0 0 {name=Vref value="dc 0.5 ac 1" savecurrent=false}
C {isource.sym} 300 -340 0 0 {name=Ibias value=1u}
C {ibias_source.sym} 420 -520 0 0 {name=Xibias}
C {vsource.sym} 540 -540 0 0 {name=Vcopy value=0 savecurrent=false}
C {ldo.sym} 620 -360 0 0 {name=Xdut}
C {lab_pin.sym} 80 -390 0 0 {name=p1 sig_type=std_logic lab=vin}
C {gnd.sym} 80 -290 0 0 {name=l1 lab=0}
C {lab_pin.sym} 200 -390 0 0 {name=p2 sig_type=std_logic lab=vref}
C {gnd.sym} 200 -290 0 0 {name=l2 lab=0}
C {lab_pin.sym} 300 -390 0 0 {name=p3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 300 -290 0 0 {name=p4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 -600 0 0 {name=p5 sig_type=std_logic lab=vin}
C {lab_pin.sym} 420 -440 0 0 {name=p6 sig_type=std_logic lab=ibias_block}
C {lab_pin.sym} 540 -590 0 0 {name=p7 sig_type=std_logic lab=ibias_block}
C {gnd.sym} 540 -490 0 0 {name=l3 lab=0}
C {lab_pin.sym} 620 -480 0 0 {name=p8 sig_type=std_logic lab=vin}
C {gnd.sym} 620 -240 0 0 {name=l4 lab=0}
C {lab_pin.sym} 480 -400 0 0 {name=p9 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 -360 0 0 {name=p10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 -320 0 0 {name=p11 sig_type=std_logic lab=vout}
C {lab_pin.sym} 760 -360 0 1 {name=p12 sig_type=std_logic lab=vout}
C {isource.sym} 1080 -340 0 0 {name=Iload value=5m}
C {capa.sym} 1200 -340 0 0 {name=Cload value=100p m=1}
C {lab_pin.sym} 1080 -390 0 0 {name=p13 sig_type=std_logic lab=vout}
C {gnd.sym} 1080 -290 0 0 {name=l5 lab=0}
C {lab_pin.sym} 1200 -390 0 0 {name=p14 sig_type=std_logic lab=vout}
C {gnd.sym} 1200 -290 0 0 {name=l6 lab=0}
C {code_shown.sym} 40 -180 0 0 {name=measure only_toplevel=true value=".control
* ngspice's noise analysis does not run with KLU, which the sign-off options select
option sparse

* Ibias takes the block's current of this corner, which the op finds in Vcopy
op
let ibias_a = i(vcopy)
alter ibias dc = $&ibias_a
noise v(vout) vref dec 50 10 100k

* ngspice integrates each interval between adjacent points as a power law, so onoise_total
* covers exactly the first to the last frequency. A band other than 10 Hz to 100 kHz, or no
* point at or above 100 Hz, prints no figure.
setplot noise1
let f = frequency
let density = onoise_spectrum
let count = length(f)
let band = 0
if abs(f[0]/10 - 1) < 1e-9
  if abs(f[count-1]/1e5 - 1) < 1e-9
    let band = 1
  end
end
let k = 1
let found = 0
while k < count
  if f[k] >= 100
    let share = (ln(100) - ln(f[k-1]))/(ln(f[k]) - ln(f[k-1]))
    let vn = exp(ln(density[k-1]) + share*(ln(density[k]) - ln(density[k-1])))
    let found = 1
    break
  end
  let k = k + 1
end
if band > 0
  if found > 0
    let vn_100hz_uv = vn*1e6
    let vn_rms_uv = noise2.onoise_total*1e6
    echo \\"vn_100hz_uv = $&vn_100hz_uv\\"
    echo \\"vn_rms_uv = $&vn_rms_uv\\"
  else
    echo \\"noise: no point at or above 100 Hz\\"
  end
else
  echo \\"noise: the band is not 10 Hz to 100 kHz\\"
end
.endc"}
