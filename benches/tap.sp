tap bench
* Group delay at 5 GHz and bandwidth of each tap over weight codes: every tap at +-8 and +-31
* with the others at 0 and at +31, and tap 1 at +-16 and +-24. Each point records the tap
* under test (-1 for the references, which hold that tap at code 0 with the others as they are).
* One operating point of the macro takes 9 s or more, so the sweep over every code is make tap.
.include $ROOT/benches/macro.inc
.include $ROOT/benches/static.inc
.param code0=0 code1=0 code2=0 code3=0 guesses=1
.include $ROOT/benches/latches.inc
Vsig sig 0 dc 0 ac 1
Vsigout sigout 0 0
* gmin 1e-11 (10 pA per volt across each junction) in steps of 100. Without the shunt below, the
* default gmin of 1e-12 failed tap 3 at -31 with the others at +31 at fast, 1e-11 failed tap 1 at
* -16 at slow_hot, and 1e-10 failed tap 0 at -8 at slow_hot once the bias block held vti and vec
* from a replica. gminfactor 100 takes larger gmin steps, which cut the bench at fast from 13 to
* 8.3 CPU-minutes with every point converged.
* A 1 nS shunt from every node to ground (rshunt=1e9): without it, operating points failed on
* singular matrices at changing nodes (the supply detector's okb among them), by chance of the
* code and corner. With it every point converged at the four corners. It adds 3 nA at 3 V to each
* node: 0.3% of the 1.1 uA bleed reference, but a tenth of the detector's 28 nA hold-down sink on
* z, which here sits near vcc, far above the trip (the detector's rows come from its own bench,
* without a shunt). It is for operating points and AC only: the supply-current benches run
* without it.
.option klu gmin=1e-11 gminfactor=100 rshunt=1e9
.save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.a0p) v(xdut.a0n) v(xdut.a1p) v(xdut.a1n) v(xdut.a2p) v(xdut.a2n)
+ v(xdut.a3p) v(xdut.a3n) i(v.xdut.vtap0p) i(v.xdut.vtap0n) i(v.xdut.vtap1p) i(v.xdut.vtap1n)
+ i(v.xdut.vtap2p) i(v.xdut.vtap2n) i(v.xdut.vtap3p) i(v.xdut.vtap3n)
.control
* A failed operating point leaves the previous plot current, so each point's plot name is
* checked against the last one written, and a point that fails writes nothing (the post then
* misses it). Gmin stepping starts at once (optran's first entry 0): the plain Newton pass before
* it failed after its 100 iterations at every point, and skipping it cut each point from 13.7 to
* 8.6 s at typical with the same response. The transient fallback is off (a step size of 0): from
* the failed state it crawled for many minutes. reset restores the deck's options, so optran is
* set again after each reset.
optran 0 1 1 0 1n 0
alterparam temperature = $temp
set wr_singlescale
set wr_vecnames
set appendwrite

* operating points
compose under_list values (-1) (-1) (-1) (-1) (-1) 1 1 1 1 0 0 0 0 1 1 1 1 2 2 2 2 3 3 3 3 0 0 0 1 1 1 2 2 2 3 3 3 0 1 2 3
compose k0_list values 0 0 31 31 31 0 0 0 0 8 (-8) 31 (-31) 0 0 0 0 0 0 0 0 0 0 0 0 8 (-8) (-31) 31 31 31 31 31 31 31 31 31 31 31 31 31
compose k1_list values 0 31 0 31 31 16 (-16) 24 (-24) 0 0 0 0 8 (-8) 31 (-31) 0 0 0 0 0 0 0 0 31 31 31 8 (-8) (-31) 31 31 31 31 31 31 31 31 31 31
compose k2_list values 0 31 31 0 31 0 0 0 0 0 0 0 0 0 0 0 0 8 (-8) 31 (-31) 0 0 0 0 31 31 31 31 31 31 8 (-8) (-31) 31 31 31 31 31 31 31
compose k3_list values 0 31 31 31 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 8 (-8) 31 (-31) 31 31 31 31 31 31 31 31 31 8 (-8) (-31) 31 31 31 31
* every tap at +31 is one operating point, solved once and written for each tap in turn
compose repeat_list values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1

* sweep every point
let count = length(under_list)
let point = 0
set previous = "$curplot"
while point < count
  let value = k0_list[point]
  alterparam code0 = $&value
  let value = k1_list[point]
  alterparam code1 = $&value
  let value = k2_list[point]
  alterparam code2 = $&value
  let value = k3_list[point]
  alterparam code3 = $&value
  if repeat_list[point] = 0
    reset
    optran 0 1 1 0 1n 0
    ac dec 40 100meg 40g
    strcmp same "$curplot" "$previous"
    if $same = 0
      echo "tap bench: point $&point gave no operating point; nothing written"
      let point = point + 1
      continue
    end
    set previous = "$curplot"
  end
  let under = 0 * frequency + under_list[point]
  let weight0 = 0 * frequency + k0_list[point]
  let weight1 = 0 * frequency + k1_list[point]
  let weight2 = 0 * frequency + k2_list[point]
  let weight3 = 0 * frequency + k3_list[point]
  let port = v(out_p) - v(out_n)
  let input = v(in_p) - v(in_n)
  wrdata delay.dat under weight0 weight1 weight2 weight3 port input
  let tap0 = (i(v.xdut.vtap0p) - i(v.xdut.vtap0n)) / (v(xdut.a0p) - v(xdut.a0n))
  let tap1 = (i(v.xdut.vtap1p) - i(v.xdut.vtap1n)) / (v(xdut.a1p) - v(xdut.a1n))
  let tap2 = (i(v.xdut.vtap2p) - i(v.xdut.vtap2n)) / (v(xdut.a2p) - v(xdut.a2n))
  let tap3 = (i(v.xdut.vtap3p) - i(v.xdut.vtap3n)) / (v(xdut.a3p) - v(xdut.a3n))
  wrdata wide.dat under tap0 tap1 tap2 tap3
  let point = point + 1
end
.endc
.end
