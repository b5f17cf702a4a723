* five-step search of the trim code at 27 C, then the nearer of the last code and its neighbour
* a deck may name its own current in searched; the mean of the four outputs is the default
if $?searched = 0
  set searched = "(i(vmsnk0) + i(vmsnk1) + i(vmsrc0) + i(vmsrc1)) / 4"
end
set code = 0
set step = 16
repeat 5
  let trial = $code + $step
  alterparam code = $&trial
  reset
  dc temp 27 27 1
  let searched_now = $searched
  if searched_now < 1e-6
    let kept = $code + $step
    set code = "$&kept"
  end
  let half = $step / 2
  set step = "$&half"
end
alterparam code = $code
reset
dc temp 27 27 1
let searched_now = $searched
let below = abs(searched_now - 1e-6)
set below = "$&below"
if $code < 31
  let next = $code + 1
  set next = "$&next"
  alterparam code = $next
  reset
  dc temp 27 27 1
  let searched_now = $searched
  let above = abs(searched_now - 1e-6)
  if above < $below
    set code = $next
  end
end
alterparam code = $code
reset
