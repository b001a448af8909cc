wake bench, AC-coupled driver
* The wake bench's release with the driver AC-coupled through 1.5 nF a side and a 100 MHz tone of
* 40 mV at the input in place of the DC input, which the capacitors block. Taps at +31, -31, +31,
* -31; each tap's tone amplitude over one period from ready is held against its amplitude over the
* last two periods. The record ends 600 ns after release: in 1.1 us records at typical and
* slow_hot (schematic) the amplitudes at 0.68 us were within 0.02% of those at 1.08 us, and a
* 3.1 us record at typical with the replica's first cut moved 0.03% from 1.08 to 3.08 us.
.include $ROOT/benches/macro.inc
.include $ROOT/benches/sequencer.inc
.param code0=31 code1=-31 code2=31 code3=-31 coupling=1
.csparam record=0.7e-6
Ven en_src 0 pwl(0 0 100n 0 100.05n {vddd})
Ren en_src en 50
Vsig sig 0 sin(0 0.04 100meg)
Vsigout sigout 0 0

* Start the line side at the level that vti holds in power-down, as after a long power-down: the
* operating point runs with the taps on, so the driver's level is shifted by the replica's error
* during it and returns at the first step.
Bshift 0 drive_shift i = time > 0 ? 0 : v(vti) - v(xdut.xbias.vtir)

.option method=gear klu
.save en ready vcc vti i(vcc) i(v.xdut.vtap0p) i(v.xdut.vtap0n) i(v.xdut.vtap1p) i(v.xdut.vtap1n)
+ i(v.xdut.vtap2p) i(v.xdut.vtap2n) i(v.xdut.vtap3p) i(v.xdut.vtap3n) in_p in_n
.control
* fall back to a 300 ns transient at 10 ns steps when gmin and source stepping fail
optran 1 1 1 10n 300n 0
set wr_singlescale
set wr_vecnames
* 20 points a period of the tone
tran 0.2n $&record 0 0.5n
let tap0 = i(v.xdut.vtap0p) - i(v.xdut.vtap0n)
let tap1 = i(v.xdut.vtap1p) - i(v.xdut.vtap1n)
let tap2 = i(v.xdut.vtap2p) - i(v.xdut.vtap2n)
let tap3 = i(v.xdut.vtap3p) - i(v.xdut.vtap3n)
let line = (v(in_p) + v(in_n)) / 2
wrdata wake.dat v(en) v(ready) v(vcc) v(vti) i(vcc) line tap0 tap1 tap2 tap3
.endc
.end
