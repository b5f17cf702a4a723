* settling time of each output from tref, to its final value
* a final value more than 10 % from ref_* is not the live loop's, so the output never settled
* within the run and the whole run after tref counts; the deck lists the outputs in settled
foreach out $settled
  let current = i($out)
  let final = current[length(current) - 1]
  let low = 0.9 * final
  let high = 1.1 * final
  let tlow = 0
  let thigh = 0
  meas tran tlow when current=low cross=last
  meas tran thigh when current=high cross=last
  let last_exit = tlow
  if thigh > tlow
    let last_exit = thigh
  end
  if abs(final - ref_$out) > 0.1 * abs(ref_$out)
    let last_exit = time[length(time) - 1]
  end
  let settle_us = (last_exit - tref) * 1e6
  if settle_us < 0
    let settle_us = 0
  end
  print settle_us
end
