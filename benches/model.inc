* puctapline on the tap model
* The bench defines sig and sigout as for the transistor macro, the parameters code0..code3, and
* includes the model card that make fit writes (tapmodel and model_vti).
.include $ROOT/spice/ladder.sp
.include $ROOT/spice/ladder_sizes.sp
.include $ROOT/spice/filter_model.sp

* supply, and vti at the level of the fitted tap
Vcc vcc 0 {vdd}
Vti vti 0 {model_vti}

* line driver and receiver, shared with the transistor macro
.include $ROOT/benches/ports.inc

Xdut in_p in_n out_p out_n vti vcc 0 filter_model code0={code0} code1={code1} code2={code2} code3={code3}
