* dartrim core: loop current at 27 C after a trim search on that current
.include ../cells/dartrim_ctl.spice
.include ../cells/dartrim_bias.spice
.include ../cells/dartrim_start.spice
.include drive.spice
.param code=16

xctl vdd 0 en en_buf enb dartrim_ctl
xcore vdd 0 en_buf enb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc n1p dartrim_core
xbias vdd 0 en_buf enb vbp vbnc vbpc vbnc2 dartrim_bias
xstart vdd 0 en_buf enb vbp dartrim_start

* branch 1 through an ammeter where the top level ties n1p to vbn
vloop n1p vbn 0

.nodeset v(vbn)=1.3 v(vbp)={vdd-1.1} v(vbpc)={vdd-1.5} v(vbnc)=1.8 v(vbnc2)=1.0

vsupply vsupply 0 {vdd}
venable enable 0 {vdd}

.control
* five-step search of the code at 27 C, then the nearer of the last code and its neighbour
set code = 0
set step = 16
repeat 5
  let trial = $code + $step
  alterparam code = $&trial
  reset
  dc temp 27 27 1
  let iloop = i(vloop)
  if iloop < 1e-6
    let kept = $code + $step
    set code = "$&kept"
  end
  let half = $step / 2
  set step = "$&half"
end
alterparam code = $code
reset
dc temp 27 27 1
let below = abs(i(vloop) - 1e-6)
set below = "$&below"
if $code < 31
  let next = $code + 1
  set next = "$&next"
  alterparam code = $next
  reset
  dc temp 27 27 1
  let above = abs(i(vloop) - 1e-6)
  if above < $below
    set code = $next
  end
end
alterparam code = $code
reset

op
echo "trim_code = $code"
let iloop_ua = i(vloop) * 1e6
print iloop_ua
.endc
.end
