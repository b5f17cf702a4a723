* the four output currents of an operating point, for alive.spice
let now0 = i(vmsnk0)
let now1 = i(vmsnk1)
let now2 = i(vmsrc0)
let now3 = i(vmsrc1)
