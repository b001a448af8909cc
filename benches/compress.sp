compress bench
* Gain at 1 GHz with every tap at +31 and then at -31, small-signal from an AC point and
* large-signal from a 400 mVppd transient
.include $ROOT/benches/macro.inc
.include $ROOT/benches/static.inc
.param code0=31 code1=31 code2=31 code3=31
Vsig sig 0 dc 0 ac 1 sin(0 0.4 1g)
Vsigout sigout 0 0
.option method=gear klu
.save in_p in_n out_p out_n
.control
* Start gmin stepping at once (optran's first entry 0), because the plain Newton pass before it
* failed at every point, and keep the transient fallback off (a step of 0). reset restores the
* deck's options, so optran is set again after it.
optran 0 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
set appendwrite
compose code_list values 31 (-31)
let trial = 0
while trial < 2
  let value = code_list[trial]
  alterparam code0 = $&value
  alterparam code1 = $&value
  alterparam code2 = $&value
  alterparam code3 = $&value
  reset
  optran 0 1 1 0 1n 0

  * small signal
  ac lin 1 1g 1g
  let weight = 0 * frequency + code_list[trial]
  let input = v(in_p) - v(in_n)
  let output = v(out_p) - v(out_n)
  wrdata small.dat weight input output

  * 400 mVppd, read over the third nanosecond
  tran 5p 3n 0 5p
  let weight = 0 * time + code_list[trial]
  let input = v(in_p) - v(in_n)
  let output = v(out_p) - v(out_n)
  wrdata large.dat weight input output
  let trial = trial + 1
end
.endc
.end
