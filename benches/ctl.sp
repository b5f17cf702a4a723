* dartrim ctl: input threshold of the enable buffer
.include ../cells/dartrim_ctl.spice

xctl vdd 0 en en_buf enb dartrim_ctl
vsupply vdd 0 {vdd}

* en from a source swept as a share of vdd, through the drive's 10 kOhm
vshare share 0 0
benable enable 0 v = v(share) * v(vdd)
renable enable en 10k

* next stages, the gates of en_buf (three power-down pmos and the kick switch) and of enb (five power-down nmos)
xlen0 vdd en_buf vdd vdd sg13_hv_pmos w=1u l=1u
xlen1 vdd en_buf vdd vdd sg13_hv_pmos w=1u l=1u
xlen2 vdd en_buf vdd vdd sg13_hv_pmos w=1u l=1u
xlen3 0 en_buf 0 0 sg13_hv_nmos w=0.5u l=20u
xlenb0 0 enb 0 0 sg13_hv_nmos w=1u l=1u
xlenb1 0 enb 0 0 sg13_hv_nmos w=1u l=1u
xlenb2 0 enb 0 0 sg13_hv_nmos w=1u l=1u
xlenb3 0 enb 0 0 sg13_hv_nmos w=1u l=1u
xlenb4 0 enb 0 0 sg13_hv_nmos w=1u l=1u

.control
dc vshare 0 1 0.001
let supply = v(vdd)[0]
let half = supply / 2
let low_end = v(en_buf)[0]
let high_end = v(en_buf)[length(v(en_buf)) - 1]
meas dc trip find v(en) when v(en_buf) = $&half
let trip_ratio = trip / supply

* a dead buffer prints nothing
if low_end < 0.05 * supply
  if high_end > 0.95 * supply
    print trip_ratio
  end
end
.endc
.end
