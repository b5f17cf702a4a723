* five-step search of the trim code at 27 C, then the nearer of the last code and its neighbour
set code = 0
set step = 16
repeat 5
  let trial = $code + $step
  alterparam code = $&trial
  reset
  dc temp 27 27 1
  let imean = (i(vmsnk0) + i(vmsnk1) + i(vmsrc0) + i(vmsrc1)) / 4
  if imean < 1e-6
    let kept = $code + $step
    set code = "$&kept"
  end
  let half = $step / 2
  set step = "$&half"
end
alterparam code = $code
reset
dc temp 27 27 1
let below = abs((i(vmsnk0) + i(vmsnk1) + i(vmsrc0) + i(vmsrc1)) / 4 - 1e-6)
set below = "$&below"
if $code < 31
  let next = $code + 1
  set next = "$&next"
  alterparam code = $next
  reset
  dc temp 27 27 1
  let above = abs((i(vmsnk0) + i(vmsnk1) + i(vmsrc0) + i(vmsrc1)) / 4 - 1e-6)
  if above < $below
    set code = $next
  end
end
alterparam code = $code
reset
