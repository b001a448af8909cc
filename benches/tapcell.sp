tapcell bench
* One gilbert with its DAC on node 0 of each ladder: tap node voltage to tap output current at
* codes +-31 and +-8, as the macro's tap bench reads each tap alone, and the port-to-port transfer
* at those codes and at code 0.
.include $ROOT/spice/ladder.sp
.include $ROOT/spice/ladder_sizes.sp
.include $ROOT/spice/dac.sp
.include $ROOT/spice/bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param code=31

* supplies, and the 100 uA reference as a Norton source of 1 Mohm
Vcc vcc 0 {vdd}
Vdd vddd 0 {vddd}
Iref 0 iref 100u
Rref iref 0 1meg

* enables held high through the kit's inverters on vddd
Vbias_en bias_en_src 0 {vddd}
Vtap_en tap_en_src 0 {vddd}
Xbe1 bias_en_b bias_en_src vddd 0 sg13g2_inv_1
Xbe2 bias_en bias_en_b vddd 0 sg13g2_inv_4
Xte1 tap_en_b tap_en_src vddd 0 sg13g2_inv_1
Xte2 tap_en tap_en_b vddd 0 sg13g2_inv_4
Xbias vcc vddd 0 iref bias_en tap_en bias_ok vti vec ben benb ten tenb
+ ibt0 ibt1 ibt2 ibt3 ibd0 ibd1 ibd2 ibd3 nb bias

* follower current of the three absent taps
* vec hangs from vcc through 75 ohm and sits 0.6 V under it only with all four taps' 2 mA of
* follower current, so each absent tap's reference drives the same 20 sink units onto vec.
XMR1 ibt1 ibt1 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMF1 vec ibt1 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 m=20 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMR2 ibt2 ibt2 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMF2 vec ibt2 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 m=20 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMR3 ibt3 ibt3 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMF3 vec ibt3 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 m=20 as=3.706p ad=2.071p ps=23.16u pd=11.66u

* ladders with the macro's MIM sides and terminations
Xin in_p in_n a0p a0n a1p a1n a2p a2n a3p a3n 0 ladder
+ sport={in_sport} sfirst={in_sfirst} smid={in_smid} slast={in_slast} stap={in_stap} stap3={in_stap3}
Xinend a3p a3n vti 0 termination length={in_term_l}
Xout out_p out_n b0p b0n b1p b1n b2p b2n b3p b3n 0 ladder
+ sport={out_sport} sfirst={out_sfirst} smid={out_smid} slast={out_slast} stap={out_stap} stap3={out_stap3}
Xoutsection b3p b3n b4p b4n 0 ladder_end send={out_send}
Xoutend b4p b4n vcc 0 termination length={out_term_l}

* output load of the three absent taps
* A drawn tap loads each output node with about 252 fF per side (AC of the extracted cell at
* slow), for which the output ladder keeps only a 2 um MIM; without it the line beyond tap 0 rang
* and read 16.6 GHz at fast. The few fF of each absent follower on the input ladder are left out.
XCb1p b1p 0 cap_cmim w=12.9u l=12.9u
XCb1n b1n 0 cap_cmim w=12.9u l=12.9u
XCb2p b2p 0 cap_cmim w=12.9u l=12.9u
XCb2n b2n 0 cap_cmim w=12.9u l=12.9u
XCb3p b3p 0 cap_cmim w=12.9u l=12.9u
XCb3n b3n 0 cap_cmim w=12.9u l=12.9u

* tap with its DAC, and 0 V probes between its outputs and the output ladder
Xg vcc vec 0 a0p a0n c0p c0n i1 i2 nz ibt0 ten tenb nb gilbert
Xd vcc vddd 0 w0 w1 w2 w3 w4 s ibd0 ben benb i1 i2 nz nb dac
Vtapp b0p c0p 0
Vtapn b0n c0n 0

* weight pins, magnitude bits LSB first and a sign bit
.func codebit(code, weight) {floor(abs(code) / weight) - 2 * floor(abs(code) / (2 * weight))}
Vw0 w0 0 {vddd * codebit(code, 1)}
Vw1 w1 0 {vddd * codebit(code, 2)}
Vw2 w2 0 {vddd * codebit(code, 4)}
Vw3 w3 0 {vddd * codebit(code, 8)}
Vw4 w4 0 {vddd * codebit(code, 16)}
Vs s 0 {vddd * (code < 0 ? 1 : 0)}

* line driver and receiver, 50 ohm per side
Vsig sig 0 dc 0 ac 1
Edrvp drv_p vti sig 0 0.5
Edrvn drv_n vti sig 0 -0.5
Rdrvp drv_p in_p 50
Rdrvn drv_n in_n 50
Rloadp out_p vcc 50
Rloadn out_n vcc 50
Cloadp out_p 0 50f
Cloadn out_n 0 50f

* starting guesses at the follower and pair emitters only
* Guesses at the quad emitters or bases as well left codes +-31 at slow_hot, and code 0 at fast
* with the degeneration slip, without an operating point.
.nodeset v(vti)={vdd - 0.75} v(vec)={vdd - 0.6} v(in_p)={vdd - 0.8} v(in_n)={vdd - 0.8}
+ v(out_p)={vdd - 0.3} v(out_n)={vdd - 0.3} v(c0p)={vdd - 0.3} v(c0n)={vdd - 0.3}
.nodeset v(xg.fp)={vdd - 1.65} v(xg.fn)={vdd - 1.65} v(xg.ep)={vdd - 2.5} v(xg.en)={vdd - 2.5}

* gmin 1e-11 in steps of 100 and a 10 pS shunt on every node (rshunt=1e11). With the default gmin
* steps of 10, the slipped cell of the degeneration fault found no operating point at fast; with
* the macro benches' 1 nS shunt the cell itself failed at slow. This setting solved both cells at
* every corner (each corner's deck run alone).
.option klu gmin=1e-11 gminfactor=100 rshunt=1e11
.save v(a0p) v(a0n) i(vtapp) i(vtapn) v(in_p) v(in_n) v(out_p) v(out_n)
.control
* Each point's plot name is checked against the last one, because a failed operating point leaves
* the previous plot current; the transient fallback is off, and set again after each reset.
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set appendwrite
compose codes values 31 (-31) 8 (-8) 0
let point = 0
set previous = "$curplot"
while point < length(codes)
  let value = codes[point]
  alterparam code = $&value
  reset
  optran 1 1 1 0 1n 0
  ac dec 40 100meg 100g
  strcmp same "$curplot" "$previous"
  if $same = 0
    echo "tapcell bench: code $&value gave no operating point; nothing written"
    let point = point + 1
    continue
  end
  set previous = "$curplot"
  let weight = 0 * frequency + value
  let tap = (i(vtapp) - i(vtapn)) / (v(a0p) - v(a0n))
  let port = (v(out_p) - v(out_n)) / (v(in_p) - v(in_n))
  wrdata tapcell.dat weight tap port
  let point = point + 1
end
.endc
.end
