* noiseless 1 V/A copies of the sink and source ammeters, since .noise reads only node voltages
hsnk0 noise_isnk0 0 vmsnk0 1
hsrc0 noise_isrc0 0 vmsrc0 1
