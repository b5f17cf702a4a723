* dartrim operating: every device at the trim search's code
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
.include operating_probes.spice
.endc
.end
