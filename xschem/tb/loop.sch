v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LDO loop gain by a Tian probe between VOUT and VSENSE} 40 -760 0 0 0.4 0.4 {}
T {Tian probe, VSENSE on the driven side} 760 -560 0 0 0.3 0.3 {}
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
N 840 -490 840 -470 {lab=vsense}
N 840 -410 840 -390 {lab=vout}
N 960 -490 960 -470 {lab=0}
N 960 -410 960 -390 {lab=vout}
N 1080 -390 1080 -370 {lab=vout}
N 1080 -310 1080 -290 {lab=0}
N 1200 -390 1200 -370 {lab=vout}
N 1200 -310 1200 -290 {lab=0}
C {vsource.sym} 80 -340 0 0 {name=Vin value=\{vdd\} savecurrent=false}
C {vsource.sym} 200 -340 0 0 {name=Vref value=0.5 savecurrent=false}
C {ibias_source.sym} 420 -500 0 0 {name=Xibias}
C {ldo.sym} 620 -360 0 0 {name=Xdut}
C {vsource.sym} 840 -440 0 0 {name=Vprobe value="dc 0 ac \{probe_v\}" savecurrent=false}
C {isource.sym} 960 -440 0 0 {name=Iprobe value="dc 0 ac \{probe_i\}"}
C {isource.sym} 1080 -340 0 0 {name=Iload value=\{iload\}}
C {capa.sym} 1200 -340 0 0 {name=Cload value=100p m=1}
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
C {lab_pin.sym} 840 -490 0 0 {name=p10 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 840 -390 0 0 {name=p11 sig_type=std_logic lab=vout}
C {gnd.sym} 960 -490 2 0 {name=l4 lab=0}
C {lab_pin.sym} 960 -390 0 0 {name=p12 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1080 -390 0 0 {name=p13 sig_type=std_logic lab=vout}
C {gnd.sym} 1080 -290 0 0 {name=l5 lab=0}
C {lab_pin.sym} 1200 -390 0 0 {name=p14 sig_type=std_logic lab=vout}
C {gnd.sym} 1200 -290 0 0 {name=l6 lab=0}
C {code_shown.sym} 760 -680 0 0 {name=probe only_toplevel=true value=".param probe_v=1 probe_i=0"}
C {code_shown.sym} 40 -180 0 0 {name=measure only_toplevel=true value=".control
ac dec 40 1 10g
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 1 10g

* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(vout)/v(vsense) under voltage injection, and Ti the
* current into the DUT output over that into VSENSE under current injection
let tv = -ac1.v(vout)/ac1.v(vsense)
let into_sense = -ac2.i(vprobe)
let ti = (1 - into_sense)/into_sense
let gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = 10*log10(mag(gain)^2 + 1e-60)
let loop_deg = 180/pi*cph(gain)
wrdata bode.dat loop_db loop_deg

* First falling 0 dB crossing, interpolated in log frequency. A loop that never falls through
* 0 dB prints no figure, so its rows fail.
let f = frequency
let count = length(loop_db)
let k = 1
let found = 0
while k < count
  if loop_db[k] <= 0
    if loop_db[k-1] > 0
      let share = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
      let ugf = exp(ln(real(f[k-1])) + share*(ln(real(f[k])) - ln(real(f[k-1]))))
      let pm_deg = 180 + loop_deg[k-1] + share*(loop_deg[k] - loop_deg[k-1])
      let found = 1
      break
    end
  end
  let k = k + 1
end
if found > 0
  let ugf_mhz = ugf/1e6
  echo \\"pm_deg = $&pm_deg\\"
  echo \\"ugf_mhz = $&ugf_mhz\\"
else
  echo \\"loop: the loop gain has no 0 dB crossing from 1 Hz to 10 GHz\\"
end

* Gain margin at the first -180 degree crossing. A phase that never reaches -180 degrees by
* 10 GHz leaves the margin at least the attenuation there, which is printed instead.
let k = 1
let gm_db = -loop_db[count-1]
while k < count
  if loop_deg[k] <= -180
    let share = (loop_deg[k-1] + 180)/(loop_deg[k-1] - loop_deg[k])
    let gm_db = -(loop_db[k-1] + share*(loop_db[k] - loop_db[k-1]))
    break
  end
  let k = k + 1
end
echo \\"gm_db = $&gm_db\\"
.endc"}
