* no operating point anywhere: a loop that cannot start, or a start-up that fights it, can fail
* an operating point and void the run, where it must give a failing figure instead

* trim at 27 C from a 10 us ramp at code 16, by the production trim's law I(code) = I(16) 65 / (81 - code);
* a short run at the supply's zero first reads the bench temperature to return to
tran 1n 2n
let bench_temp = v(temp_c)[0]
set bench_temp = "$&bench_temp"
option temp=27
tran 0.2u 160u
let total = i(vmsnk0) + i(vmsnk1) + i(vmsrc0) + i(vmsrc1)
let mean16 = total[length(total) - 1] / 4
let trimmed = floor(81 - 65 * mean16 / 1e-6 + 0.5)
if trimmed < 0
  let trimmed = 0
end
if trimmed > 31
  let trimmed = 31
end
set code = "$&trimmed"
echo "trim_code = $code"
alterparam code = $code
option temp=$bench_temp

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
