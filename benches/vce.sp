vce bench
* Collector-emitter voltage of every npn13G2 with every tap at +31: 400 mVppd at 1 GHz and at
* 5 GHz in operation, then at 100 MHz through power-down entry at 10 ns, release at 110 ns
* (tap enable at 187 ns) and power-down entry again at 400 ns. The
* units of each quad device and each diode share their collector and emitter nets, so the nets
* saved below cover every npn13G2 of the taps.
.include $ROOT/benches/macro.inc
.param code0=31 code1=31 code2=31 code3=31 frequency=1g steady=1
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
+ xdut.i1_3 xdut.i2_3
.control
* fall back to a 300 ns transient at 10 ns steps when gmin and source stepping fail
optran 1 1 1 10n 300n 0
set wr_singlescale
set wr_vecnames
set appendwrite

* steady operation at 1 and 5 GHz
tran 1p 2n 0 2p
let trial = 0 * time + 1
wrdata vce.dat trial v(vcc) v(xdut.vec) v(xdut.xg0.fp) v(xdut.xg0.fn) v(xdut.xg0.ea) v(xdut.xg0.eb) v(xdut.xg0.ep) v(xdut.xg0.en) v(xdut.c0p) v(xdut.c0n) v(xdut.i1_0) v(xdut.i2_0) v(xdut.xg1.fp) v(xdut.xg1.fn) v(xdut.xg1.ea) v(xdut.xg1.eb) v(xdut.xg1.ep) v(xdut.xg1.en) v(xdut.c1p) v(xdut.c1n) v(xdut.i1_1) v(xdut.i2_1) v(xdut.xg2.fp) v(xdut.xg2.fn) v(xdut.xg2.ea) v(xdut.xg2.eb) v(xdut.xg2.ep) v(xdut.xg2.en) v(xdut.c2p) v(xdut.c2n) v(xdut.i1_2) v(xdut.i2_2) v(xdut.xg3.fp) v(xdut.xg3.fn) v(xdut.xg3.ea) v(xdut.xg3.eb) v(xdut.xg3.ep) v(xdut.xg3.en) v(xdut.c3p) v(xdut.c3n) v(xdut.i1_3) v(xdut.i2_3)
alterparam frequency = 5g
reset
optran 1 1 1 10n 300n 0
tran 1p 2n 0 1p
let trial = 0 * time + 5
wrdata vce.dat trial v(vcc) v(xdut.vec) v(xdut.xg0.fp) v(xdut.xg0.fn) v(xdut.xg0.ea) v(xdut.xg0.eb) v(xdut.xg0.ep) v(xdut.xg0.en) v(xdut.c0p) v(xdut.c0n) v(xdut.i1_0) v(xdut.i2_0) v(xdut.xg1.fp) v(xdut.xg1.fn) v(xdut.xg1.ea) v(xdut.xg1.eb) v(xdut.xg1.ep) v(xdut.xg1.en) v(xdut.c1p) v(xdut.c1n) v(xdut.i1_1) v(xdut.i2_1) v(xdut.xg2.fp) v(xdut.xg2.fn) v(xdut.xg2.ea) v(xdut.xg2.eb) v(xdut.xg2.ep) v(xdut.xg2.en) v(xdut.c2p) v(xdut.c2n) v(xdut.i1_2) v(xdut.i2_2) v(xdut.xg3.fp) v(xdut.xg3.fn) v(xdut.xg3.ea) v(xdut.xg3.eb) v(xdut.xg3.ep) v(xdut.xg3.en) v(xdut.c3p) v(xdut.c3n) v(xdut.i1_3) v(xdut.i2_3)

* power-down entry, release and power-down entry again
alterparam frequency = 100meg
alterparam steady = 0
reset
optran 1 1 1 10n 300n 0
tran 0.1n 450n 0 0.25n
let trial = 0 * time + 0
wrdata vce.dat trial v(vcc) v(xdut.vec) v(xdut.xg0.fp) v(xdut.xg0.fn) v(xdut.xg0.ea) v(xdut.xg0.eb) v(xdut.xg0.ep) v(xdut.xg0.en) v(xdut.c0p) v(xdut.c0n) v(xdut.i1_0) v(xdut.i2_0) v(xdut.xg1.fp) v(xdut.xg1.fn) v(xdut.xg1.ea) v(xdut.xg1.eb) v(xdut.xg1.ep) v(xdut.xg1.en) v(xdut.c1p) v(xdut.c1n) v(xdut.i1_1) v(xdut.i2_1) v(xdut.xg2.fp) v(xdut.xg2.fn) v(xdut.xg2.ea) v(xdut.xg2.eb) v(xdut.xg2.ep) v(xdut.xg2.en) v(xdut.c2p) v(xdut.c2n) v(xdut.i1_2) v(xdut.i2_2) v(xdut.xg3.fp) v(xdut.xg3.fn) v(xdut.xg3.ea) v(xdut.xg3.eb) v(xdut.xg3.ep) v(xdut.xg3.en) v(xdut.c3p) v(xdut.c3n) v(xdut.i1_3) v(xdut.i2_3)
.endc
.end
