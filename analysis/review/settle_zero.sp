settle time of a reference that never leaves 0 V
.include corner.spice

* supply ramp
Vin vin 0 pwl(0 0 10u {vdd})

* dead reference, held in its zero-current state
Rdead dead 0 1meg

* live reference, an RC rising to 0.5 V
Elive live_source 0 vin 0 {0.5/vdd}
Rlive live_source live 10k
Clive live 0 1n

.control
tran 10n 60u 0 10n uic
let last = length(time) - 1
let vin90 = 0.9*v(vin)[last]
meas tran t90 when v(vin)=$&vin90 rise=1

foreach name dead live
  * naive settle, last time outside 1 % of the final value
  let final = v($name)[last]
  let outside = abs(v($name) - final) gt 0.01*abs(final)
  let settle = vecmax(time*outside) - t90
  if settle < 0
    let settle = 0
  end
  let settle_us = settle*1e6
  echo "{$name}_final_v = $&final"
  echo "{$name}_settle_naive_us = $&settle_us"

  * guarded settle, printed only with the final value within 3 % of 0.5 V
  if abs(final - 0.5) le 0.015
    echo "{$name}_settle_us = $&settle_us"
  else
    echo "the $name reference ends at $&final V, outside 0.5 V +- 3 %, so it has no settle figure"
  end
end
.endc
.end
