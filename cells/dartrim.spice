* dartrim
.subckt dartrim vdd vss en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz
xctl vdd vss en en_buf enb dartrim_ctl
xcore vdd vss en_buf enb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc vbn dartrim_core
xbias vdd vss en_buf enb vbp vbnc vbpc vbnc2 dartrim_bias
xstart vdd vss en_buf enb vbp vbn dartrim_start
xout vdd vss en_buf enb vbp vbpc vbnc2 isnk0 isnk1 isrc0 isrc1 dartrim_out
xztc vdd vss en_buf zen tz0 tz1 tz2 tz3 vbn vbnc vbp vbpc vbnc2 isnkz dartrim_ztc
.ends dartrim
