# Rule deck made up for the flow report's tests, in the form of the kit's sg13g2_minimal

Activ = source.polygons("1/0")
Metal1 = source.polygons("8/0")
LBE = source.polygons("157/0")

Metal1.space(0.18.um).output("M1.b", "Min. Metal1 space or notch = 0.18")
LBE.with_density(0.2 .. 1.0).output("LBE.i", "Max. global LBE density [%] = 20.00")

Activ.with_density(0.0 .. 0.35).output("AFil.g/g1", "Global Activ density [%] = 35.00 .. 55.00")
Activ.with_density(0.0 .. 0.25).output("AFil.g2/g3", "Activ coverage ratio for any 800 x 800 µm² chip area [%] = 25.00 .. 65.00")
Activ.with_density(0.0 .. 0.15).output("GFil.g", "Min. global GatPoly density [%] = 15.00")
Metal1.with_density(0.0 .. 0.35).output("M1.j/k", "Global Metal1 density [%] = 35.0 .. 60.0")
Metal1.with_density(0.0 .. 0.35).output("M2.j/k", "Global Metal2 density [%] = 35.00 .. 60.00")
Metal1.with_density(0.0 .. 0.35).output("M3.j/k", "Global Metal3 density [%] = 35.00 .. 60.00")
Metal1.with_density(0.0 .. 0.35).output("M4.j/k", "Global Metal4 density [%] = 35.00 .. 60.00")
Metal1.with_density(0.0 .. 0.35).output("M5.j/k", "Global Metal5 density [%] = 35.00 .. 60.00")
Metal1.with_density(0.0 .. 0.25).output("M1Fil.h/k", "Metal1 and Metal1:filler coverage ratio [%] = 25.00 .. 75.00")
Metal1.with_density(0.0 .. 0.25).output("M2Fil.h/k", "Metal2 and Metal2:filler coverage ratio [%] = 25.00 .. 75.00")
Metal1.with_density(0.0 .. 0.25).output("M3Fil.h/k", "Metal3 and Metal3:filler coverage ratio [%] = 25.00 .. 75.00")
Metal1.with_density(0.0 .. 0.25).output("M4Fil.h/k", "Metal4 and Metal4:filler coverage ratio [%] = 25.00 .. 75.00")
Metal1.with_density(0.0 .. 0.25).output("M5Fil.h/k", "Metal5 and Metal5:filler coverage ratio [%] = 25.00 .. 75.00")
Metal1.with_density(0.0 .. 0.25).output("TM1.c/d", "Global TopMetal1 density [%] = 25.00 .. 70.00")
Metal1.with_density(0.0 .. 0.25).output("TM2.c/d", "Global TopMetal2 density [%] = 25.00 .. 70.00")
