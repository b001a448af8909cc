feedthrough bench
* Tap output current per volt at the tap node, every tap at code 0 against tap 1 at code 31,
* 1 to 5 GHz. The full-scale reference is one tap alone, because with several taps at full scale
* their signals on the output line reach each other's probes through the output capacitance.
.include $ROOT/benches/macro.inc
.include $ROOT/benches/static.inc
.param code0=0 code1=0 code2=0 code3=0
Vsig sig 0 dc 0 ac 1
Vsigout sigout 0 0
.option klu
.save i(v.xdut.vtap0p) i(v.xdut.vtap0n) i(v.xdut.vtap1p) i(v.xdut.vtap1n)
+ i(v.xdut.vtap2p) i(v.xdut.vtap2n) i(v.xdut.vtap3p) i(v.xdut.vtap3n)
+ v(xdut.a0p) v(xdut.a0n) v(xdut.a1p) v(xdut.a1n) v(xdut.a2p) v(xdut.a2n) v(xdut.a3p) v(xdut.a3n)
.control
* Find the operating point by a 300 ns transient at 10 ns steps alone: with mismatch, and at
* typical and 85 C, gmin and source stepping fail after minutes.
optran 0 0 0 10n 300n 0
set wr_singlescale
set wr_vecnames
set appendwrite
let point = 0
while point < 2
  let code = point * 31
  alterparam code1 = $&code
  reset
  optran 0 0 0 10n 300n 0
  ac lin 9 1g 5g
  let full = 0 * frequency + point
  let tap0 = (i(v.xdut.vtap0p) - i(v.xdut.vtap0n)) / (v(xdut.a0p) - v(xdut.a0n))
  let tap1 = (i(v.xdut.vtap1p) - i(v.xdut.vtap1n)) / (v(xdut.a1p) - v(xdut.a1n))
  let tap2 = (i(v.xdut.vtap2p) - i(v.xdut.vtap2n)) / (v(xdut.a2p) - v(xdut.a2n))
  let tap3 = (i(v.xdut.vtap3p) - i(v.xdut.vtap3n)) / (v(xdut.a3p) - v(xdut.a3n))
  wrdata feedthrough.dat full tap0 tap1 tap2 tap3
  let point = point + 1
end
.endc
.end
