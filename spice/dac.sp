* puctapline weight DAC
.subckt dac vcc vddd gnd w0 w1 w2 w3 w4 s ibd ben benb i1 i2 nz nb

* reference, 8 units under a cascode diode
* unit at gm/ID 6 and 1 um so the 72-unit gate net settles inside 30 ns on 62.5 uA
XMREF ref ref gnd gnd sg13_hv_nmos w=1.35u l=1u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=8
* cascode unit at gm/ID 8 and minimum length. Its diode holds every source drain at the reference V_DS.
XCREF ibd ibd ref gnd sg13_hv_nmos w=0.9u l=0.45u as=0.306p ad=0.306p ps=2.48u pd=2.48u m=8
* pulls the cascode gates down, which cuts every source when the bias is off
XMOFF ibd benb gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fixed sources, 32 units to plus and 1 to minus
XMP sp ref gnd gnd sg13_hv_nmos w=1.35u l=1u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=32
XCP bp ibd sp gnd sg13_hv_nmos w=0.9u l=0.45u as=0.306p ad=0.306p ps=2.48u pd=2.48u m=32
XMM sm ref gnd gnd sg13_hv_nmos w=1.35u l=1u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=1
XCM minus ibd sm gnd sg13_hv_nmos w=0.9u l=0.45u as=0.306p ad=0.306p ps=2.48u pd=2.48u m=1

* steered sources, 2^i units each
XMB0 s0 ref gnd gnd sg13_hv_nmos w=1.35u l=1u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=1
XCB0 b0 ibd s0 gnd sg13_hv_nmos w=0.9u l=0.45u as=0.306p ad=0.306p ps=2.48u pd=2.48u m=1
XMB1 s1 ref gnd gnd sg13_hv_nmos w=1.35u l=1u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=2
XCB1 b1 ibd s1 gnd sg13_hv_nmos w=0.9u l=0.45u as=0.306p ad=0.306p ps=2.48u pd=2.48u m=2
XMB2 s2 ref gnd gnd sg13_hv_nmos w=1.35u l=1u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=4
XCB2 b2 ibd s2 gnd sg13_hv_nmos w=0.9u l=0.45u as=0.306p ad=0.306p ps=2.48u pd=2.48u m=4
XMB3 s3 ref gnd gnd sg13_hv_nmos w=1.35u l=1u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=8
XCB3 b3 ibd s3 gnd sg13_hv_nmos w=0.9u l=0.45u as=0.306p ad=0.306p ps=2.48u pd=2.48u m=8
XMB4 s4 ref gnd gnd sg13_hv_nmos w=1.35u l=1u as=0.459p ad=0.459p ps=3.38u pd=3.38u m=16
XCB4 b4 ibd s4 gnd sg13_hv_nmos w=0.9u l=0.45u as=0.306p ad=0.306p ps=2.48u pd=2.48u m=16

* bit steering, gm/ID 4 at the bit current with 0.5 um minimum
* the always-on switch matches the fixed side to the steered side, so code 0 balances
XSPD plus vcc bp gnd sg13_hv_nmos w=7.8u l=0.45u as=2.652p ad=2.652p ps=16.28u pd=16.28u
XSP0 plus x0 b0 gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSM0 minus xb0 b0 gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP1 plus x1 b1 gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSM1 minus xb1 b1 gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP2 plus x2 b2 gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSM2 minus xb2 b2 gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP3 plus x3 b3 gnd sg13_hv_nmos w=1.95u l=0.45u as=0.663p ad=0.663p ps=4.58u pd=4.58u
XSM3 minus xb3 b3 gnd sg13_hv_nmos w=1.95u l=0.45u as=0.663p ad=0.663p ps=4.58u pd=4.58u
XSP4 plus x4 b4 gnd sg13_hv_nmos w=3.85u l=0.45u as=1.309p ad=1.309p ps=8.38u pd=8.38u
XSM4 minus xb4 b4 gnd sg13_hv_nmos w=3.85u l=0.45u as=1.309p ad=1.309p ps=8.38u pd=8.38u

* sign steering, gm/ID 4 at the full sum
XGP1 i1 xbs plus gnd sg13_hv_nmos w=15.5u l=0.45u as=5.27p ad=5.27p ps=31.68u pd=31.68u
XGM2 i2 xbs minus gnd sg13_hv_nmos w=15.5u l=0.45u as=5.27p ad=5.27p ps=31.68u pd=31.68u
XGP2 i2 xs plus gnd sg13_hv_nmos w=15.5u l=0.45u as=5.27p ad=5.27p ps=31.68u pd=31.68u
XGM1 i1 xs minus gnd sg13_hv_nmos w=15.5u l=0.45u as=5.27p ad=5.27p ps=31.68u pd=31.68u

* power-down trickle
* keeps the diodes on i1 and i2 off zero current, a copy of the bleed reference on nb
XTR1 i1 nb gnd gnd sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTR2 i2 nb gnd gnd sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shifters
* minimum lv inverter. The 0.3/2 um keepers lose to 1.8 um pull-downs at vddd 1.08 V, slow, 0 C.
XLN0 wl0 w0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLP0 wl0 w0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHN0 xb0 w0 gnd gnd sg13_hv_nmos w=1.8u l=0.45u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XHC0 x0 wl0 gnd gnd sg13_hv_nmos w=1.8u l=0.45u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XKP0 x0 xb0 vcc vcc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKC0 xb0 x0 vcc vcc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XLN1 wl1 w1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLP1 wl1 w1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHN1 xb1 w1 gnd gnd sg13_hv_nmos w=1.8u l=0.45u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XHC1 x1 wl1 gnd gnd sg13_hv_nmos w=1.8u l=0.45u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XKP1 x1 xb1 vcc vcc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKC1 xb1 x1 vcc vcc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XLN2 wl2 w2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLP2 wl2 w2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHN2 xb2 w2 gnd gnd sg13_hv_nmos w=1.8u l=0.45u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XHC2 x2 wl2 gnd gnd sg13_hv_nmos w=1.8u l=0.45u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XKP2 x2 xb2 vcc vcc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKC2 xb2 x2 vcc vcc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XLN3 wl3 w3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLP3 wl3 w3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHN3 xb3 w3 gnd gnd sg13_hv_nmos w=1.8u l=0.45u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XHC3 x3 wl3 gnd gnd sg13_hv_nmos w=1.8u l=0.45u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XKP3 x3 xb3 vcc vcc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKC3 xb3 x3 vcc vcc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XLN4 wl4 w4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLP4 wl4 w4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHN4 xb4 w4 gnd gnd sg13_hv_nmos w=1.8u l=0.45u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XHC4 x4 wl4 gnd gnd sg13_hv_nmos w=1.8u l=0.45u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XKP4 x4 xb4 vcc vcc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKC4 xb4 x4 vcc vcc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

XLNs wls s gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLPs wls s vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XHNs xbs s gnd gnd sg13_hv_nmos w=1.8u l=0.45u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XHCs xs wls gnd gnd sg13_hv_nmos w=1.8u l=0.45u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XKPs xs xbs vcc vcc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKCs xbs xs vcc vcc sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* nonzero flag, a NAND of the bit complements
* minimum sizes, the gilbert zero switch gate is its only load
XZP0 nz xb0 vcc vcc sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XZP1 nz xb1 vcc vcc sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XZP2 nz xb2 vcc vcc sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XZP3 nz xb3 vcc vcc sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XZP4 nz xb4 vcc vcc sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XZN0 nz xb0 z1 gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XZN1 z1 xb1 z2 gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XZN2 z2 xb2 z3 gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XZN3 z3 xb3 z4 gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XZN4 z4 xb4 gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends dac
