dacmatch bench
* One running dac at codes +31, -31 and 0; I1 - I2 in percent of the full sum I1 + I2
.include $ROOT/benches/dac.inc
.param code=31
Vbias_en bias_en_src 0 {vddd}
Vtap_en tap_en_src 0 {vddd}
.option method=gear
.control
alterparam code = 31
reset
op
let plus_pct = 100 * (i(vprobe1) - i(vprobe2)) / (i(vprobe1) + i(vprobe2))
print plus_pct
alterparam code = -31
reset
op
let minus_pct = 100 * (i(vprobe1) - i(vprobe2)) / (i(vprobe1) + i(vprobe2))
print minus_pct
alterparam code = 0
reset
op
let zero_pct = 100 * (i(vprobe1) - i(vprobe2)) / (i(vprobe1) + i(vprobe2))
print zero_pct
.endc
.end
