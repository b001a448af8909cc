dacwake bench
* One dac with the diode sides of its tap, powered down at 5 ns and woken by bias_en at 500 ns
* through the schematic bias block; I1 - I2 at the end of the wake window (N_BIAS + N_TAP = 24
* cycles of 6.4 ns) against its value 1 us after the release, at code +31 and then at -31
.include $ROOT/benches/dac.inc
.param code=31 release=500n

* enables as the sequencer gives them, tap_en N_BIAS cycles after bias_en. The operating point
* in power-down does not converge, so both start high and the dac enters power-down running.
Vbias_en bias_en_src 0 pwl(0 {vddd} 5n {vddd} 5.05n 0 {release} 0 {release + 50p} {vddd})
Vtap_en tap_en_src 0 pwl(0 {vddd} 5n {vddd} 5.05n 0 {release + 76.8n} 0 {release + 76.85n} {vddd})
.option method=gear
.save i(vprobe1) i(vprobe2)
.control
* ready comes 153.6 ns after the release at 500 ns
let ready = 653.6e-9
let settled = 1.5e-6
let worst = 0
foreach value 31 -31
  alterparam code = $value
  reset
  tran 1n 1.5u
  let difference = i(vprobe1) - i(vprobe2)
  meas tran woken find difference at=$&ready
  meas tran final find difference at=$&settled
  let error = 100 * abs(woken - final) / abs(final)
  echo "code $value: I1 - I2 $&woken A at ready, $&final A settled, error $&error %"
  if error > worst
    let worst = error
  end
end
echo "error_pct = $&worst"
.endc
.end
