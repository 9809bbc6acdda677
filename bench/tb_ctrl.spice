* tripler_ctrl in Icarus through d_cosim, driving en_b, trim1_b and trim0_b of the surroundings

.param code1=0 code0=1

* the clock runs at 1 GHz here, not the chip's 50 MHz, so that the logic's sequence from reset
* to en takes 1 to 2 ns of the run rather than 20 to 40 ns of an idle IP at the whole-IP step
* limit; the logic counts cycles, and its timing at 50 MHz is the flow bench's. The clock's first
* edge comes 130 ps after the reset's release, and the reset falls after the start, because
* Icarus sees no negative edge on an input held low from time 0
vclk clk 0 pulse(0 {vdd} 0.30015n 50p 50p 0.45n 1n)
vrst rst_n 0 pulse({vdd} 0 20.15p 50p 50p 100p 1)
venreq en_req 0 {vdd}
vtrimreq1 trim_req1 0 {vdd*code1}
vtrimreq0 trim_req0 0 {vdd*code0}

* the bench compiles tripler_ctrl.vvp into the run's folder
aprobe [clk rst_n en_req trim_req1 trim_req0] [clk_d rst_n_d en_req_d trim_req1_d trim_req0_d] probe
actrl [clk_d rst_n_d en_req_d trim_req1_d trim_req0_d] [en_d trim1_d trim0_d ready_d] null ctrl
adrive [en_d trim1_d trim0_d] [en_logic trim1_logic trim0_logic] drive

* a kit inverter on each output, so the surroundings' inverters see a real driver
xdrven en_b en_logic vdd 0 sg13g2_inv_1
xdrvtrim1 trim1_b trim1_logic vdd 0 sg13g2_inv_1
xdrvtrim0 trim0_b trim0_logic vdd 0 sg13g2_inv_1

* the bridges' and the model's delays default to 1 ns; d_cosim's delay is about the kit
* flip-flop's clock-to-output time, and the bridge's edges are those of a small cell
.model probe adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model ctrl d_cosim simulation="ivlng" sim_args=["tripler_ctrl.vvp"] delay=0.2n
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
