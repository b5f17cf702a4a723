* npn array and trim string with the loop off, each diode stack fed by a bench current
.param iforce=1u
xctl vdd 0 en en_buf enb dartrim_ctl
xcore vdd 0 en_buf enb trim0 trim1 trim2 trim3 trim4 vbp vdd vbn 0 vbn dartrim_core
iq1 0 xcore.q1 {iforce}
iq2 0 xcore.q2 {iforce}
vsupply vsupply 0 {vdd}
venable enable 0 0

* the sink's rc fed at rz by a bench current near its own, mc held off by its gate; with en low the
* rest of the sink is off too, and only the tz switches act
.param irc=0.64u
xrc vdd 0 en_buf zen tz0 tz1 tz2 tz3 0 0 vdd vdd 0 vdd dartrim_ztc
irc 0 xrc.rz {irc}
