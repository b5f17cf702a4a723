# run by make lef in build/lef: magic -dnull -noconsole -rcfile <kit magicrc> ../../layout/lef.tcl
gds readonly true
gds read ../gds/dartrim.gds
load dartrim
select top cell
port makeall
lef write dartrim.lef -hide
quit -noprompt
