wake bench
* Power-down from 5 ns, release by the sequencer at 100 ns with +20 mV at the input and the
* taps at +31, -31, +31, -31; tap output currents against their values at 600 ns
.include $ROOT/benches/macro.inc
.include $ROOT/benches/sequencer.inc
.param code0=31 code1=-31 code2=31 code3=-31
Ven en_src 0 pwl(0 0 100n 0 100.05n {vddd})
Ren en_src en 50
Vsig sig 0 0.04
Vsigout sigout 0 0
.option method=gear klu
.save en ready vcc vti i(vcc) i(v.xdut.vtap0p) i(v.xdut.vtap0n) i(v.xdut.vtap1p) i(v.xdut.vtap1n)
+ i(v.xdut.vtap2p) i(v.xdut.vtap2n) i(v.xdut.vtap3p) i(v.xdut.vtap3n)
.control
* fall back to a 300 ns transient at 10 ns steps when gmin and source stepping fail
optran 1 1 1 10n 300n 0
set wr_singlescale
set wr_vecnames
tran 0.2n 600n 0 1n
let tap0 = i(v.xdut.vtap0p) - i(v.xdut.vtap0n)
let tap1 = i(v.xdut.vtap1p) - i(v.xdut.vtap1n)
let tap2 = i(v.xdut.vtap2p) - i(v.xdut.vtap2n)
let tap3 = i(v.xdut.vtap3p) - i(v.xdut.vtap3n)
wrdata wake.dat v(en) v(ready) v(vcc) v(vti) i(vcc) tap0 tap1 tap2 tap3
.endc
.end
