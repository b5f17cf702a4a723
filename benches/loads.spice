* next stages on the outputs, each behind its ammeter

vmsnk0 lsnk0 isnk0 0
vmsnk1 lsnk1 isnk1 0
xlsnk0 lsnk0 lsnk0 vbus vbus sg13_hv_pmos w=8u l=20u ng=2
xlsnk1 lsnk1 lsnk1 vbus vbus sg13_hv_pmos w=8u l=20u ng=2

vmsrc0 isrc0 lsrc0 0
vmsrc1 isrc1 lsrc1 0
xlsrc0 lsrc0 lsrc0 0 0 sg13_hv_nmos w=10u l=40u ng=2
xlsrc1 lsrc1 lsrc1 0 0 sg13_hv_nmos w=10u l=40u ng=2

vmsnkz lsnkz isnkz 0
xlsnkz lsnkz lsnkz vbus vbus sg13_hv_pmos w=8u l=20u ng=2
