* a guess near the live loop, so that the operating point leaves the dead state alone
.nodeset v(xdut.vbn)=1.3 v(xdut.vbp)={vdd-1.1} v(xdut.vbpc)={vdd-1.5} v(xdut.vbnc)=1.8 v(xdut.vbnc2)=1.0
+ v(xdut.xstart.sense)=0.55 v(xdut.xstart.ss)=0.5 v(xdut.xstart.seed)={vdd} v(xdut.xstart.kick)={vdd-1.1}
