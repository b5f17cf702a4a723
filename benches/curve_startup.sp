* dartrim curve_startup: waveforms after a 10 us supply ramp and after an enable edge
.include ../cells/dartrim.spice
.include drive.spice
.include loads.spice
.include nodeset.spice
.param code=16 follow=1 edge=2m

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz dartrim
vsupply vsupply 0 dc {vdd} pwl(0 0 10u {vdd})
* enable follows the supply, or with follow=0 stays low until its edge at edge
venable enable 0 dc {vdd} pwl(0 0 10u {vdd*follow} {edge} {vdd*follow} {edge+100n} {vdd})

.control
set wr_singlescale
set wr_vecnames
.include search.spice
op
echo "trim_code = $code"
set operating = $curplot
foreach out vmsnk0 vmsnk1 vmsrc0 vmsrc1
  let level = i($out)
  set level = "$&level"
  setplot const
  let ref_$out = $level
  setplot $operating
end

* supply ramp, enable tied to the supply
reset
tran 0.2u 160u
let vdd_v = v(vsupply)
let en_v = v(enable)
let isnk0_ua = i(vmsnk0) * 1e6
let isnk1_ua = i(vmsnk1) * 1e6
let isrc0_ua = i(vmsrc0) * 1e6
let isrc1_ua = i(vmsrc1) * 1e6
wrdata curve_startup_ramp.txt vdd_v en_v isnk0_ua isnk1_ua isrc0_ua isrc1_ua
set settled = ( vmsnk0 vmsnk1 vmsrc0 vmsrc1 )
.include reach.spice
.include settle.spice

* enable edge 100 us after the ramp
alterparam follow = 0
alterparam edge = 100e-6
reset
tran 0.2u 260u
let vdd_v = v(vsupply)
let en_v = v(enable)
let isnk0_ua = i(vmsnk0) * 1e6
let isnk1_ua = i(vmsnk1) * 1e6
let isrc0_ua = i(vmsrc0) * 1e6
let isrc1_ua = i(vmsrc1) * 1e6
wrdata curve_startup_enable.txt vdd_v en_v isnk0_ua isnk1_ua isrc0_ua isrc1_ua
let top = vecmax(v(vsupply))
let half = top / 2
meas tran tref when v(enable)=half rise=1
.include settle.spice
.endc
.end
