* made-up extracted netlist for the tapcell measurement tests
.subckt dac vcc gnd i1 i2
C0 i1 gnd 500f
C1 i2 gnd 1p
.ends dac

.subckt gilbert vcc vec gnd inp inn outp outn i1 i2 nz ibt ten tenb nb
X0 ep gate gnd gnd sg13_hv_nmos w=5.45u l=0.45u
Cw0 inp gnd 1e-14
Cw1 inn gnd 10.1f
Cw2 inp inn 3e-15
Cw3 fp gnd 2e-14
Cw4 gnd fn 2e-14
Cw5 ea gnd 3e-14
Cw6 ea gnd 2e-14
Cw7 eb gnd 5.1e-14
Cw8 ea eb 5e-14
Cw9 i1 gnd 80f
Cw10 gnd i2 8.4e-14
Cw11 outp gnd 40f
Cw12 outn gnd 0.04p
Cw13 gnd gnd 1p
.ends gilbert
