* rolid decoder through d_cosim
* clock root, reset pulse, and the decoder's prime pulse after reset
Vclk clock_root 0 PULSE(0 {vddd} 1.975n 50p 50p 1.95n 4n)
Vreset reset_root 0 PWL(0 {vddd} 0.05n {vddd} 0.1n 0 0.2n 0 0.25n {vddd})
Vprime prime 0 PWL(0 0 0.45n 0 0.5n {vddd} 0.7n {vddd} 0.75n 0)

* The reset cell sits on a supply of its own, outside the measured vddd, because the
* decoder's transistor run counts its reset buffering.
Vdecoder vddd_decoder 0 {vddd}
xreset reset_n reset_root vddd_decoder 0 sg13g2_buf_1

* decoder
* the decoder takes rolid_top's own clk
adecoder_in [clk reset_n clock_enable prime] [clk_d reset_n_d clock_enable_d prime_d] cosim_in
adecoder [clk_d reset_n_d clock_enable_d prime_d]
+ [decoded_a20 decoded_a19 decoded_a18 decoded_a17 decoded_a16 decoded_a15 decoded_a14 decoded_a13 decoded_a12 decoded_a11 decoded_a10 decoded_a9 decoded_a8 decoded_a7 decoded_a6 decoded_a5 decoded_a4 decoded_a3 decoded_a2 decoded_a1 decoded_a0
+ decoded_b20 decoded_b19 decoded_b18 decoded_b17 decoded_b16 decoded_b15 decoded_b14 decoded_b13 decoded_b12 decoded_b11 decoded_b10 decoded_b9 decoded_b8 decoded_b7 decoded_b6 decoded_b5 decoded_b4 decoded_b3 decoded_b2 decoded_b1 decoded_b0] null cosim_decoder
adecoder_out [decoded_a20 decoded_a19 decoded_a18 decoded_a17 decoded_a16 decoded_a15 decoded_a14 decoded_a13 decoded_a12 decoded_a11 decoded_a10 decoded_a9 decoded_a8 decoded_a7 decoded_a6 decoded_a5 decoded_a4 decoded_a3 decoded_a2 decoded_a1 decoded_a0
+ decoded_b20 decoded_b19 decoded_b18 decoded_b17 decoded_b16 decoded_b15 decoded_b14 decoded_b13 decoded_b12 decoded_b11 decoded_b10 decoded_b9 decoded_b8 decoded_b7 decoded_b6 decoded_b5 decoded_b4 decoded_b3 decoded_b2 decoded_b1 decoded_b0]
+ [qa20 qa19 qa18 qa17 qa16 qa15 qa14 qa13 qa12 qa11 qa10 qa9 qa8 qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0
+ qb20 qb19 qb18 qb17 qb16 qb15 qb14 qb13 qb12 qb11 qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0] cosim_out
.model cosim_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)
* The decoder's outputs change as late as the routed decoder's do at the library of this vddd
* (flow bench: 1.02, 0.66 and 0.45 ns after the falling clk at 1.08, 1.2 and 1.32 V), less
* about 0.1 ns that the bridges and the output cells add.
.param sel_delay = {vddd < 1.14 ? 915e-12 : vddd > 1.26 ? 345e-12 : 555e-12}
.model cosim_decoder d_cosim(simulation="ivlng" sim_args=["rolid_cosim.vvp"] delay={sel_delay})
.model cosim_out dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)
