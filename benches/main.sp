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
op
echo "trim_code = $code"
let iout_ua = i(vmsnk0) * 1e6
print iout_ua
let iout_ua = i(vmsnk1) * 1e6
print iout_ua
let iout_ua = i(vmsrc0) * 1e6
print iout_ua
let iout_ua = i(vmsrc1) * 1e6
print iout_ua
.endc
.end
