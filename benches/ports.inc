* Line driver and receiver
* line driver, 50 ohm per side
* With coupling=0 its common mode follows vti. With coupling=1 it sits at drive_level plus
* v(drive_shift) and reaches the line through 1.5 nF a side, whose line side the terminations
* bias to vti; the unused path is 1 Tohm. A bench may drive current into drive_shift.
.param coupling=0 drive_level=1.65
Rdrvshift drive_shift 0 1
Bdrvcm drive_cm 0 v = {coupling} > 0 ? {drive_level} + v(drive_shift) : v(vti)
Edrvp drv_p drive_cm sig 0 0.5
Edrvn drv_n drive_cm sig 0 -0.5
Rdrvp drv_p in_p {coupling > 0 ? 1e12 : 50}
Rdrvn drv_n in_n {coupling > 0 ? 1e12 : 50}
Racp drv_p acp {coupling > 0 ? 50 : 1e12}
Racn drv_n acn {coupling > 0 ? 50 : 1e12}
Cacp acp in_p 1.5n
Cacn acn in_n 1.5n

* receiver, 50 ohm per side to vcc with its pin capacitance; sigout drives it as a source
Eloadp load_p vcc sigout 0 0.5
Eloadn load_n vcc sigout 0 -0.5
Rloadp out_p load_p 50
Rloadn out_n load_n 50
Cloadp out_p 0 50f
Cloadn out_n 0 50f
