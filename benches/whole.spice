* the whole ip on its supply, enable and trim drive, each output on its next stage
.include ../cells/dartrim.spice
.include drive.spice
.include loads.spice
.include nodeset.spice

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz dartrim
vsupply vsupply 0 {vdd}
venable enable 0 {vdd}
