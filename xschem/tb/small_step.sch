v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LDO ringing on a small load step} 40 -760 0 0 0.4 0.4 {}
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
C {vsource.sym} 840 -440 0 0 {name=Vsense value=0 savecurrent=false}
C {lab_pin.sym} 840 -490 0 0 {name=p10 sig_type=std_logic lab=vout}
C {lab_pin.sym} 840 -390 0 0 {name=p11 sig_type=std_logic lab=vsense}
C {isource.sym} 1080 -340 0 0 {name=Iload value="pwl(0 \{iload\} 1u \{iload\} 1.2u \{iload + istep\} 11.2u \{iload + istep\} 11.4u \{iload\})"}
C {capa.sym} 1200 -340 0 0 {name=Cload value=100p m=1}
C {lab_pin.sym} 1080 -390 0 0 {name=p12 sig_type=std_logic lab=vout}
C {gnd.sym} 1080 -290 0 0 {name=l4 lab=0}
C {lab_pin.sym} 1200 -390 0 0 {name=p13 sig_type=std_logic lab=vout}
C {gnd.sym} 1200 -290 0 0 {name=l5 lab=0}
C {code_shown.sym} 760 -680 0 0 {name=step only_toplevel=true value="* 10 % of the load, or 10 uA at zero load
.param istep=\{iload > 0 ? 0.1*iload : 10u\}"}
C {code_shown.sym} 40 -180 0 0 {name=measure only_toplevel=true value=".control
tran 2n 21.4u 0 10n

* Windows
* Iload steps up at 1 us and back down at 11.2 us, each time with a 200 ns edge, and each
* window runs for 10 us from the edge's end. The up step pushes VOUT down, so VOUT recovers
* upwards in the first window and downwards in the second.
let t = time
let v = v(vout)
let points = length(t)
let window = 0
foreach step up down
  let t_edge = 1u + 10.2u*window
  let t_start = t_edge + 200n
  let t_end = t_start + 10u
  let recover = 1 - 2*window

* Window bounds on the transient's own points. A window that the transient does not reach,
* or a vector that does not exist, leaves usable at 0 and turns at -1, so it prints no figure.
  let usable = 0
  let turns = -1
  let k_edge = floor(mean(t le t_edge + 1p)*points + 0.5) - 1
  let k_start = floor(mean(t lt t_start - 1p)*points + 0.5)
  let k_end = floor(mean(t le t_end + 1p)*points + 0.5) - 1
  let usable = (k_end - k_start ge 3) and (t[points - 1] ge t_end - 1p)
  if usable > 0
    let level = v[k_edge]
    let dip_mv = 1000*vecmax(abs(v[k_edge,k_end] - level))
    echo \\"dip_mv = $&dip_mv\\"
    let vw = v[k_start,k_end]
    let tw = t[k_start,k_end]
    let count = length(vw)

* Turning points
* A running extreme turns once VOUT has retraced from it by more than 1e-3 of the window's
* range, and both extremes run until the first turn. The window's first point may turn only
* against the step's push, because a VOUT still moving with the push at the edge's end turns
* first at the bottom of its dip. The search stops at the fourth turn.
    let hysteresis = 1e-3*(vecmax(vw) - vecmin(vw))
    let turn_t = vector(4)
    let turn_v = vector(4)
    let turns = 0
    let state = 0
    let high = vw[0]
    let low = vw[0]
    let k_high = 0
    let k_low = 0
    let peak = vw[0]
    let k_peak = 0
    let k = 1
    while k < count
      let x = vw[k]
      if state = 0
        if x > high
          let high = x
          let k_high = k
        end
        if x < low
          let low = x
          let k_low = k
        end
        if x - low > hysteresis
          if k_low > 0 or recover > 0
            let turn_t[turns] = tw[k_low]
            let turn_v[turns] = vw[k_low]
            let turns = turns + 1
          end
          let state = 1
          let peak = x
          let k_peak = k
        end
        if high - x > hysteresis
          if k_high > 0 or recover < 0
            let turn_t[turns] = tw[k_high]
            let turn_v[turns] = vw[k_high]
            let turns = turns + 1
          end
          let state = -1
          let peak = x
          let k_peak = k
        end
      else
        if state*(x - peak) > 0
          let peak = x
          let k_peak = k
        else
          if state*(peak - x) > hysteresis
            let turn_t[turns] = tw[k_peak]
            let turn_v[turns] = vw[k_peak]
            let turns = turns + 1
            if turns ge 4
              break
            end
            let state = -state
            let peak = x
            let k_peak = k
          end
        end
      end
      let k = k + 1
    end
  else
    echo \\"$step step: the transient stops before the window ends, so no figure is printed\\"
  end
  if turns ge 1
    let turn_us = 1e6*turn_t[0,turns-1]
    let turn_level = turn_v[0,turns-1]
    echo $step step: turns at $&turn_us us
    echo $step step: turn levels $&turn_level V
  end

* Ring ratio
* Turns 2 and 3 are each measured from the mean of their two neighbours, which takes out
* the slow recovery under the ringing. Unlike a chord taken at the turn's own time, the
* mean does not move when a drift shifts the turns along the time axis.
  if turns ge 4
    let swing_1 = turn_v[1] - (turn_v[0] + turn_v[2])/2
    let swing_2 = turn_v[2] - (turn_v[1] + turn_v[3])/2
    let ring_ratio = abs(swing_2)/abs(swing_1)
    echo \\"ring_ratio = $&ring_ratio\\"
  end
  if turns ge 0
    if turns lt 4
      echo \\"$step step: $&turns turning points, too few for a second swing, so the ring ratio is 0\\"
      echo \\"ring_ratio = 0\\"
    end
  end
  let window = window + 1
end
.endc"}
