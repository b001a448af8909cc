* puctapline macro
* Input ladder taps feed the followers; the output ladder runs the other way, so tap k reaches
* out_p/out_n k x 50 ps after tap 0. MIM sides and termination lengths are the parameters of
* ladder_sizes.sp, which make size writes from the pin loads of the extracted gilbert.
* tap probes in, unless a bench sets tap_probes=0 after this file
.param tap_probes=1

.subckt filter in_p in_n out_p out_n vti iref bias_en tap_en bias_ok
+ w0_0 w0_1 w0_2 w0_3 w0_4 w1_0 w1_1 w1_2 w1_3 w1_4 w2_0 w2_1 w2_2 w2_3 w2_4 w3_0 w3_1 w3_2 w3_3 w3_4
+ s0 s1 s2 s3 vcc vddd gnd

* input ladder, terminated to vti at tap 3
Xin in_p in_n a0p a0n a1p a1n a2p a2n a3p a3n gnd ladder
+ sport={in_sport} sfirst={in_sfirst} smid={in_smid} slast={in_slast} stap={in_stap} stap3={in_stap3}
Xinend a3p a3n vti gnd termination length={in_term_l}

* output ladder, terminated to vcc one section past tap 3
* The quad collectors (252 fF a side at slow, extracted) overfill each output tap node, so its excess comes
* off the neighbouring mid nodes. Tap 3's whole excess comes off m3, so that the end node past it
* keeps its own half-section MIM.
* With tap_probes=0 the ladder's tap nodes are the tap outputs themselves (see the probes below).
.if (tap_probes == 1)
Xout out_p out_n b0p b0n b1p b1n b2p b2n b3p b3n gnd ladder
+ sport={out_sport} sfirst={out_sfirst} smid={out_smid} slast={out_slast} stap={out_stap} stap3={out_stap3}
Xoutsection b3p b3n b4p b4n gnd ladder_end send={out_send}
.else
Xout out_p out_n c0p c0n c1p c1n c2p c2n c3p c3n gnd ladder
+ sport={out_sport} sfirst={out_sfirst} smid={out_smid} slast={out_slast} stap={out_stap} stap3={out_stap3}
Xoutsection c3p c3n b4p b4n gnd ladder_end send={out_send}
.endif
Xoutend b4p b4n vcc gnd termination length={out_term_l}

* bias
Xbias vcc vddd gnd iref bias_en tap_en bias_ok vti vec ben benb ten tenb
+ ibt0 ibt1 ibt2 ibt3 ibd0 ibd1 ibd2 ibd3 nb bias

* taps, with 0 V probes between each tap output and its ladder node
* A bench that reads no tap current sets tap_probes=0 to leave the probes out. Each probe's current
* must converge to 0.1% of the tap current, and at steps under a picosecond the capacitance on its
* nodes turns a few microvolts into that much, which stalled the filter bench's transient.
Xg0 vcc vec gnd a0p a0n c0p c0n i1_0 i2_0 nz0 ibt0 ten tenb nb gilbert
Xd0 vcc vddd gnd w0_0 w0_1 w0_2 w0_3 w0_4 s0 ibd0 ben benb i1_0 i2_0 nz0 nb dac
.if (tap_probes == 1)
Vtap0p b0p c0p 0
Vtap0n b0n c0n 0
.endif

Xg1 vcc vec gnd a1p a1n c1p c1n i1_1 i2_1 nz1 ibt1 ten tenb nb gilbert
Xd1 vcc vddd gnd w1_0 w1_1 w1_2 w1_3 w1_4 s1 ibd1 ben benb i1_1 i2_1 nz1 nb dac
.if (tap_probes == 1)
Vtap1p b1p c1p 0
Vtap1n b1n c1n 0
.endif

Xg2 vcc vec gnd a2p a2n c2p c2n i1_2 i2_2 nz2 ibt2 ten tenb nb gilbert
Xd2 vcc vddd gnd w2_0 w2_1 w2_2 w2_3 w2_4 s2 ibd2 ben benb i1_2 i2_2 nz2 nb dac
.if (tap_probes == 1)
Vtap2p b2p c2p 0
Vtap2n b2n c2n 0
.endif

Xg3 vcc vec gnd a3p a3n c3p c3n i1_3 i2_3 nz3 ibt3 ten tenb nb gilbert
Xd3 vcc vddd gnd w3_0 w3_1 w3_2 w3_3 w3_4 s3 ibd3 ben benb i1_3 i2_3 nz3 nb dac
.if (tap_probes == 1)
Vtap3p b3p c3p 0
Vtap3n b3n c3n 0
.endif
.ends filter
