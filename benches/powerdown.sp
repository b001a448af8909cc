powerdown bench
* Supply current in power-down. The enables fall at 10 ns: the macro's operating point in
* power-down does not converge in ngspice, so it enters power-down from a running state.
.include $ROOT/benches/macro.inc
.param code0=31 code1=-31 code2=31 code3=-31
Vbias_en bias_en_src 0 pwl(0 {vddd} 10n {vddd} 10.1n 0)
Vtap_en tap_en_src 0 pwl(0 {vddd} 10n {vddd} 10.1n 0)
Vsig sig 0 0
Vsigout sigout 0 0
.option method=gear klu
.save i(vcc) i(vdd)
.control
tran 0.5n 500n 0 5n
meas tran icc avg i(vcc) from=400n to=500n
meas tran iddd avg i(vdd) from=400n to=500n
meas tran icc_early avg i(vcc) from=300n to=400n
let current_ua = -(icc + iddd) * 1e6
let early_ua = -icc_early * 1e6
echo "current_ua = $&current_ua"
echo "current_300ns_ua = $&early_ua"
.endc
.end
