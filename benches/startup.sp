startup bench
* One record with +20 mV at the input and the taps at +31, -31, +31, -31: vcc ramps from zero to
* vdd over 1 us with en high, en falls at 2.2 us and rises again at 2.3 us. At the lowest supply
* the supply detector takes up to about 700 ns past the ramp's end to see vcc above its trip
* (slow_hot, 64 and 8 comparator units), and ready comes about 170 ns later.
* The co-simulated sequencer does not survive an ngspice reset, so the cases share one transient.
* The run starts from zero (uic), as a power-up does: with vcc at zero every HBT sits at zero
* current, where the operating point fails at the slow corner.
.include $ROOT/benches/macro.inc
.include $ROOT/benches/sequencer.inc
.param code0=31 code1=-31 code2=31 code3=-31 supply_start=0
Ven en_src 0 pwl(0 {vddd} 2.2u {vddd} 2.20005u 0 2.3u 0 2.30005u {vddd})
Ren en_src en 50
Vsig sig 0 0.04
Vsigout sigout 0 0
.option method=gear klu
.save en ready vcc vti iref i(vcc) i(v.xdut.vtap0p) i(v.xdut.vtap0n) i(v.xdut.vtap1p) i(v.xdut.vtap1n)
+ i(v.xdut.vtap2p) i(v.xdut.vtap2n) i(v.xdut.vtap3p) i(v.xdut.vtap3n)
.control
* fall back to a 300 ns transient at 10 ns steps when gmin and source stepping fail
optran 1 1 1 10n 300n 0
set wr_singlescale
set wr_vecnames
tran 0.5n 2650n 0 5n uic
let common0 = i(v.xdut.vtap0p) + i(v.xdut.vtap0n)
let common1 = i(v.xdut.vtap1p) + i(v.xdut.vtap1n)
let common2 = i(v.xdut.vtap2p) + i(v.xdut.vtap2n)
let common3 = i(v.xdut.vtap3p) + i(v.xdut.vtap3n)
let tap0 = i(v.xdut.vtap0p) - i(v.xdut.vtap0n)
let tap1 = i(v.xdut.vtap1p) - i(v.xdut.vtap1n)
let tap2 = i(v.xdut.vtap2p) - i(v.xdut.vtap2n)
let tap3 = i(v.xdut.vtap3p) - i(v.xdut.vtap3n)
wrdata startup.dat v(vcc) v(en) v(ready) v(vti) v(iref) i(vcc) common0 common1 common2 common3 tap0 tap1 tap2 tap3
.endc
.end
