* dac under test
* One dac loaded by the diode sides of its tap and fed by the schematic bias block. The deck
* defines bias_en_src and tap_en_src (1.2 V logic) and the parameter code (signed weight code).
.include $ROOT/spice/bias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies and the 100 uA reference, a Norton source of 1 Mohm
Vcc vcc 0 {vdd}
Vdd vddd 0 {vddd}
Iref 0 iref 100u
Rref iref 0 1meg

* enables through the kit's inverters on vddd
Xbe1 bias_en_b bias_en_src vddd 0 sg13g2_inv_1
Xbe2 bias_en bias_en_b vddd 0 sg13g2_inv_4
Xte1 tap_en_b tap_en_src vddd 0 sg13g2_inv_1
Xte2 tap_en tap_en_b vddd 0 sg13g2_inv_4

Xbias vcc vddd 0 iref bias_en tap_en bias_ok vti vec ben benb ten tenb
+ ibt0 ibt1 ibt2 ibt3 ibd0 ibd1 ibd2 ibd3 nb bias

* the other three DAC references and the four tap references see their own diodes
XMD1 ibd1 ibd1 0 0 sg13_hv_nmos w=1.35u l=1u m=8 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMD2 ibd2 ibd2 0 0 sg13_hv_nmos w=1.35u l=1u m=8 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMD3 ibd3 ibd3 0 0 sg13_hv_nmos w=1.35u l=1u m=8 as=0.459p ad=0.459p ps=3.38u pd=3.38u
XMT0 ibt0 ibt0 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMT1 ibt1 ibt1 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMT2 ibt2 ibt2 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMT3 ibt3 ibt3 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u

* weight pins from the signed code
.func bit(weight) {floor(abs(code) / weight) - 2 * floor(abs(code) / (2 * weight))}
Vw0 w0 0 {vddd * bit(1)}
Vw1 w1 0 {vddd * bit(2)}
Vw2 w2 0 {vddd * bit(4)}
Vw3 w3 0 {vddd * bit(8)}
Vw4 w4 0 {vddd * bit(16)}
Vs s 0 {code < 0 ? vddd : 0}

Xdut vcc vddd 0 w0 w1 w2 w3 w4 s ibd0 ben benb dac1 dac2 nz nb dac
Vprobe1 i1 dac1 0
Vprobe2 i2 dac2 0

* the tap's diode sides: 32 separate units each, 12.6 ohm, zero switch and base capacitor
.subckt diodes vcc i1 i2
XD1 vcc vcc i1 0 npn13G2 Nx=1
XD2 vcc vcc i2 0 npn13G2 Nx=1
.ends diodes
XD01 vcc d1 d2 diodes
XD02 vcc d1 d2 diodes
XD03 vcc d1 d2 diodes
XD04 vcc d1 d2 diodes
XD05 vcc d1 d2 diodes
XD06 vcc d1 d2 diodes
XD07 vcc d1 d2 diodes
XD08 vcc d1 d2 diodes
XD09 vcc d1 d2 diodes
XD10 vcc d1 d2 diodes
XD11 vcc d1 d2 diodes
XD12 vcc d1 d2 diodes
XD13 vcc d1 d2 diodes
XD14 vcc d1 d2 diodes
XD15 vcc d1 d2 diodes
XD16 vcc d1 d2 diodes
XD17 vcc d1 d2 diodes
XD18 vcc d1 d2 diodes
XD19 vcc d1 d2 diodes
XD20 vcc d1 d2 diodes
XD21 vcc d1 d2 diodes
XD22 vcc d1 d2 diodes
XD23 vcc d1 d2 diodes
XD24 vcc d1 d2 diodes
XD25 vcc d1 d2 diodes
XD26 vcc d1 d2 diodes
XD27 vcc d1 d2 diodes
XD28 vcc d1 d2 diodes
XD29 vcc d1 d2 diodes
XD30 vcc d1 d2 diodes
XD31 vcc d1 d2 diodes
XD32 vcc d1 d2 diodes
XRD1 d1 i1 0 rppd w=20u l=0.7u sw_et=1
XRD2 d2 i2 0 rppd w=20u l=0.7u sw_et=1
XMZ i1 nz i2 vcc sg13_hv_pmos w=200u l=0.45u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
XCB i1 i2 cap_cmim w=13.2u l=13.2u
