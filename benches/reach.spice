* tref: the supply source reaches the lower of 2.7 V and its final value
let top = vecmax(v(vsupply))
let reach = 2.7
if top * 0.9999 < 2.7
  let reach = top * 0.9999
end
meas tran tref when v(vsupply)=reach rise=1
