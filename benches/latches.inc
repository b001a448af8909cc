* Starting guesses of the DAC's level-shifter latches, at the state that the code bits set. Left
* to find their state, they made single operating points of the tap bench fail at fast even with
* every other guess within 0.05 V.
.nodeset v(xdut.xd0.x0)={vdd * codebit(code0, 1)} v(xdut.xd0.xb0)={vdd * (1 - codebit(code0, 1))}
+ v(xdut.xd0.x1)={vdd * codebit(code0, 2)} v(xdut.xd0.xb1)={vdd * (1 - codebit(code0, 2))}
+ v(xdut.xd0.x2)={vdd * codebit(code0, 4)} v(xdut.xd0.xb2)={vdd * (1 - codebit(code0, 4))}
+ v(xdut.xd0.x3)={vdd * codebit(code0, 8)} v(xdut.xd0.xb3)={vdd * (1 - codebit(code0, 8))}
+ v(xdut.xd0.x4)={vdd * codebit(code0, 16)} v(xdut.xd0.xb4)={vdd * (1 - codebit(code0, 16))}
+ v(xdut.xd0.xs)={vdd * signbit(code0)} v(xdut.xd0.xbs)={vdd * (1 - signbit(code0))}
.nodeset v(xdut.xd1.x0)={vdd * codebit(code1, 1)} v(xdut.xd1.xb0)={vdd * (1 - codebit(code1, 1))}
+ v(xdut.xd1.x1)={vdd * codebit(code1, 2)} v(xdut.xd1.xb1)={vdd * (1 - codebit(code1, 2))}
+ v(xdut.xd1.x2)={vdd * codebit(code1, 4)} v(xdut.xd1.xb2)={vdd * (1 - codebit(code1, 4))}
+ v(xdut.xd1.x3)={vdd * codebit(code1, 8)} v(xdut.xd1.xb3)={vdd * (1 - codebit(code1, 8))}
+ v(xdut.xd1.x4)={vdd * codebit(code1, 16)} v(xdut.xd1.xb4)={vdd * (1 - codebit(code1, 16))}
+ v(xdut.xd1.xs)={vdd * signbit(code1)} v(xdut.xd1.xbs)={vdd * (1 - signbit(code1))}
.nodeset v(xdut.xd2.x0)={vdd * codebit(code2, 1)} v(xdut.xd2.xb0)={vdd * (1 - codebit(code2, 1))}
+ v(xdut.xd2.x1)={vdd * codebit(code2, 2)} v(xdut.xd2.xb1)={vdd * (1 - codebit(code2, 2))}
+ v(xdut.xd2.x2)={vdd * codebit(code2, 4)} v(xdut.xd2.xb2)={vdd * (1 - codebit(code2, 4))}
+ v(xdut.xd2.x3)={vdd * codebit(code2, 8)} v(xdut.xd2.xb3)={vdd * (1 - codebit(code2, 8))}
+ v(xdut.xd2.x4)={vdd * codebit(code2, 16)} v(xdut.xd2.xb4)={vdd * (1 - codebit(code2, 16))}
+ v(xdut.xd2.xs)={vdd * signbit(code2)} v(xdut.xd2.xbs)={vdd * (1 - signbit(code2))}
.nodeset v(xdut.xd3.x0)={vdd * codebit(code3, 1)} v(xdut.xd3.xb0)={vdd * (1 - codebit(code3, 1))}
+ v(xdut.xd3.x1)={vdd * codebit(code3, 2)} v(xdut.xd3.xb1)={vdd * (1 - codebit(code3, 2))}
+ v(xdut.xd3.x2)={vdd * codebit(code3, 4)} v(xdut.xd3.xb2)={vdd * (1 - codebit(code3, 4))}
+ v(xdut.xd3.x3)={vdd * codebit(code3, 8)} v(xdut.xd3.xb3)={vdd * (1 - codebit(code3, 8))}
+ v(xdut.xd3.x4)={vdd * codebit(code3, 16)} v(xdut.xd3.xb4)={vdd * (1 - codebit(code3, 16))}
+ v(xdut.xd3.xs)={vdd * signbit(code3)} v(xdut.xd3.xbs)={vdd * (1 - signbit(code3))}
