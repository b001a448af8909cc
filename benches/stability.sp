stability bench
* Reflection at both ports from 0.1 to 100 GHz with every tap at 0 and at +31, and the
* response of each input tap node, whose band-edge peaking shows the damping of the followers
.include $ROOT/benches/macro.inc
.include $ROOT/benches/static.inc
.param code0=0 code1=0 code2=0 code3=0 drive_in=1 drive_out=0
Vsig sig 0 dc 0 ac {drive_in}
Vsigout sigout 0 dc 0 ac {drive_out}
.option klu gmin=1e-11
.save in_p in_n out_p out_n xdut.a0p xdut.a0n xdut.a1p xdut.a1n xdut.a2p xdut.a2n xdut.a3p xdut.a3n
.control
* Gmin and source stepping from the fixture's code-aware starting guesses, with the transient
* fallback off (a step size of 0) and gmin at 1e-11. The plain Newton pass is skipped (optran's
* first entry 0), because it failed at every point. A 300 ns transient alone, used before those
* guesses existed, failed at typical and at fast with 85 C.
optran 0 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set appendwrite
compose code_list values 0 31
let point = 0
while point < 2
  let value = code_list[point]
  alterparam code0 = $&value
  alterparam code1 = $&value
  alterparam code2 = $&value
  alterparam code3 = $&value
  alterparam drive_in = 1
  alterparam drive_out = 0
  reset
  optran 0 1 1 0 1n 0
  ac dec 40 100meg 100g
  let reflection = 2 * (v(in_p) - v(in_n)) - 1
  let node0 = v(xdut.a0p) - v(xdut.a0n)
  let node1 = v(xdut.a1p) - v(xdut.a1n)
  let node2 = v(xdut.a2p) - v(xdut.a2n)
  let node3 = v(xdut.a3p) - v(xdut.a3n)
  wrdata input.dat reflection node0 node1 node2 node3
  alterparam drive_in = 0
  alterparam drive_out = 1
  reset
  optran 0 1 1 0 1n 0
  ac dec 40 100meg 100g
  let reflection = 2 * (v(out_p) - v(out_n)) - 1
  wrdata output.dat reflection
  let point = point + 1
end
.endc
.end
