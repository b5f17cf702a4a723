* dartrim main: each output at 27 C after the trim search
.include ../cells/dartrim.spice
.include drive.spice
.include loads.spice
.include nodeset.spice
.param code=16

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz dartrim

vsupply vsupply 0 {vdd}
venable enable 0 {vdd}

.control
.include search.spice
echo "trim_code = $code"

* the zero-TC sink on, then off
foreach mode 1 0
alterparam zmode = $mode
reset
op
let iout_ua = i(vmsnk0) * 1e6
print iout_ua
let iout_ua = i(vmsnk1) * 1e6
print iout_ua
let iout_ua = i(vmsrc0) * 1e6
print iout_ua
let iout_ua = i(vmsrc1) * 1e6
print iout_ua
end
.endc
.end
