feedthrough bench
* Tap output currents at code 0 and at code 31, 1 to 5 GHz
.include $ROOT/benches/macro.inc
.include $ROOT/benches/static.inc
.param code0=0 code1=0 code2=0 code3=0
Vsig sig 0 dc 0 ac 1
Vsigout sigout 0 0
.option klu
.save i(v.xdut.vtap0p) i(v.xdut.vtap0n) i(v.xdut.vtap1p) i(v.xdut.vtap1n)
+ i(v.xdut.vtap2p) i(v.xdut.vtap2n) i(v.xdut.vtap3p) i(v.xdut.vtap3n)
.control
set wr_singlescale
set wr_vecnames
set appendwrite
compose k0_list values 0 31 0 0 0
compose k1_list values 0 0 31 0 0
compose k2_list values 0 0 0 31 0
compose k3_list values 0 0 0 0 31
let point = 0
while point < 5
  let value = k0_list[point]
  alterparam code0 = $&value
  let value = k1_list[point]
  alterparam code1 = $&value
  let value = k2_list[point]
  alterparam code2 = $&value
  let value = k3_list[point]
  alterparam code3 = $&value
  reset
  ac lin 9 1g 5g
  let full = 0 * frequency + point - 1
  let tap0 = i(v.xdut.vtap0p) - i(v.xdut.vtap0n)
  let tap1 = i(v.xdut.vtap1p) - i(v.xdut.vtap1n)
  let tap2 = i(v.xdut.vtap2p) - i(v.xdut.vtap2n)
  let tap3 = i(v.xdut.vtap3p) - i(v.xdut.vtap3n)
  wrdata feedthrough.dat full tap0 tap1 tap2 tap3
  let point = point + 1
end
.endc
.end
