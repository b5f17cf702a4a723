* the whole ip on supply and enable ramps, for the start-up decks
.include solver.spice
.include ../cells/dartrim.spice
.include drive.spice
.include loads.spice
.include nodeset.spice
.param code=16 ramp=10u follow=1 edge=2m

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz dartrim
vsupply vsupply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
* enable follows the supply, or with follow=0 stays low until its edge at edge
venable enable 0 dc {vdd} pwl(0 0 {ramp} {vdd*follow} {edge} {vdd*follow} {edge+100n} {vdd})
btemp temp_c 0 v=temper
