* dartrim bias: vds - vdsat of the cascodes that the bias block's outputs drive, and of the devices under them
.include ../cells/dartrim.spice
.include drive.spice
.include loads.spice
.include nodeset.spice
.param code=16

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 isnk0 isnk1 isrc0 isrc1 zen tz0 tz1 tz2 tz3 isnkz dartrim
vsupply vsupply 0 {vdd}
venable enable 0 {vdd}

.control
.include search.spice
op
echo "trim_code = $code"
.include now.spice
.include alive.spice
if $alive
  foreach device xcore.xm1 xcore.xm2 xcore.xm1c xcore.xm2c xout.xmnr xout.xmn0 xout.xmn1 xout.xmnrc xout.xmn0c xout.xmn1c
    let vds = @n.xdut.{$device}.nsg13_hv_nmos[vds]
    let vdss = @n.xdut.{$device}.nsg13_hv_nmos[vdss]
    let headroom_v = abs(vds) - abs(vdss)
    echo "headroom of $device"
    print headroom_v
  end
  foreach device xcore.xm3 xcore.xm4 xcore.xm3c xcore.xm4c xout.xmpr xout.xmp0 xout.xmp1 xout.xmprc xout.xmp0c xout.xmp1c
    let vds = @n.xdut.{$device}.nsg13_hv_pmos[vds]
    let vdss = @n.xdut.{$device}.nsg13_hv_pmos[vdss]
    let headroom_v = abs(vds) - abs(vdss)
    echo "headroom of $device"
    print headroom_v
  end
end
.endc
.end
