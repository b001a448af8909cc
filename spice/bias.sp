* puctapline bias
.subckt bias vcc vddd gnd iref bias_en tap_en bias_ok vti vec ben benb ten tenb ibt0 ibt1 ibt2 ibt3 ibd0 ibd1 ibd2 ibd3 nb

* reference diodes, always on
XMNREF nref nref gnd gnd sg13_hv_nmos w=10u l=1u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 100 uA at gm/ID 10
XMNREFC iref iref nref gnd sg13_hv_nmos w=10u l=1u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ cascode level for the sinks
Cnref nref gnd 30f $ wire load, mirror gate bus

* pmos reference branch
XMNS1 ns1 nref gnd gnd sg13_hv_nmos w=10u l=1u m=12 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 200 uA, twice the reference
XMNC1 nc1 iref ns1 gnd sg13_hv_nmos w=10u l=1u m=12 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ holds the sink at the diode's drain voltage
XMNE1 pg ben nc1 gnd sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ enable switch, 0.1 V drop
XMPR pr pg vcc vcc sg13_hv_pmos w=8.5u l=1u m=16 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ 16 units of 12.5 uA
XMPRC pg pcas pr vcc sg13_hv_pmos w=7.9u l=0.5u m=16 as=2.686p ad=2.686p ps=16.48u pd=16.48u $ wide-swing cascode
XMPOFF1 pg ben vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the mirror off in power-down
Cpg pg gnd 60f $ wire load, gate bus to eight outputs

* cascode bias
XMNS2 ns2 nref gnd gnd sg13_hv_nmos w=10u l=1u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 50 uA
XMNC2 nc2 iref ns2 gnd sg13_hv_nmos w=10u l=1u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ matches the reference sink
XMNE2 pcas ben nc2 gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ enable switch
XMPCB pcas pcas vcc vcc sg13_hv_pmos w=6.1u l=1u as=2.074p ad=2.074p ps=12.88u pd=12.88u $ Vsg one overdrive above the mirror
Cpcas pcas gnd 60f $ wire load, cascode gate bus

* 100 uA tap references
XMPIBT0 ibts0 pg vcc vcc sg13_hv_pmos w=8.5u l=1u m=8 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ 8 units
XMPIBTC0 ibt0 pcas ibts0 vcc sg13_hv_pmos w=7.9u l=0.5u m=8 as=2.686p ad=2.686p ps=16.48u pd=16.48u $ output cascode
Cibt0 ibt0 gnd 100f $ wire load, route to tap 0
XMPIBT1 ibts1 pg vcc vcc sg13_hv_pmos w=8.5u l=1u m=8 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ 8 units
XMPIBTC1 ibt1 pcas ibts1 vcc sg13_hv_pmos w=7.9u l=0.5u m=8 as=2.686p ad=2.686p ps=16.48u pd=16.48u $ output cascode
Cibt1 ibt1 gnd 100f $ wire load, route to tap 1
XMPIBT2 ibts2 pg vcc vcc sg13_hv_pmos w=8.5u l=1u m=8 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ 8 units
XMPIBTC2 ibt2 pcas ibts2 vcc sg13_hv_pmos w=7.9u l=0.5u m=8 as=2.686p ad=2.686p ps=16.48u pd=16.48u $ output cascode
Cibt2 ibt2 gnd 100f $ wire load, route to tap 2
XMPIBT3 ibts3 pg vcc vcc sg13_hv_pmos w=8.5u l=1u m=8 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ 8 units
XMPIBTC3 ibt3 pcas ibts3 vcc sg13_hv_pmos w=7.9u l=0.5u m=8 as=2.686p ad=2.686p ps=16.48u pd=16.48u $ output cascode
Cibt3 ibt3 gnd 100f $ wire load, route to tap 3

* 62.5 uA DAC references
XMPIBD0 ibds0 pg vcc vcc sg13_hv_pmos w=8.5u l=1u m=5 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ 5 units
XMPIBDC0 ibd0 pcas ibds0 vcc sg13_hv_pmos w=7.9u l=0.5u m=5 as=2.686p ad=2.686p ps=16.48u pd=16.48u $ output cascode
Cibd0 ibd0 gnd 100f $ wire load, route to tap 0
XMPIBD1 ibds1 pg vcc vcc sg13_hv_pmos w=8.5u l=1u m=5 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ 5 units
XMPIBDC1 ibd1 pcas ibds1 vcc sg13_hv_pmos w=7.9u l=0.5u m=5 as=2.686p ad=2.686p ps=16.48u pd=16.48u $ output cascode
Cibd1 ibd1 gnd 100f $ wire load, route to tap 1
XMPIBD2 ibds2 pg vcc vcc sg13_hv_pmos w=8.5u l=1u m=5 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ 5 units
XMPIBDC2 ibd2 pcas ibds2 vcc sg13_hv_pmos w=7.9u l=0.5u m=5 as=2.686p ad=2.686p ps=16.48u pd=16.48u $ output cascode
Cibd2 ibd2 gnd 100f $ wire load, route to tap 2
XMPIBD3 ibds3 pg vcc vcc sg13_hv_pmos w=8.5u l=1u m=5 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ 5 units
XMPIBDC3 ibd3 pcas ibds3 vcc sg13_hv_pmos w=7.9u l=0.5u m=5 as=2.686p ad=2.686p ps=16.48u pd=16.48u $ output cascode
Cibd3 ibd3 gnd 100f $ wire load, route to tap 3

* vti, 0.15 V under vec, pulled down with tap enable
* Hang vti from vec rather than vcc: the follower V_CE is then vec - vti plus one V_BE at any
* moment, also while vec and vti move at release and at power-down entry.
XMPV nvs pg vcc vcc sg13_hv_pmos w=8.5u l=1u m=8 as=2.89p ad=2.89p ps=17.68u pd=17.68u $ 100 uA copy
XMPVC nvc pcas nvs vcc sg13_hv_pmos w=7.9u l=0.5u m=8 as=2.686p ad=2.686p ps=16.48u pd=16.48u $ output cascode
XMNV nv nv gnd gnd sg13_hv_nmos w=10u l=1u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ own diodes keep the enable kick off nref
XMNVC nvc nvc nv gnd sg13_hv_nmos w=10u l=1u m=6 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ cascode level
XMNS3 ns3 nv gnd gnd sg13_hv_nmos w=10u l=1u m=30 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 500 uA into the vti resistor
XMNC3 nc3 nvc ns3 gnd sg13_hv_nmos w=10u l=1u m=30 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ sets the ratio at any vti
XMNE3 vti sink_gate nc3 gnd sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ enable switch, on and off with XMPVTI
XMPVTI vtis vec_gate vec vcc sg13_hv_pmos w=20u l=0.45u m=20 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 20 ohm at typical; opens with the taps, so that vti does not rise to vec
XRVTI vtis vti vcc rppd w=4u l=3.9u sw_et=1 $ 270 ohm, 288 with the switch: 0.15 V with 500 uA plus base current
XCVTI vti vec cap_cmim w=82u l=82u $ decoupling, vti follows vec's steps

* vec, vcc - 0.72 V with the follower current
* The switches open with tenb, so that vec and vti stay at their operating levels instead of
* rising to vcc; the 75 ohm is the switch and the resistor together.
XMPVEC vecs vec_gate vcc vcc sg13_hv_pmos w=20u l=0.45u m=60 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 4.5 ohm at typical, 3.8 to 6.5 over the corners
XRVEC vecs vec vcc rppd w=40u l=10.4u sw_et=1 $ 69.5 ohm, 9.5 mA
* At release the switches close some 20 ns before the tails draw their current, and vec charges
* towards vcc at the switch current over this capacitance while an AC-coupled line side stays
* where vti was held, so the followers' V_CE grows with vec's rise. 120 pF holds that rise to
* about 0.24 V and a follower to 1.47 V (400 mVppd at 1 GHz, slow, 3.465 V); more capacitance
* slows vec's settling and raises the gain error at ready (0.25% at slow_hot).
XCVEC vcc vec cap_cmim w=283u l=283u $ 120 pF, holds vec while the switches change state
Cvecs vecs gnd 100f $ wire load, switch to resistor

* switch gates from the tap enable latch, closing slowly at release
* The followers draw their current some 5 ns after tenb falls; switches that closed with tenb took
* vec to vcc first (1.58 V across the followers with the AC-coupled driver, slow corner). The weak
* pull-down closes the switches slowly. The pull-up shares tenb's gate, so that the
* switches open with tenb at power-down entry.
XMDsP2 vec_gate ltb vcc vcc sg13_hv_pmos w=48u l=0.45u as=16.32p ad=16.32p ps=96.68u pd=96.68u $ opens the switches fast
XMDsN2 vec_gate ltb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, closes them slowly
XMDsP3 sink_gate vec_gate vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vti sink follows the switches
XMDsN3 sink_gate vec_gate gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vti sink follows the switches

* vti and vec replica, on in every state
* A 2 uA copy of the reference through rppd scaled from XRVEC and XRVTI gives both levels; the
* ties hold vti and vec there while the taps are off, so an AC-coupled line side sees no step at
* release. The follower current moves 4.5% against the reference over the corners, so the
* lengths centre the replica between slow_hot and fast, within 31 mV of vec at every corner.
* The copy is eight reference units in series, because a single narrow device ran 50% high.
* Every rppd here sits in a well tied to vcc, within 1 V of its body. The replica's 20 pF takes up
* most of the charge that reaches vec at power-down entry.
XRRVEC vcc vecr vcc rppd w=0.5u l=698u sw_et=1 $ 355 kohm at typical
XRRVTI vecr vtir vcc rppd w=0.5u l=144.5u sw_et=1 $ 73.5 kohm at typical
XMNRC vtir iref nrs gnd sg13_hv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ cascode at the reference diode's drain level
XMNRS1 nrs nref nrs1 gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ reference unit, 1 of 8 in series
XMNRS2 nrs1 nref nrs2 gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ reference unit
XMNRS3 nrs2 nref nrs3 gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ reference unit
XMNRS4 nrs3 nref nrs4 gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ reference unit
XMNRS5 nrs4 nref nrs5 gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ reference unit
XMNRS6 nrs5 nref nrs6 gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ reference unit
XMNRS7 nrs6 nref nrs7 gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ reference unit
XMNRS8 nrs7 nref gnd gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ reference unit
XCVECR vcc vecr cap_cmim w=115u l=115u $ 20 pF
XCVTIR vtir vecr cap_cmim w=82u l=82u $ 10 pF, as vti to vec
XMPTIE vti ten vtir vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds vti while the taps are off
XMPTEC vec ten vecr vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds vec while the taps are off

* bleed reference, on in every state
* 1.1 to 2.7 uA from rhigh into 40 units sets 29 to 69 nA in each of the 24 bleed units of the
* four taps. Each rhigh segment sits in a well tied to its upper end, under a 1 V drop.
XRNB1 vcc nb1 vcc rhigh w=0.5u l=166.7u sw_et=1
XRNB2 nb1 nb2 nb1 rhigh w=0.5u l=166.7u sw_et=1
XRNB3 nb2 nb nb2 rhigh w=0.5u l=166.7u sw_et=1
XMNB nb nb gnd gnd sg13_hv_nmos w=1u l=10u m=40 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cnb nb gnd 200f $ wire load, bleed bus to four taps

* level shifter bias_en
XMLIbP lbn bias_en vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u $ complement on vddd
XMLIbN lbn bias_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.12p ad=0.12p ps=1.48u pd=1.48u $ complement on vddd
XMLNb1 lba bias_en gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ overrides the latch at 1.08 V
XMLNb2 lbb lbn gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ overrides the latch at 1.08 V
XMLPb1 lba lbb vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
XMLPb2 lbb lba vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
XMDbP1 ben lba vcc vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ drives the enable bus
XMDbN1 ben lba gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the enable bus
XMDbP2 benb lbb vcc vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ drives the enable bus
XMDbN2 benb lbb gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the enable bus
Cben ben gnd 200f $ wire load, enable bus to four taps
Cbenb benb gnd 200f $ wire load, enable bus to four taps

* level shifter tap_en
XMLItP ltn tap_en vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u $ complement on vddd
XMLItN ltn tap_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.12p ad=0.12p ps=1.48u pd=1.48u $ complement on vddd
XMLNt1 lta tap_en gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ overrides the latch at 1.08 V
XMLNt2 ltb ltn gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ overrides the latch at 1.08 V
XMLPt1 lta ltb vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
XMLPt2 ltb lta vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak latch
XMDtP1 ten lta vcc vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ drives the enable bus
XMDtN1 ten lta gnd gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the enable bus
Cten ten gnd 200f $ wire load, enable bus to four taps
XMDtP2 tenb ltb vcc vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ drives the enable bus
XMDtN2 tenb ltb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak, so that the tails turn on over some nanoseconds
Ctenb tenb gnd 200f $ wire load, enable bus to four taps

* supply detector divider
* The upper resistors sit in wells tied to vcc and dc, so that no body is more than 1.5 V from its bulk.
* RDA centres the rising trip between the taps' headroom at the slow corner (their gains at
* 400 mVppd reach 1% of final near 3.03 V there) and the 3.135 V minimum supply: 3.046 to 3.119 V
* over 20 samples at slow.
* rhigh matches to 5% over the square root of its area in um2, so the divider is 1 um wide.
XRDH vcc dh vcc rhigh w=1u l=12.6u sw_et=1 $ hysteresis step
XRDA dh dc vcc rhigh w=1u l=392u sw_et=1 $ sets the threshold with RDM and RDB
XRDM dc db dc rhigh w=1u l=368u sw_et=1 $ cascode gate level
XRDB db gnd gnd rhigh w=1u l=368u sw_et=1 $ comparator input at the trip
XMPHY dh zb vcc vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ shorts the hysteresis step once ok, on resistance well under the step

* comparator, 64 and 8 separate units in a common centroid
* Each npn13G2 instance draws its own 10% area error, so only separate units average it; one
* Nx = 8 device gave about 83 mV of trip spread at vcc, and 32 and 4 units 26 mV (1 sigma, slow).
* Each eighth holds eight Q1 units around one Q2 unit, and the eighths sit about the array's
* centre.
Xcq1 k1 k2 db qe1 qe gnd bias_comparator_group
Xcq2 k1 k2 db qe1 qe gnd bias_comparator_group
Xcq3 k1 k2 db qe1 qe gnd bias_comparator_group
Xcq4 k1 k2 db qe1 qe gnd bias_comparator_group
Xcq5 k1 k2 db qe1 qe gnd bias_comparator_group
Xcq6 k1 k2 db qe1 qe gnd bias_comparator_group
Xcq7 k1 k2 db qe1 qe gnd bias_comparator_group
Xcq8 k1 k2 db qe1 qe gnd bias_comparator_group
* I2 runs at eight times I1 at the trip, so the 64:8 units work at a 64:1 current density and
* give twice the PTAT voltage of an 8:1 pair: each unit's area error then reaches the trip
* with half the gain.
XRQ1 qe1 qe gnd rhigh w=2u l=318u sw_et=1 $ I1 = 0.5 uA at the trip, wide for matching
XRQ2 qe gnd gnd rhigh w=2u l=108u sw_et=1 $ PTAT voltage, a little under full compensation
XMKC1 d1 dc k1 gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeps the HBT V_CE under 1.5 V
XMKC2 d2 dc k2 gnd sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeps the HBT V_CE under 1.5 V

* current comparison
* Devices at about 0.35 V overdrive keep the copies within 1% of each other; the 1 x 2 um loads
* matched to 5%, which moved the trip by 25 mV. z compares I2 / 2 with 4 I1, because near the
* trip only the difference of these currents slews z: with 0.5 uA copies and 4 x 16 um devices
* bias_ok came 240 to 540 ns after a 1 us supply ramp at the slow corner.
XMKP1 d1 d1 vcc vcc sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ load for I1
XMKP2 d2 d2 vcc vcc sg13_hv_pmos w=16u l=8u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ load for I2, twice its copy
XMKZP z d2 vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ I2 / 2
XMKNP kn d1 vcc vcc sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 4 I1
XMKND kn kn gnd gnd sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ diode for 4 I1, at 2 uA so that it follows a fast ramp
XMKZN z kn gnd gnd sg13_hv_nmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 4 I1, z high once I2 exceeds 8 I1
* On a 1 us vcc ramp the 4 I1 copy charged kn's two 8 x 8 um gates from under a microampere, so kn
* lagged by some 100 ns while the one-mirror I2 / 2 copy already lifted z: bias_ok rose near 2.5 V
* at ff MOS and 85 C. A MIM from vcc carries kn up with the ramp; it passes no DC, so the trip
* stays, and a slower ramp finds kn settled without it.
XCKN kn vcc cap_cmim w=5.7u l=5.7u $ 50 fF: no early rise at ff or fs MOS, 85 C; the true rise comes 19 ns later at slow
* Hold z low with a small fixed sink, because during a fast vcc ramp the I2 copy wakes before
* the two-mirror I1 path and would otherwise lift z past the inverter threshold near 2 V.
XMZK z nref gnd gnd sg13_hv_nmos w=0.5u l=30u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ iref / 3600, 28 nA

* reference current detector
XMWP w d1 vcc vcc sg13_hv_pmos w=0.5u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull-up about I1 / 4
XMWN w nref gnd gnd sg13_hv_nmos w=0.5u l=1.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ iref / 156
XMWK z w gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ forces z low without iref

* bias_ok to vddd
XMO1P zb z vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong, the threshold sits near vcc - Vtp
XMO1N zb z gnd gnd sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, the threshold sits near vcc - Vtp
XMO2P okh zb vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO2N okh zb gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO3P okb okh vddd vddd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ thick oxide, takes vcc on its gate
XMO3N okb okh gnd gnd sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so okh must clear the PMOS threshold
XMO4P bias_ok okb vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.24p ad=0.24p ps=2.48u pd=2.48u
XMO4N bias_ok okb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.12p ad=0.12p ps=1.48u pd=1.48u
Cbias_ok bias_ok gnd 50f $ wire load, route to the sequencer

.ends bias

.subckt bias_comparator_group k1 k2 db qe1 qe gnd
XQ1a k1 db qe1 gnd npn13G2 Nx=1
XQ1b k1 db qe1 gnd npn13G2 Nx=1
XQ1c k1 db qe1 gnd npn13G2 Nx=1
XQ1d k1 db qe1 gnd npn13G2 Nx=1
XQ1e k1 db qe1 gnd npn13G2 Nx=1
XQ1f k1 db qe1 gnd npn13G2 Nx=1
XQ1g k1 db qe1 gnd npn13G2 Nx=1
XQ1h k1 db qe1 gnd npn13G2 Nx=1
XQ2 k2 db qe gnd npn13G2 Nx=1
.ends bias_comparator_group
