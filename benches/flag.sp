rubis_flag: trip point and supply current with vc ramped slowly from 0 to vdd
xf vc flag_hv flag vdd vdd_lv 0 rubis_flag
cload flag 0 5f

vsupply vdd 0 {vdd}
vlogic vdd_lv 0 {vdd_lv}
vramp ramp 0 pwl(0 0 2m {vdd})
rsource ramp vc 10k
.csparam vdd_value={vdd} vdd_lv_value={vdd_lv}

.save v(vc) v(flag) i(vsupply) i(vlogic)
.control
tran 10n 2m 0 20n
let supply_ua = -(i(vsupply) + i(vlogic))*1e6
let half = vdd_lv_value/2
meas tran trip_v find v(vc) when v(flag)=$&half rise=1
meas tran i_max_ua max supply_ua
if length(trip_v) > 0
  let trip_below_vdd_v = vdd_value - trip_v
  echo "trip_v = $&trip_v"
  echo "trip_below_vdd_v = $&trip_below_vdd_v"
else
  echo "error: flag never rose over the vc ramp"
end
if length(i_max_ua) > 0
  echo "i_max_ua = $&i_max_ua"
end
.endc
.end
