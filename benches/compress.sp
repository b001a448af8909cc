compress bench
* Gain at 400 and 20 mVppd, 1 GHz, every tap at +31 and then at -31
.include $ROOT/benches/macro.inc
.include $ROOT/benches/static.inc
.param code0=31 code1=31 code2=31 code3=31 amplitude=0.4
Vsig sig 0 dc 0 sin(0 {amplitude} 1g)
Vsigout sigout 0 0
.option method=gear klu
.save in_p in_n out_p out_n
.control
* fall back to a 300 ns transient at 10 ns steps when gmin and source stepping fail
optran 1 1 1 10n 300n 0
set wr_singlescale
set wr_vecnames
set appendwrite
compose code_list values 31 31 (-31) (-31)
compose amplitude_list values 0.4 0.02 0.4 0.02
let trial = 0
while trial < 4
  let value = code_list[trial]
  alterparam code0 = $&value
  alterparam code1 = $&value
  alterparam code2 = $&value
  alterparam code3 = $&value
  let value = amplitude_list[trial]
  alterparam amplitude = $&value
  reset
  optran 1 1 1 10n 300n 0
  tran 5p 4n 0 5p
  let weight = 0 * time + code_list[trial]
  let input = v(in_p) - v(in_n)
  let output = v(out_p) - v(out_n)
  wrdata compress.dat weight input output
  let trial = trial + 1
end
.endc
.end
