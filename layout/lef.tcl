# run by make lef in build/lef: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/lef.tcl
gds readonly true
gds read ../gds/dartrim.gds
load dartrim
select top cell
port makeall

# directions and uses, which port makeall leaves unset
port vdd class inout
port vdd use power
port vss class inout
port vss use ground
foreach pin {en trim0 trim1 trim2 trim3 trim4 zen tz0 tz1 tz2 tz3} {
    port $pin class input
    port $pin use signal
}
foreach pin {isnk0 isnk1 isrc0 isrc1 isnkz} {
    port $pin class output
    port $pin use analog
}

lef write dartrim.lef -hide
quit -noprompt
