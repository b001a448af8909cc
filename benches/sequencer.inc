* Sequencer in Icarus through d_cosim
* Each bridge has one threshold: a band between two thresholds gives the logic an unknown
* state on every edge, which Icarus counts as a second rising edge.
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model to_logic adc_bridge(in_low={0.5 * vddd} in_high={0.5 * vddd} rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)

* 156.25 MHz bench clock through 50 ohm
Vclk clk_src 0 pulse(0 {vddd} 3.2n 50p 50p 3.15n 6.4n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 5n 0 5.05n {vddd})
Rrst rst_src rst_n 50

Ain [clk rst_n en bias_ok] [clk_d rst_d en_d ok_d] to_logic
Aseq [clk_d rst_d en_d ok_d] [bias_en_d tap_en_d ready_d] seq_logic
Aout [bias_en_d tap_en_d ready_d] [bias_en_seq tap_en_seq ready] to_level
Rready ready 0 1meg

* The macro's operating point in power-down does not converge in ngspice, so the bench holds
* the enables high for the first 5 ns and the macro enters power-down from a running state.
Vpreset preset 0 pwl(0 {vddd} 5n {vddd} 5.05n 0)
Xpresetb bias_en_src bias_en_seq preset vddd 0 sg13g2_or2_1
Xpresett tap_en_src tap_en_seq preset vddd 0 sg13g2_or2_1
