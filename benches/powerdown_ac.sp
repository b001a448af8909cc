powerdown bench, AC-coupled driver
* Current in power-down from vcc, vddd and the reference mirror, with the driver AC-coupled
* through 1.5 nF a side. The macro runs for 5 ns, as in the wake bench, then powers down; the
* line side starts at the level that vti holds in power-down.
.include $ROOT/benches/macro.inc
.param code0=31 code1=-31 code2=31 code3=-31 coupling=1
Vbias_en bias_en_src 0 pwl(0 {vddd} 5n {vddd} 5.05n 0)
Vtap_en tap_en_src 0 pwl(0 {vddd} 5n {vddd} 5.05n 0)
Vsig sig 0 0
Vsigout sigout 0 0

* shift the driver's level by the replica's error during the operating point only
Bshift 0 drive_shift i = time > 0 ? 0 : v(vti) - v(xdut.xbias.vtir)

.option method=gear klu
.save i(vcc) i(vdd) i(viref) vcc vti
.control
* fall back to a 300 ns transient at 10 ns steps when gmin and source stepping fail
optran 1 1 1 10n 300n 0
tran 1n 600n 0 10n
meas tran icc avg i(vcc) from=500n to=600n
meas tran iddd avg i(vdd) from=500n to=600n
meas tran iref avg i(viref) from=500n to=600n
meas tran icc_early avg i(vcc) from=400n to=500n
let drop = v(vcc) - v(vti)
meas tran headroom avg drop from=500n to=600n
let current_ua = (iref - icc - iddd) * 1e6
let supply_ua = -(icc + iddd) * 1e6
let reference_ua = iref * 1e6
let early_ua = -icc_early * 1e6
let vti_drop_mv = headroom * 1e3
echo "current_ua = $&current_ua"
echo "supply_ua = $&supply_ua"
echo "reference_ua = $&reference_ua"
echo "current_before_ua = $&early_ua"
echo "vti_drop_mv = $&vti_drop_mv"
.endc
.end
