* puctapline macro on the tap model
* The transistor macro's ladders and terminations, with the Verilog-A tap (tapmodel, from make
* fit) in each tap's place. The signed codes are the subcircuit's parameters.
.subckt filter_model in_p in_n out_p out_n vti vcc gnd code0=0 code1=0 code2=0 code3=0

* input ladder, terminated to vti at tap 3
Xin in_p in_n a0p a0n a1p a1n a2p a2n a3p a3n gnd ladder
+ sport={in_sport} sfirst={in_sfirst} smid={in_smid} slast={in_slast} stap={in_stap} stap3={in_stap3}
Xinend a3p a3n vti gnd termination length={in_term_l}

* output ladder, terminated to vcc one section past tap 3
Xout out_p out_n b0p b0n b1p b1n b2p b2n b3p b3n gnd ladder
+ sport={out_sport} sfirst={out_sfirst} smid={out_smid} slast={out_slast} stap={out_stap} stap3={out_stap3}
Xoutsection b3p b3n b4p b4n gnd ladder_end send={out_send}
Xoutend b4p b4n vcc gnd termination length={out_term_l}

* taps
N0 a0p a0n b0p b0n tapmodel code={code0}
N1 a1p a1n b1p b1n tapmodel code={code1}
N2 a2p a2n b2p b2n tapmodel code={code2}
N3 a3p a3n b3p b3n tapmodel code={code3}
.ends filter_model
