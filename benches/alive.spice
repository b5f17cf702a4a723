* every output within 50 % of 1.00 uA, else the deck prints no figure of a max-only row
* the deck sets now0 to now3 to the four output currents first
let alive = 1
if abs(now0 - 1e-6) > 0.5e-6
  let alive = 0
end
if abs(now1 - 1e-6) > 0.5e-6
  let alive = 0
end
if abs(now2 - 1e-6) > 0.5e-6
  let alive = 0
end
if abs(now3 - 1e-6) > 0.5e-6
  let alive = 0
end
set alive = "$&alive"
