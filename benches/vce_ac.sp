vce bench, AC-coupled driver
* The vce bench's run through power-down entry at 10 ns, release at 110 ns (tap enable at 187 ns)
* and power-down entry again at 400 ns, with every tap at +31 and 400 mVppd at 100 MHz through the
* AC-coupled driver, 1.5 nF a side. The nets saved cover every npn13G2 of the macro.
.include $ROOT/benches/macro.inc
.param code0=31 code1=31 code2=31 code3=31 coupling=1
Vbias_en bias_en_src 0 pwl(0 {vddd} 10n {vddd} 10.1n 0 110n 0 110.1n {vddd} 400n {vddd} 400.1n 0)
Vtap_en tap_en_src 0 pwl(0 {vddd} 10n {vddd} 10.1n 0 187n 0 187.1n {vddd} 400n {vddd} 400.1n 0)
Vsig sig 0 dc 0 sin(0 0.4 100meg)
Vsigout sigout 0 0

* Start the line side at the level that vti holds in power-down, as after a long power-down: the
* operating point runs with the taps on, so the driver's level is shifted by the replica's error
* during it and returns at the first step.
Bshift 0 drive_shift i = time > 0 ? 0 : v(vti) - v(xdut.xbias.vtir)

.option method=gear klu
.save vcc xdut.vec xdut.xg0.fp xdut.xg0.fn xdut.xg0.ea xdut.xg0.eb xdut.xg0.ep xdut.xg0.en
+ xdut.c0p xdut.c0n xdut.i1_0 xdut.i2_0 xdut.xg1.fp xdut.xg1.fn xdut.xg1.ea xdut.xg1.eb
+ xdut.xg1.ep xdut.xg1.en xdut.c1p xdut.c1n xdut.i1_1 xdut.i2_1 xdut.xg2.fp xdut.xg2.fn
+ xdut.xg2.ea xdut.xg2.eb xdut.xg2.ep xdut.xg2.en xdut.c2p xdut.c2n xdut.i1_2 xdut.i2_2
+ xdut.xg3.fp xdut.xg3.fn xdut.xg3.ea xdut.xg3.eb xdut.xg3.ep xdut.xg3.en xdut.c3p xdut.c3n
+ xdut.i1_3 xdut.i2_3 xdut.xbias.k1 xdut.xbias.qe1 xdut.xbias.k2 xdut.xbias.qe
.control
* Gmin stepping starts at once, without the plain Newton pass, and the transient fallback is off.
* 40 points a period of the 100 MHz tone.
optran 0 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
tran 0.1n 450n 0 0.25n
if length(time) > 1
  let trial = 0 * time
  wrdata vce.dat trial v(vcc) v(xdut.vec) v(xdut.xg0.fp) v(xdut.xg0.fn) v(xdut.xg0.ea) v(xdut.xg0.eb) v(xdut.xg0.ep) v(xdut.xg0.en) v(xdut.c0p) v(xdut.c0n) v(xdut.i1_0) v(xdut.i2_0) v(xdut.xg1.fp) v(xdut.xg1.fn) v(xdut.xg1.ea) v(xdut.xg1.eb) v(xdut.xg1.ep) v(xdut.xg1.en) v(xdut.c1p) v(xdut.c1n) v(xdut.i1_1) v(xdut.i2_1) v(xdut.xg2.fp) v(xdut.xg2.fn) v(xdut.xg2.ea) v(xdut.xg2.eb) v(xdut.xg2.ep) v(xdut.xg2.en) v(xdut.c2p) v(xdut.c2n) v(xdut.i1_2) v(xdut.i2_2) v(xdut.xg3.fp) v(xdut.xg3.fn) v(xdut.xg3.ea) v(xdut.xg3.eb) v(xdut.xg3.ep) v(xdut.xg3.en) v(xdut.c3p) v(xdut.c3n) v(xdut.i1_3) v(xdut.i2_3) v(xdut.xbias.k1) v(xdut.xbias.qe1) v(xdut.xbias.k2) v(xdut.xbias.qe)
else
  echo "vce bench: the run gave no operating point; nothing written"
end
.endc
.end
