vce bench, AC-coupled driver
* Collector-emitter voltage of every npn13G2 at 3.465 V with the driver AC-coupled through 1.5 nF
* a side, in two runs. The first enters power-down at 10 ns, releases bias_en at 110 ns and tap_en
* at 187 ns and enters power-down again at 400 ns, every tap at +31 and 400 mVppd at 100 MHz, the
* line side starting at the level that vti holds in power-down. The second runs the sequencer's
* release from the running macro: both enables fall at 10 ns, bias_en returns 15 ns later and
* tap_en 12 clocks (76.8 ns) after it, taps at +31, -31, +31, -31 and the tone at 1 GHz, so that
* a trough falls within a nanosecond of any moment of the release. The nets saved cover every
* npn13G2 of the macro.
.include $ROOT/benches/macro.inc
.param code0=31 code1=31 code2=31 code3=31 coupling=1
.param frequency=100meg bias_on=110n tap_on=187n shift=1
Vbias_en bias_en_src 0 pwl(0 {vddd} 10n {vddd} 10.1n 0 {bias_on} 0 {bias_on + 0.1n} {vddd} 400n {vddd} 400.1n 0)
Vtap_en tap_en_src 0 pwl(0 {vddd} 10n {vddd} 10.1n 0 {tap_on} 0 {tap_on + 0.1n} {vddd} 400n {vddd} 400.1n 0)
Vsig sig 0 dc 0 sin(0 0.4 {frequency})
Vsigout sigout 0 0

* Start the line side at the level that vti holds in power-down, as after a long power-down, when
* shift is 1: the operating point runs with the taps on, so the driver's level is shifted by the
* replica's error during it and returns at the first step.
Bshift 0 drive_shift i = time > 0 ? 0 : {shift} * (v(vti) - v(xdut.xbias.vtir))

.option method=gear klu
.save vcc xdut.vec xdut.xg0.fp xdut.xg0.fn xdut.xg0.ea xdut.xg0.eb xdut.xg0.ep xdut.xg0.en
+ xdut.c0p xdut.c0n xdut.i1_0 xdut.i2_0 xdut.xg1.fp xdut.xg1.fn xdut.xg1.ea xdut.xg1.eb
+ xdut.xg1.ep xdut.xg1.en xdut.c1p xdut.c1n xdut.i1_1 xdut.i2_1 xdut.xg2.fp xdut.xg2.fn
+ xdut.xg2.ea xdut.xg2.eb xdut.xg2.ep xdut.xg2.en xdut.c2p xdut.c2n xdut.i1_2 xdut.i2_2
+ xdut.xg3.fp xdut.xg3.fn xdut.xg3.ea xdut.xg3.eb xdut.xg3.ep xdut.xg3.en xdut.c3p xdut.c3n
+ xdut.i1_3 xdut.i2_3 xdut.xbias.k1 xdut.xbias.qe1 xdut.xbias.k2 xdut.xbias.qe
.control
* Gmin stepping starts at once, without the plain Newton pass, and the transient fallback is off.
* reset restores the deck's options, so optran is set again after it. Each run keeps 40 points a
* period of its tone.
optran 0 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set appendwrite
compose trial_list values 0 1
compose frequency_list values 1e8 1e9
compose sign_list values 1 (-1)
compose shift_list values 1 0
compose bias_list values 110e-9 25e-9
compose tap_list values 187e-9 101.8e-9
compose step_list values 0.1e-9 10e-12
compose stop_list values 450e-9 200e-9
compose largest_list values 0.25e-9 25e-12
let run = 0
let value = 0
let step = 0
let stop = 0
let largest = 0
while run < 2
  let value = frequency_list[run]
  alterparam frequency = $&value
  let value = 31 * sign_list[run]
  alterparam code1 = $&value
  alterparam code3 = $&value
  let value = shift_list[run]
  alterparam shift = $&value
  let value = bias_list[run]
  alterparam bias_on = $&value
  let value = tap_list[run]
  alterparam tap_on = $&value
  let step = step_list[run]
  let stop = stop_list[run]
  let largest = largest_list[run]
  reset
  optran 0 1 1 0 1n 0
  tran $&step $&stop 0 $&largest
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
