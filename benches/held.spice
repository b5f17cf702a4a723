* outputs held 1.2 V from their rail, each behind its ammeter

vhsnk hsnk 0 1.2
vmsnk0 hsnk isnk0 0
vmsnk1 hsnk isnk1 0

ehsrc hsrc_rail 0 vbus 0 1
vhsrc hsrc_rail hsrc 1.2
vmsrc0 isrc0 hsrc 0
vmsrc1 isrc1 hsrc 0
vmsnkz hsnk isnkz 0
