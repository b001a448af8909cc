headroom bench
* Tap gains against vcc from 3.135 V down to 2.6 V, taps at +31, -31, +31, -31: the lowest vcc at
* which every tap gain is within 1% of its value at 3.135 V is the lower edge of the supply
* detector's window. Each gain is taken between a zero and a +40 mV differential input.
.include $ROOT/benches/macro.inc
.include $ROOT/benches/static.inc
.param code0=31 code1=-31 code2=31 code3=-31 supply_start={3.135 / vdd}
Vsig sig 0 dc 0
Vsigout sigout 0 0
.option klu gmin=1e-11
.save vcc i(v.xdut.vtap0p) i(v.xdut.vtap0n) i(v.xdut.vtap1p) i(v.xdut.vtap1n)
+ i(v.xdut.vtap2p) i(v.xdut.vtap2n) i(v.xdut.vtap3p) i(v.xdut.vtap3n)
+ v(xdut.a0p) v(xdut.a0n) v(xdut.a1p) v(xdut.a1n) v(xdut.a2p) v(xdut.a2n) v(xdut.a3p) v(xdut.a3n)
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set appendwrite
compose drive_list values 0 0.04
let point = 0
while point < 2
  let value = drive_list[point]
  alter vsig dc = $&value
  dc vcc 3.135 2.6 -0.005
  let drive = 0 * v(vcc) + drive_list[point]
  let tap0 = i(v.xdut.vtap0p) - i(v.xdut.vtap0n)
  let tap1 = i(v.xdut.vtap1p) - i(v.xdut.vtap1n)
  let tap2 = i(v.xdut.vtap2p) - i(v.xdut.vtap2n)
  let tap3 = i(v.xdut.vtap3p) - i(v.xdut.vtap3n)
  let node0 = v(xdut.a0p) - v(xdut.a0n)
  let node1 = v(xdut.a1p) - v(xdut.a1n)
  let node2 = v(xdut.a2p) - v(xdut.a2n)
  let node3 = v(xdut.a3p) - v(xdut.a3n)
  wrdata headroom.dat drive v(vcc) tap0 tap1 tap2 tap3 node0 node1 node2 node3
  let point = point + 1
end
.endc
.end
