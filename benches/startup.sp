* dartrim startup: settling after 10 us and 1 ms supply ramps and after an enable edge
.include ../cells/dartrim.spice
.include drive.spice
.include loads.spice
.include nodeset.spice
.param code=16 ramp=10u follow=1 edge=2m

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 dartrim
vsupply vsupply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
* enable follows the supply, or with follow=0 stays low until its edge at edge
venable enable 0 dc {vdd} pwl(0 0 {ramp} {vdd*follow} {edge} {vdd*follow} {edge+100n} {vdd})

.control
.include search.spice
op
set operating = $curplot
foreach out vmsnk0 vmsnk1 vmsrc0 vmsrc1
  let level = i($out)
  set level = "$&level"
  setplot const
  let ref_$out = $level
  setplot $operating
end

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
.endc
.end
