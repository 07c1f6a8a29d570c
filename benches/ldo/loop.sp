LDO loop gain by a Tian probe between VOUT and VSENSE

* supply, reference and load
Vin vin 0 {vdd}
Vref vref 0 0.5
Iload vout 0 {iload}
Cload vout 0 100p

Xibias vin ibias ibias_source

Xdut vin 0 vref ibias vout vsense ldo

* Tian probe, VSENSE on the driven side
Vprobe vsense vout dc 0 ac {probe_v}
Iprobe 0 vout dc 0 ac {probe_i}
.param probe_v=1 probe_i=0

.control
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
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
else
  echo "loop: the loop gain has no 0 dB crossing from 1 Hz to 10 GHz"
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
echo "gm_db = $&gm_db"
.endc
.end
