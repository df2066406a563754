.control
* QUANTIZER OFFSET SEARCH
* Eight steps between -8 and +8 mV on vdiff, each a fresh 900 ns transient of
* two decisions of which the second counts. A high q means the input was above
* the threshold. Leaves offset_mv, the threshold referred to the input.
let low = -8m
let high = 8m
let k = 0
while k < 8
  let middle = (low + high)/2
  alter vdiff dc = middle
  tran 0.1n 900n
  meas tran q_decided find v(q) at=899n
  if q_decided gt 0.5*v(vdd)[0]
    let high = middle
  else
    let low = middle
  end
  destroy all
  let k = k + 1
end
let offset_mv = 1e3*(low + high)/2
.endc
