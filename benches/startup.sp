startup bench
* Four wakes with +20 mV at the input and the taps at +31, -31, +31, -31: a 1 us vcc ramp from
* zero with en high, and three starts from a running macro that powers down at 5 ns and is
* released at 100 ns: a plain release, one with the reference current gone from 5 ns on, and
* one whose reference comes back 1 us after the release
.include $ROOT/benches/macro.inc
.include $ROOT/benches/sequencer.inc
.param code0=31 code1=-31 code2=31 code3=-31 en_start=0
Ven en_src 0 pwl(0 {vddd * en_start} 100n {vddd * en_start} 100.05n {vddd})
Ren en_src en 50
Vsig sig 0 0.04
Vsigout sigout 0 0
.option method=gear klu
.save en ready vcc vti iref i(vcc) i(v.xdut.vtap0p) i(v.xdut.vtap0n) i(v.xdut.vtap1p) i(v.xdut.vtap1n)
+ i(v.xdut.vtap2p) i(v.xdut.vtap2n) i(v.xdut.vtap3p) i(v.xdut.vtap3n)
.control
set wr_singlescale
set wr_vecnames
set appendwrite

* vcc ramp with en high
alterparam supply_start = 0
alterparam en_start = 1
reset
tran 0.5n 2000n 0 2n
let case = 0 * time + 0
let common0 = i(v.xdut.vtap0p) + i(v.xdut.vtap0n)
let common1 = i(v.xdut.vtap1p) + i(v.xdut.vtap1n)
let common2 = i(v.xdut.vtap2p) + i(v.xdut.vtap2n)
let common3 = i(v.xdut.vtap3p) + i(v.xdut.vtap3n)
let tap0 = i(v.xdut.vtap0p) - i(v.xdut.vtap0n)
let tap1 = i(v.xdut.vtap1p) - i(v.xdut.vtap1n)
let tap2 = i(v.xdut.vtap2p) - i(v.xdut.vtap2n)
let tap3 = i(v.xdut.vtap3p) - i(v.xdut.vtap3n)
wrdata startup.dat case v(vcc) v(en) v(ready) v(vti) i(vcc) common0 common1 common2 common3 tap0 tap1 tap2 tap3

* release
alterparam supply_start = 1
alterparam en_start = 0
reset
tran 0.5n 600n 0 2n
let case = 0 * time + 1
let common0 = i(v.xdut.vtap0p) + i(v.xdut.vtap0n)
let common1 = i(v.xdut.vtap1p) + i(v.xdut.vtap1n)
let common2 = i(v.xdut.vtap2p) + i(v.xdut.vtap2n)
let common3 = i(v.xdut.vtap3p) + i(v.xdut.vtap3n)
let tap0 = i(v.xdut.vtap0p) - i(v.xdut.vtap0n)
let tap1 = i(v.xdut.vtap1p) - i(v.xdut.vtap1n)
let tap2 = i(v.xdut.vtap2p) - i(v.xdut.vtap2n)
let tap3 = i(v.xdut.vtap3p) - i(v.xdut.vtap3n)
wrdata startup.dat case v(vcc) v(en) v(ready) v(vti) i(vcc) common0 common1 common2 common3 tap0 tap1 tap2 tap3

* no reference current from 5 ns on
alterparam reference_off = 5n
reset
tran 0.5n 600n 0 2n
let case = 0 * time + 2
wrdata absent.dat case v(en) v(ready) v(iref)

* reference back 1 us after the release
alterparam reference_on = 1.1u
reset
tran 0.5n 1800n 0 2n
let case = 0 * time + 3
let common0 = i(v.xdut.vtap0p) + i(v.xdut.vtap0n)
let common1 = i(v.xdut.vtap1p) + i(v.xdut.vtap1n)
let common2 = i(v.xdut.vtap2p) + i(v.xdut.vtap2n)
let common3 = i(v.xdut.vtap3p) + i(v.xdut.vtap3n)
let tap0 = i(v.xdut.vtap0p) - i(v.xdut.vtap0n)
let tap1 = i(v.xdut.vtap1p) - i(v.xdut.vtap1n)
let tap2 = i(v.xdut.vtap2p) - i(v.xdut.vtap2n)
let tap3 = i(v.xdut.vtap3p) - i(v.xdut.vtap3n)
wrdata startup.dat case v(vcc) v(en) v(ready) v(vti) i(vcc) common0 common1 common2 common3 tap0 tap1 tap2 tap3
.endc
.end
