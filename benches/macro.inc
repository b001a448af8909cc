* puctapline under test
* The bench defines sig and sigout (differential source voltages at the input and behind the
* receiver load, open circuit), bias_en_src and
* tap_en_src (1.2 V logic), and the parameters code0..code3 (signed weight codes). A bench that
* sets coupling=1 after this file drives the input through coupling capacitors (ports.inc).
.include $ROOT/spice/ladder.sp
.include $ROOT/spice/ladder_sizes.sp
.include $ROOT/spice/filter.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies; vcc can ramp from supply_start x vdd over the first microsecond
.param supply_start=1 reference_off=1 reference_on=2
Vcc vcc 0 pwl(0 {vdd * supply_start} 1u {vdd})
Vdd vddd 0 {vddd}

* reference, a kit PMOS mirror from its own copy of vcc, fed with 100 uA by the bench; the feed can
* go away at reference_off and come back at reference_on. Viref reads what the macro draws.
* The feed is a sink with 0.2 V of compliance, not an ideal source: an ideal one drove refgate to
* NaN whenever gmin stepping left the mirror's diode off.
Vrefsupply refsupply 0 pwl(0 {vdd * supply_start} 1u {vdd})
Vfeed feed 0 pwl(0 100 {reference_off} 100 {reference_off + 10n} 0 {reference_on} 0 {reference_on + 10n} 100)
Bfeed refgate 0 i = 1e-6 * v(feed) * (1 - exp(-max(v(refgate), 0) / 0.05))
XMPfeed refgate refgate refsupply refsupply sg13_hv_pmos w=10u l=2u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPout refout refgate refsupply refsupply sg13_hv_pmos w=10u l=2u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Viref refout iref 0
Cref refgate 0 200f

* starting guesses for the operating point, which gmin stepping alone does not always find.
* The quad bases sit one diode drop under vcc, at the current that the code sends to their side
* (32 + |code| and 32 - |code| units of 7.8 uA, plus about 8 uA of quad base current on the weak
* side), and the quad emitters one V_BE under the higher base. With one guess for every code
* the operating point of all taps at +31 failed at fast.
* With guesses=1 the levels are those of the typical corner at code 0 and the V_BE follow the
* temperature, which the bench then sets with alterparam temperature = $temp. The tap bench needs
* them: with the plain levels (vti and vec of the headroom table, V_BE of 0.8 V at every
* temperature), single points failed at slow_hot and fast. The feedthrough bench's mismatch
* samples at typical converged far more often with the plain levels, so they stay the default.
.param guesses=0 temperature=27
.func level(plain, fitted) {ternary_fcn(guesses > 0, fitted, plain)}
.func vside(current) {level(0.752, 0.72 - 0.0013 * (temperature - 27)) + 0.0257 * level(1, (temperature + 273) / 300) * log(current / 250e-6) + 12.6 * current}
.func iplus(code) {500e-6 * (32 + abs(code)) / 64}
.func iminus(code) {500e-6 * (32 - abs(code)) / 64 + 8e-6}
.func vbase1(code) {ternary_fcn(code >= 0, vside(iplus(code)), vside(iminus(code)))}
.func vbase2(code) {ternary_fcn(code >= 0, vside(iminus(code)), vside(iplus(code)))}
.nodeset v(refgate)={max(vdd * supply_start - 1.1, 0)} v(iref)={max(vdd * supply_start - 1.5, 0)}
.nodeset v(vti)={max(vdd * supply_start - level(0.75, 0.89), 0)} v(xdut.vec)={max(vdd * supply_start - level(0.6, 0.74), 0)}
+ v(in_p)={max(vdd * supply_start - level(0.8, 0.89), 0)} v(in_n)={max(vdd * supply_start - level(0.8, 0.89), 0)}
+ v(out_p)={max(vdd * supply_start - level(0.3, 0.28), 0)} v(out_n)={max(vdd * supply_start - level(0.3, 0.28), 0)}
+ v(xdut.b4p)={max(vdd * supply_start - level(0.3, 0.28), 0)} v(xdut.b4n)={max(vdd * supply_start - level(0.3, 0.28), 0)}
.nodeset v(xdut.xg0.fp)={max(vdd * supply_start - level(1.65, 1.736 - 0.0008 * (temperature - 27)), 0)} v(xdut.xg0.fn)={max(vdd * supply_start - level(1.65, 1.736 - 0.0008 * (temperature - 27)), 0)}
+ v(xdut.xg0.ep)={max(vdd * supply_start - level(2.5, 2.643 - 0.0016 * (temperature - 27)), 0)} v(xdut.xg0.en)={max(vdd * supply_start - level(2.5, 2.643 - 0.0016 * (temperature - 27)), 0)}
+ v(xdut.xg0.ea)={max(vdd * supply_start - min(vbase1(code0), vbase2(code0)) - level(0.8, 0.766 - 0.0011 * (temperature - 27)), 0)} v(xdut.xg0.eb)={max(vdd * supply_start - min(vbase1(code0), vbase2(code0)) - level(0.8, 0.766 - 0.0011 * (temperature - 27)), 0)}
+ v(xdut.i1_0)={max(vdd * supply_start - vbase1(code0), 0)} v(xdut.i2_0)={max(vdd * supply_start - vbase2(code0), 0)}
+ v(xdut.c0p)={max(vdd * supply_start - level(0.3, 0.28), 0)} v(xdut.c0n)={max(vdd * supply_start - level(0.3, 0.28), 0)}
.nodeset v(xdut.xg1.fp)={max(vdd * supply_start - level(1.65, 1.736 - 0.0008 * (temperature - 27)), 0)} v(xdut.xg1.fn)={max(vdd * supply_start - level(1.65, 1.736 - 0.0008 * (temperature - 27)), 0)}
+ v(xdut.xg1.ep)={max(vdd * supply_start - level(2.5, 2.643 - 0.0016 * (temperature - 27)), 0)} v(xdut.xg1.en)={max(vdd * supply_start - level(2.5, 2.643 - 0.0016 * (temperature - 27)), 0)}
+ v(xdut.xg1.ea)={max(vdd * supply_start - min(vbase1(code1), vbase2(code1)) - level(0.8, 0.766 - 0.0011 * (temperature - 27)), 0)} v(xdut.xg1.eb)={max(vdd * supply_start - min(vbase1(code1), vbase2(code1)) - level(0.8, 0.766 - 0.0011 * (temperature - 27)), 0)}
+ v(xdut.i1_1)={max(vdd * supply_start - vbase1(code1), 0)} v(xdut.i2_1)={max(vdd * supply_start - vbase2(code1), 0)}
+ v(xdut.c1p)={max(vdd * supply_start - level(0.3, 0.28), 0)} v(xdut.c1n)={max(vdd * supply_start - level(0.3, 0.28), 0)}
.nodeset v(xdut.xg2.fp)={max(vdd * supply_start - level(1.65, 1.736 - 0.0008 * (temperature - 27)), 0)} v(xdut.xg2.fn)={max(vdd * supply_start - level(1.65, 1.736 - 0.0008 * (temperature - 27)), 0)}
+ v(xdut.xg2.ep)={max(vdd * supply_start - level(2.5, 2.643 - 0.0016 * (temperature - 27)), 0)} v(xdut.xg2.en)={max(vdd * supply_start - level(2.5, 2.643 - 0.0016 * (temperature - 27)), 0)}
+ v(xdut.xg2.ea)={max(vdd * supply_start - min(vbase1(code2), vbase2(code2)) - level(0.8, 0.766 - 0.0011 * (temperature - 27)), 0)} v(xdut.xg2.eb)={max(vdd * supply_start - min(vbase1(code2), vbase2(code2)) - level(0.8, 0.766 - 0.0011 * (temperature - 27)), 0)}
+ v(xdut.i1_2)={max(vdd * supply_start - vbase1(code2), 0)} v(xdut.i2_2)={max(vdd * supply_start - vbase2(code2), 0)}
+ v(xdut.c2p)={max(vdd * supply_start - level(0.3, 0.28), 0)} v(xdut.c2n)={max(vdd * supply_start - level(0.3, 0.28), 0)}
.nodeset v(xdut.xg3.fp)={max(vdd * supply_start - level(1.65, 1.736 - 0.0008 * (temperature - 27)), 0)} v(xdut.xg3.fn)={max(vdd * supply_start - level(1.65, 1.736 - 0.0008 * (temperature - 27)), 0)}
+ v(xdut.xg3.ep)={max(vdd * supply_start - level(2.5, 2.643 - 0.0016 * (temperature - 27)), 0)} v(xdut.xg3.en)={max(vdd * supply_start - level(2.5, 2.643 - 0.0016 * (temperature - 27)), 0)}
+ v(xdut.xg3.ea)={max(vdd * supply_start - min(vbase1(code3), vbase2(code3)) - level(0.8, 0.766 - 0.0011 * (temperature - 27)), 0)} v(xdut.xg3.eb)={max(vdd * supply_start - min(vbase1(code3), vbase2(code3)) - level(0.8, 0.766 - 0.0011 * (temperature - 27)), 0)}
+ v(xdut.i1_3)={max(vdd * supply_start - vbase1(code3), 0)} v(xdut.i2_3)={max(vdd * supply_start - vbase2(code3), 0)}
+ v(xdut.c3p)={max(vdd * supply_start - level(0.3, 0.28), 0)} v(xdut.c3n)={max(vdd * supply_start - level(0.3, 0.28), 0)}

* weight pins, magnitude bits LSB first and a sign bit, from the signed codes
.func codebit(code, weight) {floor(abs(code) / weight) - 2 * floor(abs(code) / (2 * weight))}
.func signbit(code) {code < 0 ? 1 : 0}
Vw0_0 w0_0 0 {vddd * codebit(code0, 1)}
Vw0_1 w0_1 0 {vddd * codebit(code0, 2)}
Vw0_2 w0_2 0 {vddd * codebit(code0, 4)}
Vw0_3 w0_3 0 {vddd * codebit(code0, 8)}
Vw0_4 w0_4 0 {vddd * codebit(code0, 16)}
Vs0 s0 0 {vddd * signbit(code0)}
Vw1_0 w1_0 0 {vddd * codebit(code1, 1)}
Vw1_1 w1_1 0 {vddd * codebit(code1, 2)}
Vw1_2 w1_2 0 {vddd * codebit(code1, 4)}
Vw1_3 w1_3 0 {vddd * codebit(code1, 8)}
Vw1_4 w1_4 0 {vddd * codebit(code1, 16)}
Vs1 s1 0 {vddd * signbit(code1)}
Vw2_0 w2_0 0 {vddd * codebit(code2, 1)}
Vw2_1 w2_1 0 {vddd * codebit(code2, 2)}
Vw2_2 w2_2 0 {vddd * codebit(code2, 4)}
Vw2_3 w2_3 0 {vddd * codebit(code2, 8)}
Vw2_4 w2_4 0 {vddd * codebit(code2, 16)}
Vs2 s2 0 {vddd * signbit(code2)}
Vw3_0 w3_0 0 {vddd * codebit(code3, 1)}
Vw3_1 w3_1 0 {vddd * codebit(code3, 2)}
Vw3_2 w3_2 0 {vddd * codebit(code3, 4)}
Vw3_3 w3_3 0 {vddd * codebit(code3, 8)}
Vw3_4 w3_4 0 {vddd * codebit(code3, 16)}
Vs3 s3 0 {vddd * signbit(code3)}

* enables through the kit's inverters on vddd
Xbe1 bias_en_b bias_en_src vddd 0 sg13g2_inv_1
Xbe2 bias_en bias_en_b vddd 0 sg13g2_inv_4
Xte1 tap_en_b tap_en_src vddd 0 sg13g2_inv_1
Xte2 tap_en tap_en_b vddd 0 sg13g2_inv_4

* line driver and receiver, shared with the model macro
.include $ROOT/benches/ports.inc

Xdut in_p in_n out_p out_n vti iref bias_en tap_en bias_ok
+ w0_0 w0_1 w0_2 w0_3 w0_4 w1_0 w1_1 w1_2 w1_3 w1_4 w2_0 w2_1 w2_2 w2_3 w2_4 w3_0 w3_1 w3_2 w3_3 w3_4
+ s0 s1 s2 s3 vcc vddd 0 filter
