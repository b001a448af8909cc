* gilbert tap cell
.subckt gilbert vcc vec gnd inp inn outp outn i1 i2 nz ibt ten tenb nb

* input followers, each two Nx = 1 units as drawn
* Two emitters keep V_BE 0.1 V under one at 1 mA, so the follower V_CE stays under 1.5 V at 0 C
XQFP1 vec inp fp gnd npn13G2 Nx=1
XQFP2 vec inp fp gnd npn13G2 Nx=1
XQFN1 vec inn fn gnd npn13G2 Nx=1
XQFN2 vec inn fn gnd npn13G2 Nx=1

* degenerated pair, each side two Nx = 1 units as drawn
* Two emitters carry the 4.7 mA crest at 400 mVppd inside the kit's 3 mA per emitter
XQPP1 ea fp ep gnd npn13G2 Nx=1
XQPP2 ea fp ep gnd npn13G2 Nx=1
XQPN1 eb fn en gnd npn13G2 Nx=1
XQPN2 eb fn en gnd npn13G2 Nx=1
* 120 ohm holds the signal crest under half of the 3 mA tail; sw_et=1 gives the resistor's
* thermal node a path, without which the macro's operating point came out singular
XRE ep en gnd rppd w=4u l=1.58u sw_et=1

* steering quad, 32 separate units so their area errors average
XQ01 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ02 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ03 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ04 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ05 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ06 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ07 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ08 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ09 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ10 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ11 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ12 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ13 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ14 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ15 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ16 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ17 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ18 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ19 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ20 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ21 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ22 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ23 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ24 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ25 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ26 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ27 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ28 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ29 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ30 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ31 outp outn i1 i2 ea eb gnd gilbert_quad_unit
XQ32 outp outn i1 i2 ea eb gnd gilbert_quad_unit

* predistortion diodes, 32 separate units a side
* 32 rather than 16 units lift the quad bases by 18 mV: the quad's widest V_CE comes at release,
* before the output line has dropped, and was 1.505 V at slow and 3.465 V with 16 units
XD01 vcc d1 d2 gnd gilbert_diode_unit
XD02 vcc d1 d2 gnd gilbert_diode_unit
XD03 vcc d1 d2 gnd gilbert_diode_unit
XD04 vcc d1 d2 gnd gilbert_diode_unit
XD05 vcc d1 d2 gnd gilbert_diode_unit
XD06 vcc d1 d2 gnd gilbert_diode_unit
XD07 vcc d1 d2 gnd gilbert_diode_unit
XD08 vcc d1 d2 gnd gilbert_diode_unit
XD09 vcc d1 d2 gnd gilbert_diode_unit
XD10 vcc d1 d2 gnd gilbert_diode_unit
XD11 vcc d1 d2 gnd gilbert_diode_unit
XD12 vcc d1 d2 gnd gilbert_diode_unit
XD13 vcc d1 d2 gnd gilbert_diode_unit
XD14 vcc d1 d2 gnd gilbert_diode_unit
XD15 vcc d1 d2 gnd gilbert_diode_unit
XD16 vcc d1 d2 gnd gilbert_diode_unit
XD17 vcc d1 d2 gnd gilbert_diode_unit
XD18 vcc d1 d2 gnd gilbert_diode_unit
XD19 vcc d1 d2 gnd gilbert_diode_unit
XD20 vcc d1 d2 gnd gilbert_diode_unit
XD21 vcc d1 d2 gnd gilbert_diode_unit
XD22 vcc d1 d2 gnd gilbert_diode_unit
XD23 vcc d1 d2 gnd gilbert_diode_unit
XD24 vcc d1 d2 gnd gilbert_diode_unit
XD25 vcc d1 d2 gnd gilbert_diode_unit
XD26 vcc d1 d2 gnd gilbert_diode_unit
XD27 vcc d1 d2 gnd gilbert_diode_unit
XD28 vcc d1 d2 gnd gilbert_diode_unit
XD29 vcc d1 d2 gnd gilbert_diode_unit
XD30 vcc d1 d2 gnd gilbert_diode_unit
XD31 vcc d1 d2 gnd gilbert_diode_unit
XD32 vcc d1 d2 gnd gilbert_diode_unit
* 12.6 ohm in series offsets the quad's own ohmic resistance, which would make small weights low
XRD1 d1 i1 gnd rppd w=20u l=0.7u sw_et=1 $ 12.6 ohm; a 2 um rsil ran past its jmax at 0.5 mA
XRD2 d2 i2 gnd rppd w=20u l=0.7u sw_et=1 $ 12.6 ohm

* zero switch and base capacitor
* PMOS because the bases sit 0.75 V under vcc; 200 um gives about 38 ohm against 228 ohm of diodes
XMZ i1 nz i2 vcc sg13_hv_pmos w=200u l=0.45u ng=10 as=44p ad=38p ps=244.4u pd=203.8u
* 258 fF across the bases settles the weight to 1% in 4 ns at code 31; two halves with their
* plates swapped load i1 and i2 alike
XCB1 i1 i2 cap_cmim w=9.33u l=9.33u
XCB2 i2 i1 cap_cmim w=9.33u l=9.33u

* tap enable
* The reference diode keeps its 100 uA whatever ten is, so the bias block never sees the switch.
XMR ibt ibt gnd gnd sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMON ibt ten gate gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 10 um empties the tail gates in about 2 ns at power-down entry, before the quad emitters
* rise with the DAC off; with 1 um the pair reached 1.458 V there at slow and 3.465 V
XMOFF gate tenb gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* tail and follower sinks
* 100 uA units at gm/ID 8 (slow) stay saturated at the 0.33 V trough of the pair emitters
XMTP ep gate gnd gnd sg13_hv_nmos w=10.9u l=0.45u ng=2 m=30 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMTN en gate gnd gnd sg13_hv_nmos w=10.9u l=0.45u ng=2 m=30 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMFP fp gate gnd gnd sg13_hv_nmos w=10.9u l=0.45u ng=2 m=10 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMFN fn gate gnd gnd sg13_hv_nmos w=10.9u l=0.45u ng=2 m=10 as=3.706p ad=2.071p ps=23.16u pd=11.66u

* power-down bleed
* A self-heating npn13G2 at zero current stalls the simulator, so each HBT branch keeps a copy of
* the bias block's bleed reference on nb in every state, about 50 nA whatever the MOS corner.
XMBFP fp nb gnd gnd sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBFN fn nb gnd gnd sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBEP ep nb gnd gnd sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBEN en nb gnd gnd sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends gilbert

.subckt gilbert_quad_unit outp outn i1 i2 ea eb gnd
XQA1 outp i1 ea gnd npn13G2 Nx=1
XQA2 outn i2 ea gnd npn13G2 Nx=1
XQB1 outn i1 eb gnd npn13G2 Nx=1
XQB2 outp i2 eb gnd npn13G2 Nx=1
.ends gilbert_quad_unit

.subckt gilbert_diode_unit vcc i1 i2 gnd
XD1 vcc vcc i1 gnd npn13G2 Nx=1
XD2 vcc vcc i2 gnd npn13G2 Nx=1
.ends gilbert_diode_unit
