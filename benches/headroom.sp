headroom bench
* Tap gains for a 400 mVppd swing against vcc from 3.135 V down to 2.595 V in 20 mV steps, taps
* at +31, -31, +31, -31. The lowest vcc at which every tap gain is within 1% of its value at
* 3.135 V is the lower edge of the supply detector's window.
.include $ROOT/benches/macro.inc
.include $ROOT/benches/static.inc
.param code0=31 code1=-31 code2=31 code3=-31 supply_start={3.135 / vdd}
* swing 0.4 cos(phase) at the source, 400 mVppd at the input port
Vphase phase 0 dc 0
Bsig sig 0 v = 0.4 * cos(v(phase))
Vsigout sigout 0 0
.option klu gmin=1e-11
.save vcc phase i(v.xdut.vtap0p) i(v.xdut.vtap0n) i(v.xdut.vtap1p) i(v.xdut.vtap1n)
+ i(v.xdut.vtap2p) i(v.xdut.vtap2n) i(v.xdut.vtap3p) i(v.xdut.vtap3n)
+ v(xdut.a0p) v(xdut.a0n) v(xdut.a1p) v(xdut.a1n) v(xdut.a2p) v(xdut.a2n) v(xdut.a3p) v(xdut.a3n)
.control
optran 0 1 1 0 1n 0
set wr_singlescale
set wr_vecnames

* sweep vcc at the phases 0 to pi of the swing in steps of pi / 4
* The tone's gain comes from these quasi-static points, because at 1 GHz the tap is far inside
* its bandwidth, and a transient with vcc ramping under the tone read the lag of the weak
* diode's node as a gain error that grew with the ramp rate.
dc vcc 3.135 2.595 -0.02 vphase 0 3.1416 0.785398163
let tap0 = i(v.xdut.vtap0p) - i(v.xdut.vtap0n)
let tap1 = i(v.xdut.vtap1p) - i(v.xdut.vtap1n)
let tap2 = i(v.xdut.vtap2p) - i(v.xdut.vtap2n)
let tap3 = i(v.xdut.vtap3p) - i(v.xdut.vtap3n)
let node0 = v(xdut.a0p) - v(xdut.a0n)
let node1 = v(xdut.a1p) - v(xdut.a1n)
let node2 = v(xdut.a2p) - v(xdut.a2n)
let node3 = v(xdut.a3p) - v(xdut.a3n)
wrdata headroom.dat v(phase) v(vcc) tap0 tap1 tap2 tap3 node0 node1 node2 node3
.endc
.end
