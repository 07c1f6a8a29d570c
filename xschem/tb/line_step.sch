v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LDO line step, VIN 1.6 V to 1.95 V and back with 200 ns edges at 5 mA} 40 -760 0 0 0.4 0.4 {}
N 1600 -690 1600 -670 {lab=vin}
N 1600 -610 1600 -590 {lab=0}
N 200 -390 200 -370 {lab=vref}
N 200 -310 200 -290 {lab=0}
N 420 -580 420 -560 {lab=vin}
N 420 -440 420 -420 {lab=ibias}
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
N 1600 -490 1600 -470 {lab=pace_rise}
N 1600 -410 1600 -390 {lab=0}
N 1600 -290 1600 -270 {lab=pace_fall}
N 1600 -210 1600 -190 {lab=0}
C {vsource.sym} 1600 -640 0 0 {name=Vin
value="pwl(0 \{low\} \{rise_at - span\} \{low\} \{rise_at\} \{low\} \{rise_at + edge\} \{high\} \{fall_at - span\} \{high\} \{fall_at\} \{high\} \{fall_at + edge\} \{low\})"
savecurrent=false}
C {vsource.sym} 200 -340 0 0 {name=Vref value=0.5 savecurrent=false}
C {ibias_source.sym} 420 -500 0 0 {name=Xibias}
C {ldo.sym} 620 -360 0 0 {name=Xdut}
C {lab_pin.sym} 1600 -690 0 0 {name=p1 sig_type=std_logic lab=vin}
C {gnd.sym} 1600 -590 0 0 {name=l1 lab=0}
C {lab_pin.sym} 200 -390 0 0 {name=p2 sig_type=std_logic lab=vref}
C {gnd.sym} 200 -290 0 0 {name=l2 lab=0}
C {lab_pin.sym} 420 -580 0 0 {name=p3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 420 -420 0 0 {name=p4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 -480 0 0 {name=p5 sig_type=std_logic lab=vin}
C {gnd.sym} 620 -240 0 0 {name=l3 lab=0}
C {lab_pin.sym} 480 -400 0 0 {name=p6 sig_type=std_logic lab=vref}
C {lab_pin.sym} 480 -360 0 0 {name=p7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 -320 0 0 {name=p8 sig_type=std_logic lab=vout}
C {lab_pin.sym} 760 -360 0 1 {name=p9 sig_type=std_logic lab=vout}
C {isource.sym} 1080 -340 0 0 {name=Iload value=\{load\}}
C {capa.sym} 1200 -340 0 0 {name=Cload value=100p m=1}
C {lab_pin.sym} 1080 -390 0 0 {name=p13 sig_type=std_logic lab=vout}
C {gnd.sym} 1080 -290 0 0 {name=l5 lab=0}
C {lab_pin.sym} 1200 -390 0 0 {name=p14 sig_type=std_logic lab=vout}
C {gnd.sym} 1200 -290 0 0 {name=l6 lab=0}
C {vsource.sym} 1600 -440 0 0 {name=Vpace_rise
value="pulse(0 1 \{rise_at\} \{tick\} \{tick\} \{tick\} \{4 * tick\} \{ticks\})"
savecurrent=false}
C {vsource.sym} 1600 -240 0 0 {name=Vpace_fall
value="pulse(0 1 \{fall_at\} \{tick\} \{tick\} \{tick\} \{4 * tick\} \{ticks\})"
savecurrent=false}
C {lab_pin.sym} 1600 -490 0 0 {name=p15 sig_type=std_logic lab=pace_rise}
C {gnd.sym} 1600 -390 0 0 {name=l7 lab=0}
C {lab_pin.sym} 1600 -290 0 0 {name=p16 sig_type=std_logic lab=pace_fall}
C {gnd.sym} 1600 -190 0 0 {name=l8 lab=0}
C {code_shown.sym} 760 -760 0 0 {name=timing only_toplevel=true value="* VOUT settles to 0.5 mV within 13 us of either edge at the slowest corner, and its
* extremes after the falling edge come within 2 us
.param low=1.6 high=1.95 load=5m edge=200n span=500n settle_mv=0.5
.param rise_at=1u fall_at=17u stop_at=25u

* The pacing sources drive nothing. Their corners every tick for the first microsecond
* after each edge keep the time step near 1 ns, which the ringing of VOUT needs, while
* step_max holds it elsewhere.
.param tick=2.5n fine=1u ticks=\{ceil(fine / (4 * tick))\} step_max=20n
.csparam rise_at=\{rise_at\} fall_at=\{fall_at\} stop_at=\{stop_at\} span=\{span\}
.csparam step_max=\{step_max\} settle_mv=\{settle_mv\}"}
C {code_shown.sym} 40 -180 0 0 {name=measure only_toplevel=true value=".control
tran 1n $&stop_at 0 $&step_max
let rise_from = rise_at - span
let fall_from = fall_at - span
meas tran rise_level avg v(vout) from=$&rise_from to=$&rise_at
meas tran rise_move pp v(vout) from=$&rise_from to=$&rise_at
meas tran rise_high max v(vout) from=$&rise_at to=$&fall_at
meas tran rise_low min v(vout) from=$&rise_at to=$&fall_at
meas tran fall_level avg v(vout) from=$&fall_from to=$&fall_at
meas tran fall_move pp v(vout) from=$&fall_from to=$&fall_at
meas tran fall_high max v(vout) from=$&fall_at to=$&stop_at
meas tran fall_low min v(vout) from=$&fall_at to=$&stop_at
let rise_move_mv = rise_move*1000
let fall_move_mv = fall_move*1000

* Largest change either way from the level before each edge
let rise_up = rise_high - rise_level
let rise_down = rise_level - rise_low
let fall_up = fall_high - fall_level
let fall_down = fall_level - fall_low

* A level that still moves by more than settle_mv over its span is no level
if rise_move_mv gt settle_mv
  echo \\"line_step: VOUT moved $&rise_move_mv mV over the span before the rising edge, so no change is measured\\"
else
  if rise_up gt rise_down
    let dv_mv = rise_up*1000
  else
    let dv_mv = rise_down*1000
  end
  echo \\"dv_mv = $&dv_mv\\"
end
if fall_move_mv gt settle_mv
  echo \\"line_step: VOUT moved $&fall_move_mv mV over the span before the falling edge, so no change is measured\\"
else
  if fall_up gt fall_down
    let dv_mv = fall_up*1000
  else
    let dv_mv = fall_down*1000
  end
  echo \\"dv_mv = $&dv_mv\\"
end
.endc"}
