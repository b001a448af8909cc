feedthrough bench
* Tap output current per volt at the tap node, every tap at code 0 against tap 1 at code 31,
* 1 to 5 GHz. The full-scale reference is one tap alone, because with several taps at full scale
* their signals on the output line reach each other's probes through the output capacitance.
.include $ROOT/benches/macro.inc
.include $ROOT/benches/static.inc
.param code0=0 code1=0 code2=0 code3=0
.include $ROOT/benches/latches.inc
Vsig sig 0 dc 0 ac 1
Vsigout sigout 0 0
* gmin steps of 100 down to 1e-12 and a 0.5 nS shunt from every node to ground (rshunt=2e9).
* Without a shunt, operating points failed on singular matrices at changing nodes (the supply
* detector's okb among them), by chance of the mismatch draw. Every setting tried left some of the
* 20 samples without an operating point (gmin 1e-11 with 1 nS: samples 12 and 14; gmin 1e-12 with
* 1 nS: sample 19; gmin 1e-11 with 2 nS: samples 1, 10 and 18); this one solved all 20 at typical
* (each sample's deck run alone). The shunt adds 1.5 nA at 3 V to each node, as the tap bench's
* does at twice that, and is for operating points and AC only.
.option klu gmin=1e-12 gminfactor=100 rshunt=2e9
.save i(v.xdut.vtap0p) i(v.xdut.vtap0n) i(v.xdut.vtap1p) i(v.xdut.vtap1n)
+ i(v.xdut.vtap2p) i(v.xdut.vtap2n) i(v.xdut.vtap3p) i(v.xdut.vtap3n)
+ v(xdut.a0p) v(xdut.a0n) v(xdut.a1p) v(xdut.a1n) v(xdut.a2p) v(xdut.a2n) v(xdut.a3p) v(xdut.a3n)
.control
* gmin and source stepping from the plain starting guesses of macro.inc and the DAC latches set,
* with the transient fallback off (a step size of 0); reset restores the deck's options, so
* optran is set again after each reset. In mismatch sample 1 at typical every stepping failed
* from the tap bench's corner-fitted levels, and from any guesses with the enable latches set;
* without the DAC latches set, the full-scale point failed in 5 of 20 samples. The plain Newton
* pass is skipped (optran's first entry 0): it failed at both points of every sample, and samples
* 1 and 19 gave the same responses without it in two thirds of the time.
optran 0 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set appendwrite
* A failed operating point leaves the previous plot current, so a point whose plot name is the
* last one written writes nothing, and the post stops on the missing point.
set previous = "$curplot"
let point = 0
while point < 2
  let code = point * 31
  alterparam code1 = $&code
  reset
  optran 0 1 1 0 1n 0
  ac lin 9 1g 5g
  strcmp same "$curplot" "$previous"
  if $same = 0
    echo "feedthrough bench: point $&point gave no operating point; nothing written"
    let point = point + 1
    continue
  end
  set previous = "$curplot"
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
