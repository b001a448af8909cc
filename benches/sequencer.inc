* Sequencer in Icarus through d_cosim
* Each bridge has one threshold: a band between two thresholds gives the logic an unknown
* state on every edge, which Icarus counts as a second rising edge.
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model to_logic adc_bridge(in_low={0.5 * vddd} in_high={0.5 * vddd} rise_delay=10p fall_delay=10p)
.model to_level dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)

* 156.25 MHz bench clock through 50 ohm, rising near 3.2 ns and every 6.4 ns after
* The 50 ps edges come from a digital oscillator through a bridge, not from a pulse source: after
* each corner of a pulse source, a breakpoint, ngspice cuts the step tenfold, and the wake bench
* at typical took 3063 steps with one against 1542 with the bridge's ramps.
Vclk_control clk_control 0 0
Aclk clk_control clk_phase clock_phase
.model clock_phase d_osc(cntl_array=[-1 1] freq_array=[156.25e6 156.25e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)
Aclk_out [clk_phase] [clk_src] to_clock
.model to_clock dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)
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
