vce bench
* Collector-emitter voltage of every npn13G2 with every tap at +31: 400 mVppd at 1 GHz and at
* 5 GHz in operation, then at 100 MHz through power-down entry at 10 ns, release at 110 ns
* (tap enable at 187 ns) and power-down entry again at 400 ns, and at 100 MHz through a 1 us
* supply ramp from zero with the enables high. The units of each quad device, each diode and
* each side of the supply detector's comparator share their collector and emitter nets, so the
* nets saved below cover every npn13G2 of the macro.
.include $ROOT/benches/macro.inc
.param code0=31 code1=31 code2=31 code3=31 frequency=1g steady=1 supply_start=1
Vbias_en bias_en_src 0 pwl(0 {vddd} 10n {vddd} 10.1n {vddd * steady} 110n {vddd * steady} 110.1n {vddd} 400n {vddd} 400.1n {vddd * steady})
Vtap_en tap_en_src 0 pwl(0 {vddd} 10n {vddd} 10.1n {vddd * steady} 187n {vddd * steady} 187.1n {vddd} 400n {vddd} 400.1n {vddd * steady})
Vsig sig 0 dc 0 sin(0 0.4 {frequency})
Vsigout sigout 0 0
.option method=gear klu
.save vcc xdut.vec xdut.xg0.fp xdut.xg0.fn xdut.xg0.ea xdut.xg0.eb xdut.xg0.ep xdut.xg0.en
+ xdut.c0p xdut.c0n xdut.i1_0 xdut.i2_0 xdut.xg1.fp xdut.xg1.fn xdut.xg1.ea xdut.xg1.eb
+ xdut.xg1.ep xdut.xg1.en xdut.c1p xdut.c1n xdut.i1_1 xdut.i2_1 xdut.xg2.fp xdut.xg2.fn
+ xdut.xg2.ea xdut.xg2.eb xdut.xg2.ep xdut.xg2.en xdut.c2p xdut.c2n xdut.i1_2 xdut.i2_2
+ xdut.xg3.fp xdut.xg3.fn xdut.xg3.ea xdut.xg3.eb xdut.xg3.ep xdut.xg3.en xdut.c3p xdut.c3n
+ xdut.i1_3 xdut.i2_3 xdut.xbias.k1 xdut.xbias.qe1 xdut.xbias.k2 xdut.xbias.qe
.control
* Four runs: 1 GHz, 5 GHz, and 100 MHz through power-down and release, each on its own operating
* point, then the supply ramp from zero node voltages (uic), as a power-up. A transient whose
* operating point fails leaves an empty plot and writes nothing (the post then misses its run).
* An empty time vector makes the length test invalid, which ngspice takes as false. Gmin stepping
* starts at once, without the plain Newton pass, which failed at every operating point, and the
* transient fallback is off (a step size of 0). reset restores the deck's options, so optran is
* set again after each reset. The largest steps keep 200 points a period at 1 GHz and 100 at
* 5 GHz, so a crest sampled half a step off reads at most 0.05% of its swing low. The runs
* through release and the ramp, which set the figure at slow, keep 40 points a period of their
* 100 MHz.
optran 0 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set appendwrite
compose trial_list values 1 5 0 2
compose frequency_list values 1e9 5e9 1e8 1e8
compose steady_list values 1 1 0 1
compose start_list values 1 1 1 0
compose step_list values 5e-12 2e-12 1e-10 0.5e-9
compose stop_list values 2e-9 2e-9 450e-9 1.2e-6
compose largest_list values 5e-12 2e-12 0.25e-9 0.5e-9
let run = 0
let value = 0
let step = 0
let stop = 0
let largest = 0
while run < 4
  let value = frequency_list[run]
  alterparam frequency = $&value
  let value = steady_list[run]
  alterparam steady = $&value
  let value = start_list[run]
  alterparam supply_start = $&value
  let step = step_list[run]
  let stop = stop_list[run]
  let largest = largest_list[run]
  reset
  optran 0 1 1 0 1n 0
  if start_list[run] > 0
    tran $&step $&stop 0 $&largest
  else
    tran $&step $&stop 0 $&largest uic
  end
  if length(time) > 1
    let trial = 0 * time + trial_list[run]
    wrdata vce.dat trial v(vcc) v(xdut.vec) v(xdut.xg0.fp) v(xdut.xg0.fn) v(xdut.xg0.ea) v(xdut.xg0.eb) v(xdut.xg0.ep) v(xdut.xg0.en) v(xdut.c0p) v(xdut.c0n) v(xdut.i1_0) v(xdut.i2_0) v(xdut.xg1.fp) v(xdut.xg1.fn) v(xdut.xg1.ea) v(xdut.xg1.eb) v(xdut.xg1.ep) v(xdut.xg1.en) v(xdut.c1p) v(xdut.c1n) v(xdut.i1_1) v(xdut.i2_1) v(xdut.xg2.fp) v(xdut.xg2.fn) v(xdut.xg2.ea) v(xdut.xg2.eb) v(xdut.xg2.ep) v(xdut.xg2.en) v(xdut.c2p) v(xdut.c2n) v(xdut.i1_2) v(xdut.i2_2) v(xdut.xg3.fp) v(xdut.xg3.fn) v(xdut.xg3.ea) v(xdut.xg3.eb) v(xdut.xg3.ep) v(xdut.xg3.en) v(xdut.c3p) v(xdut.c3n) v(xdut.i1_3) v(xdut.i2_3) v(xdut.xbias.k1) v(xdut.xbias.qe1) v(xdut.xbias.k2) v(xdut.xbias.qe)
  else
    echo "vce bench: run $&run gave no operating point; nothing written"
  end
  let run = run + 1
end
.endc
.end
