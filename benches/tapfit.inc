* One tap for the model fit
* The gilbert with its DAC and the bias block, driven at its input pins from vti and held at its
* output pins 0.28 V under vcc, the macro's output level. 0 V probes read the pin currents.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=31 output_level=0.28

* supplies and the 100 uA reference
Vcc vcc 0 {vdd}
Vdd vddd 0 {vddd}
Iref 0 iref 100u
Rref iref 0 1meg

* enables held high
Vbias_en bias_en_src 0 {vddd}
Vtap_en tap_en_src 0 {vddd}
Xbe1 bias_en_b bias_en_src vddd 0 sg13g2_inv_1
Xbe2 bias_en bias_en_b vddd 0 sg13g2_inv_4
Xte1 tap_en_b tap_en_src vddd 0 sg13g2_inv_1
Xte2 tap_en tap_en_b vddd 0 sg13g2_inv_4
Xbias vcc vddd 0 iref bias_en tap_en bias_ok vti vec ben benb ten tenb
+ ibt0 ibt1 ibt2 ibt3 ibd0 ibd1 ibd2 ibd3 nb bias

* follower current of the three absent taps
* vec sits 0.6 V under vcc only with all four taps' follower current, so each absent tap's
* reference drives its 20 sink units onto vec.
XMR1 ibt1 ibt1 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMF1 vec ibt1 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 m=20 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMR2 ibt2 ibt2 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMF2 vec ibt2 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 m=20 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMR3 ibt3 ibt3 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMF3 vec ibt3 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 m=20 as=3.706p ad=2.071p ps=23.16u pd=11.66u

* tap with its DAC
Xg vcc vec 0 inp inn outp outn i1 i2 nz ibt0 ten tenb nb gilbert
Xd vcc vddd 0 w0 w1 w2 w3 w4 s ibd0 ben benb i1 i2 nz nb dac

* weight pins, magnitude bits LSB first and a sign bit
.func codebit(code, weight) {floor(abs(code) / weight) - 2 * floor(abs(code) / (2 * weight))}
Vw0 w0 0 {vddd * codebit(code, 1)}
Vw1 w1 0 {vddd * codebit(code, 2)}
Vw2 w2 0 {vddd * codebit(code, 4)}
Vw3 w3 0 {vddd * codebit(code, 8)}
Vw4 w4 0 {vddd * codebit(code, 16)}
Vs s 0 {vddd * (code < 0 ? 1 : 0)}

* input pins from vti, differential source sig
Einp drive_p vti sig 0 0.5
Einn drive_n vti sig 0 -0.5
Vinp drive_p inp 0
Vinn drive_n inn 0

* output pins at the output level, differential source sigout
Vlevel level vcc {-output_level}
Eoutp hold_p level sigout 0 0.5
Eoutn hold_n level sigout 0 -0.5
Voutp hold_p outp 0
Voutn hold_n outn 0

* starting guesses as in the tap cell bench
.func vside(current) {0.752 + 0.0257 * log(current / 250e-6) + 12.6 * current}
.func iplus(code) {500e-6 * (32 + abs(code)) / 64}
.func iminus(code) {500e-6 * (32 - abs(code)) / 64 + 8e-6}
.func vbase1(code) {ternary_fcn(code >= 0, vside(iplus(code)), vside(iminus(code)))}
.func vbase2(code) {ternary_fcn(code >= 0, vside(iminus(code)), vside(iplus(code)))}
.nodeset v(vti)={vdd - 0.75} v(vec)={vdd - 0.6} v(inp)={vdd - 0.75} v(inn)={vdd - 0.75}
.nodeset v(xg.fp)={vdd - 1.65} v(xg.fn)={vdd - 1.65} v(xg.ep)={vdd - 2.5} v(xg.en)={vdd - 2.5}
+ v(xg.ea)={vdd - min(vbase1(code), vbase2(code)) - 0.8} v(xg.eb)={vdd - min(vbase1(code), vbase2(code)) - 0.8}
+ v(i1)={vdd - vbase1(code)} v(i2)={vdd - vbase2(code)}

* DAC level-shifter latches at the state that the code bits set
.nodeset v(xd.x0)={vdd * codebit(code, 1)} v(xd.xb0)={vdd * (1 - codebit(code, 1))}
+ v(xd.x1)={vdd * codebit(code, 2)} v(xd.xb1)={vdd * (1 - codebit(code, 2))}
+ v(xd.x2)={vdd * codebit(code, 4)} v(xd.xb2)={vdd * (1 - codebit(code, 4))}
+ v(xd.x3)={vdd * codebit(code, 8)} v(xd.xb3)={vdd * (1 - codebit(code, 8))}
+ v(xd.x4)={vdd * codebit(code, 16)} v(xd.xb4)={vdd * (1 - codebit(code, 16))}
+ v(xd.xs)={vdd * (code < 0 ? 1 : 0)} v(xd.xbs)={vdd * (code < 0 ? 0 : 1)}
