* Differential LC ladder
* Eight 12.5 ps sections per side between the port node and tap 3, with a tap every second
* node. The MIM sides are parameters so that each use can take out the tap loads. Tap 3's node
* (stap3) ends the input ladder as a half section and is a full node of the output ladder.
.subckt ladder port_p port_n t0p t0n t1p t1n t2p t2n t3p t3n gnd
+ sport=9.08 sfirst=12.86 smid=12.86 slast=12.86 stap=12.86 stap3=9.08

* series L with the inductor's own loss (Q = 15 at 5 GHz); the kit has no inductor model
L0p port_p x0p 625p
R0p x0p m0p 1.31
L1p m0p x1p 625p
R1p x1p t0p 1.31
L2p t0p x2p 625p
R2p x2p m1p 1.31
L3p m1p x3p 625p
R3p x3p t1p 1.31
L4p t1p x4p 625p
R4p x4p m2p 1.31
L5p m2p x5p 625p
R5p x5p t2p 1.31
L6p t2p x6p 625p
R6p x6p m3p 1.31
L7p m3p x7p 625p
R7p x7p t3p 1.31

L0n port_n x0n 625p
R0n x0n m0n 1.31
L1n m0n x1n 625p
R1n x1n t0n 1.31
L2n t0n x2n 625p
R2n x2n m1n 1.31
L3n m1n x3n 625p
R3n x3n t1n 1.31
L4n t1n x4n 625p
R4n x4n m2n 1.31
L5n m2n x5n 625p
R5n x5n t2n 1.31
L6n t2n x6n 625p
R6n x6n m3n 1.31
L7n m3n x7n 625p
R7n x7n t3n 1.31

* shunt MIM, top plate on the line; half sections at both ends
XCpp port_p gnd cap_cmim w={sport*1u} l={sport*1u}
XCm0p m0p gnd cap_cmim w={sfirst*1u} l={sfirst*1u}
XCt0p t0p gnd cap_cmim w={stap*1u} l={stap*1u}
XCm1p m1p gnd cap_cmim w={smid*1u} l={smid*1u}
XCt1p t1p gnd cap_cmim w={stap*1u} l={stap*1u}
XCm2p m2p gnd cap_cmim w={smid*1u} l={smid*1u}
XCt2p t2p gnd cap_cmim w={stap*1u} l={stap*1u}
XCm3p m3p gnd cap_cmim w={slast*1u} l={slast*1u}
XCt3p t3p gnd cap_cmim w={stap3*1u} l={stap3*1u}

XCpn port_n gnd cap_cmim w={sport*1u} l={sport*1u}
XCm0n m0n gnd cap_cmim w={sfirst*1u} l={sfirst*1u}
XCt0n t0n gnd cap_cmim w={stap*1u} l={stap*1u}
XCm1n m1n gnd cap_cmim w={smid*1u} l={smid*1u}
XCt1n t1n gnd cap_cmim w={stap*1u} l={stap*1u}
XCm2n m2n gnd cap_cmim w={smid*1u} l={smid*1u}
XCt2n t2n gnd cap_cmim w={stap*1u} l={stap*1u}
XCm3n m3n gnd cap_cmim w={slast*1u} l={slast*1u}
XCt3n t3n gnd cap_cmim w={stap3*1u} l={stap3*1u}

.ends ladder

* one more section past tap 3, to a half-section end node with a MIM of its own
.subckt ladder_end tp tn ep en gnd send=9.08
L8p tp x8p 625p
R8p x8p ep 1.31
L8n tn x8n 625p
R8n x8n en 1.31
XCep ep gnd cap_cmim w={send*1u} l={send*1u}
XCen en gnd cap_cmim w={send*1u} l={send*1u}
.ends ladder_end

* far-end termination, rppd per side
* rppd moves about 10% over the corners and little with temperature. rsil rose 0.34% per kelvin
* and read 67 ohm at wcs and 85 C, where the two far-end echoes notched the taps.
* Every kit resistor runs with its self-heating network (sw_et=1): with it off, the operating
* point of the macro reported singular and NaN values on the resistors' thermal nodes.
* The length (um) sets the value, which make size chooses for each ladder.
.subckt termination p n rail gnd length=3.49
XRp p rail gnd rppd w=20u l={length*1u} sw_et=1 $ 20 um wide: 0.3 mA/um at the output side's 6 mA
XRn n rail gnd rppd w=20u l={length*1u} sw_et=1 $ 20 um wide: 0.3 mA/um at the output side's 6 mA
.ends termination
