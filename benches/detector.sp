detector bench
* The bias block alone, vcc ramped slowly from 2.85 to 3.2 V with the reference present; bias_ok's
* rise gives the supply detector's trip. bias_en is high, as during a ramp with en high: with the
* bias off, one mismatch sample at typical found no operating point.
.param ramp_from=2.85 ramp_to=3.2 ramp_time=35u
Vcc vcc 0 pwl(0 {ramp_from} 2u {ramp_from} {2u + ramp_time} {ramp_to})
Vdd vddd 0 {vddd}
Iref 0 iref 100u
Rref iref 0 1meg
Vbias_en bias_en 0 {vddd}
Vtap_en tap_en 0 0

* tap and DAC reference outputs into their diode loads
XMT0 ibt0 ibt0 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMT1 ibt1 ibt1 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMT2 ibt2 ibt2 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMT3 ibt3 ibt3 0 0 sg13_hv_nmos w=10.9u l=0.45u ng=2 as=3.706p ad=2.071p ps=23.16u pd=11.66u
XMD0 ibd0 ibd0 0 0 sg13_hv_nmos w=10.8u l=1u as=3.672p ad=3.672p ps=22.88u pd=22.88u
XMD1 ibd1 ibd1 0 0 sg13_hv_nmos w=10.8u l=1u as=3.672p ad=3.672p ps=22.88u pd=22.88u
XMD2 ibd2 ibd2 0 0 sg13_hv_nmos w=10.8u l=1u as=3.672p ad=3.672p ps=22.88u pd=22.88u
XMD3 ibd3 ibd3 0 0 sg13_hv_nmos w=10.8u l=1u as=3.672p ad=3.672p ps=22.88u pd=22.88u
Cok bias_ok 0 20f

Xdut vcc vddd 0 iref bias_en tap_en bias_ok vti vec ben benb ten tenb
+ ibt0 ibt1 ibt2 ibt3 ibd0 ibd1 ibd2 ibd3 nb bias

* With the default reltol, typical sample 5 stopped on a timestep too small in a comparator unit
* 2 mV before its trip.
.option method=gear gmin=1e-11 reltol=1e-4
.save vcc bias_ok
.control
set wr_singlescale
set wr_vecnames
* Steps of up to 50 ns are 0.5 mV of the ramp. With 100 ns, slow_hot sample 9 stopped on a
* timestep too small in a comparator unit at 22 us; with 50 ns every sample ran, and the trips of
* the other 79 samples moved by under 0.03 mV.
tran 10n 37u 0 50n
wrdata detector.dat v(vcc) v(bias_ok)
.endc
.end
