* no operating point anywhere: a loop that cannot start, or a start-up that fights it, can fail
* an operating point and void the run, where it must give a failing figure instead

.include lawtrim.spice

* each output's final value must lie within 10 % of 1.00 uA at 27 C, scaled by absolute temperature
let live = 1e-6 * ($bench_temp + 273.15) / 300.15
set live = "$&live"
setplot const
let ref_vmsnk0 = $live
let ref_vmsnk1 = $live
let ref_vmsrc0 = $live
let ref_vmsrc1 = $live

let ref_vmsnkz = 1e-6

* every case in each mode that the deck lists, isnkz among the outputs while the zero-TC sink is on
* (held to 1.00 uA at every temperature, at its typical code 7)
foreach mode $modes
alterparam zmode = $mode
if $mode = 1
  set settled = ( vmsnk0 vmsnk1 vmsrc0 vmsrc1 vmsnkz )
else
  set settled = ( vmsnk0 vmsnk1 vmsrc0 vmsrc1 )
end
alterparam follow = 1
alterparam edge = 2e-3

* supply ramp of 10 us, enable tied to the supply
alterparam ramp = 10e-6
reset
tran 0.2u 160u
.include reach.spice
.include settle.spice

* supply ramp of 1 ms
alterparam ramp = 1e-3
reset
tran 1u 1.2m
.include reach.spice
.include settle.spice

* enable edge 100 us after a 10 us ramp
alterparam ramp = 10e-6
alterparam follow = 0
alterparam edge = 100e-6
reset
tran 0.2u 260u
let top = vecmax(v(vsupply))
let half = top / 2
meas tran tref when v(enable)=half rise=1
.include settle.spice
end
