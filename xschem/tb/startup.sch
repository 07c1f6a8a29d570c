v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LDO start-up from a discharged state, VIN ramped from 0 V in 10 us} 40 -760 0 0 0.4 0.4 {}
T {VREF and IBIAS arrive at late (always there when late is negative), each over 1 us} 40 -720 0 0 0.3 0.3 {}
T {The load is a resistor of 1.2 V over il, so it draws nothing from a discharged output} 900 -560 0 0 0.3 0.3 {}
N 80 -390 80 -370 {lab=vin}
N 80 -310 80 -290 {lab=0}
N 200 -390 200 -370 {lab=vref}
N 200 -310 200 -290 {lab=0}
N 360 -680 360 -660 {lab=vin}
N 360 -540 360 -520 {lab=ibs}
N 360 -500 360 -480 {lab=ibs}
N 360 -420 360 -400 {lab=0}
N 500 -680 500 -660 {lab=vin}
N 500 -600 500 -580 {lab=ibias}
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
C {vsource.sym} 80 -340 0 0 {name=Vin value="pwl(0 0 10u \{vdd\})" savecurrent=false}
C {bsource.sym} 200 -340 0 0 {name=Bref VAR=V FUNC="0.5*min(1, max(0, (time - \{late\})/1u))" m=1}
C {ibias_source.sym} 360 -600 0 0 {name=Xibias}
C {vsource.sym} 360 -450 0 0 {name=Vibs value=0 savecurrent=false}
C {bsource.sym} 500 -630 0 0 {name=Bbias VAR=I FUNC="i(Vibs)*min(1, max(0, (time - \{late\})/1u))" m=1}
C {ldo.sym} 620 -360 0 0 {name=Xdut}
C {lab_pin.sym} 80 -390 0 0 {name=p1 sig_type=std_logic lab=vin}
C {gnd.sym} 80 -290 0 0 {name=l1 lab=0}
C {lab_pin.sym} 200 -390 0 0 {name=p2 sig_type=std_logic lab=vref}
C {gnd.sym} 200 -290 0 0 {name=l2 lab=0}
C {lab_pin.sym} 360 -680 0 0 {name=p3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 360 -520 0 0 {name=p4 sig_type=std_logic lab=ibs}
C {lab_pin.sym} 360 -500 0 0 {name=p5 sig_type=std_logic lab=ibs}
C {gnd.sym} 360 -400 0 0 {name=l3 lab=0}
C {lab_pin.sym} 500 -680 0 0 {name=p6 sig_type=std_logic lab=vin}
C {lab_pin.sym} 500 -580 0 0 {name=p7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -480 0 0 {name=p8 sig_type=std_logic lab=vin}
C {gnd.sym} 620 -240 0 0 {name=l4 lab=0}
C {lab_pin.sym} 480 -400 0 0 {name=p9 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 -360 0 0 {name=p10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 -320 0 0 {name=p11 sig_type=std_logic lab=vout}
C {lab_pin.sym} 760 -360 0 1 {name=p12 sig_type=std_logic lab=vout}
C {bsource.sym} 1080 -340 0 0 {name=Bload VAR=I FUNC="\{il\}*max(v(vout), 0)/1.2" m=1}
C {capa.sym} 1200 -340 0 0 {name=Cload value=100p m=1}
C {lab_pin.sym} 1080 -390 0 0 {name=p13 sig_type=std_logic lab=vout}
C {gnd.sym} 1080 -290 0 0 {name=l5 lab=0}
C {lab_pin.sym} 1200 -390 0 0 {name=p14 sig_type=std_logic lab=vout}
C {gnd.sym} 1200 -290 0 0 {name=l6 lab=0}
C {code_shown.sym} 900 -720 0 0 {name=conditions only_toplevel=true value=".param late=-1u il=0"}
C {code_shown.sym} 40 -180 0 0 {name=measure only_toplevel=true value=".control
* VIN reaches 90 % at 9 us, so the window runs to 109 us, twice the 50 us limit past it.
* Each late run lasts 50 us past the bias arrival. A peak is printed only for a start
* that reached 97 % of 1.2 V, because otherwise the peak lies beyond the window. No
* measure carries a figure's name, because signoff reads its printout too.
foreach load 0 5m
  alterparam il = $load
  alterparam late = -1u
  reset
  tran 10n 109u 0 50n uic
  let v90 = 0.9*v(vin)[length(v(vin)) - 1]
  meas tran t90 when v(vin)=$&v90 rise=1
  meas tran final avg v(vout) from=99u to=109u
  meas tran lowest min v(vout) from=99u to=109u
  meas tran highest max v(vout) from=99u to=109u
  meas tran top max v(vout)
  if top lt 1.164
    echo \\"startup: VOUT stays below 97 % of 1.2 V, so the peak of its start is not seen\\"
  else
    let peak_v = top
    echo \\"peak_v = $&peak_v\\"
  end

  * Settle is the last time VOUT lies outside 2 % of its final value, interpolated
  * to the band edge and counted from VIN at 90 %. It is printed only for an output
  * that ends within 3 % of 1.2 V and moves less than 0.5 % over the last 10 us.
  let band = 0.02*final
  let distance = abs(v(vout) - final)
  let index = vector(length(distance))
  let last = vecmax((distance gt band)*index)
  if abs(final - 1.2) gt 0.036
    echo \\"startup: VOUT ends at $&final V, more than 3 % from 1.2 V\\"
  else
    if highest - lowest ge 0.005*final
      echo \\"startup: VOUT still moves over the last 10 us\\"
    else
      let settle_us = 0
      if distance[last] gt band
        let t0 = time[last]
        let t1 = time[last + 1]
        let share = (distance[last] - band)/(distance[last] - distance[last + 1])
        let settle_us = max(0, t0 + share*(t1 - t0) - t90)*1e6
      end
      echo \\"settle_us = $&settle_us\\"
    end
  end

  foreach late 10u 50u 100u
    alterparam late = $late
    reset
    let window_end = $late + 50u
    set stop = $&window_end
    tran 10n $stop 0 50n uic
    meas tran top max v(vout)
    if top lt 1.164
      echo \\"startup: with the bias $late late, VOUT stays below 97 % of 1.2 V, so the peak of its start is not seen\\"
    else
      let peak_v = top
      echo \\"peak_v = $&peak_v\\"
    end
  end
end
.endc"}
