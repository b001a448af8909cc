reference bench
* The running macro loses its reference current and powers down at 5 ns, en rises at 100 ns and
* the reference comes back at 400 ns: ready must wait for it, and every tap gain must be within
* 1% of final when ready rises. +20 mV at the input, taps at +31, -31, +31, -31. The return comes
* 300 ns after en, past the 173 ns wake that a ready ignoring the reference would take. The record
* runs 1100 ns past the return, because at slow, with vcc only 60 mV above the detector's trip,
* ready came 583 ns after it.
.include $ROOT/benches/macro.inc
.include $ROOT/benches/sequencer.inc
.param code0=31 code1=-31 code2=31 code3=-31 reference_off=5n reference_on=400n
Ven en_src 0 pwl(0 0 100n 0 100.05n {vddd})
Ren en_src en 50
Vsig sig 0 0.04
Vsigout sigout 0 0
* 1 Tohm from every node to ground (3 pA at vcc): without it the transient stopped at 22 ns at
* fast, a timestep too small in a quad HBT as the taps powered down
.option method=gear klu rshunt=1e12
.save en ready vcc vti iref i(vcc) i(v.xdut.vtap0p) i(v.xdut.vtap0n) i(v.xdut.vtap1p) i(v.xdut.vtap1n)
+ i(v.xdut.vtap2p) i(v.xdut.vtap2n) i(v.xdut.vtap3p) i(v.xdut.vtap3n)
.control
* fall back to a 300 ns transient at 10 ns steps when gmin and source stepping fail
optran 1 1 1 10n 300n 0
set wr_singlescale
set wr_vecnames
tran 0.5n 1500n 0 2n
let common0 = i(v.xdut.vtap0p) + i(v.xdut.vtap0n)
let common1 = i(v.xdut.vtap1p) + i(v.xdut.vtap1n)
let common2 = i(v.xdut.vtap2p) + i(v.xdut.vtap2n)
let common3 = i(v.xdut.vtap3p) + i(v.xdut.vtap3n)
let tap0 = i(v.xdut.vtap0p) - i(v.xdut.vtap0n)
let tap1 = i(v.xdut.vtap1p) - i(v.xdut.vtap1n)
let tap2 = i(v.xdut.vtap2p) - i(v.xdut.vtap2n)
let tap3 = i(v.xdut.vtap3p) - i(v.xdut.vtap3n)
wrdata reference.dat v(vcc) v(en) v(ready) v(vti) v(iref) i(vcc) common0 common1 common2 common3 tap0 tap1 tap2 tap3
.endc
.end
