powerdown bench
* Current in power-down from vcc, vddd and the reference mirror. vcc ramps from zero over the
* first microsecond with the enables held low, so the macro powers up into power-down without an
* operating point in that state, which ngspice does not find.
.include $ROOT/benches/macro.inc
.param code0=31 code1=-31 code2=31 code3=-31 supply_start=0
Vbias_en bias_en_src 0 0
Vtap_en tap_en_src 0 0
Vsig sig 0 0
Vsigout sigout 0 0
.option method=gear klu
.save i(vcc) i(vdd) i(viref) vcc vti
.control
* fall back to a 300 ns transient at 10 ns steps when gmin and source stepping fail
optran 1 1 1 10n 300n 0
tran 1n 1600n 0 10n
meas tran icc avg i(vcc) from=1500n to=1600n
meas tran iddd avg i(vdd) from=1500n to=1600n
meas tran iref avg i(viref) from=1500n to=1600n
meas tran icc_early avg i(vcc) from=1400n to=1500n
let drop = v(vcc) - v(vti)
meas tran headroom avg drop from=1500n to=1600n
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
