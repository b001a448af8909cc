power bench
* Supply power with every tap at full weight, enables held high
.include $ROOT/benches/macro.inc
.include $ROOT/benches/static.inc
.param code0=31 code1=31 code2=31 code3=31
Vsig sig 0 0
Vsigout sigout 0 0
.option method=gear klu
.save i(vcc) i(vdd) vcc vddd
.control
* fall back to a 300 ns transient at 10 ns steps when gmin and source stepping fail
optran 1 1 1 10n 300n 0
tran 0.5n 200n 0 1n
meas tran icc avg i(vcc) from=100n to=200n
meas tran iddd avg i(vdd) from=100n to=200n
meas tran supply avg v(vcc) from=100n to=200n
meas tran logic avg v(vddd) from=100n to=200n
let power_mw = -(icc * supply + iddd * logic) * 1000
echo "power_mw = $&power_mw"
.endc
.end
