* Line driver and receiver
* line driver, 50 ohm per side, common mode taken from vti
Edrvp drv_p vti sig 0 0.5
Edrvn drv_n vti sig 0 -0.5
Rdrvp drv_p in_p 50
Rdrvn drv_n in_n 50

* receiver, 50 ohm per side to vcc with its pin capacitance; sigout drives it as a source
Eloadp load_p vcc sigout 0 0.5
Eloadn load_n vcc sigout 0 -0.5
Rloadp out_p load_p 50
Rloadn out_n load_n 50
Cloadp out_p 0 50f
Cloadn out_n 0 50f
