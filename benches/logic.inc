* Logic models and host pins for the whole-circuit testbenches
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/sequencer_cosim.vvp"]
* One threshold for both levels: a band between them reads as X, and Verilog
* counts 0 -> X -> 1 as two rising clock edges.
.model sequencer_in adc_bridge(in_low={0.5 * vccd} in_high={0.5 * vccd})
.model sequencer_out dac_bridge(out_low=0 out_high={vccd} t_rise=5n t_fall=5n)

* HOST
* 1.8 V domain through 1 kohm with 5 ns edges; CLK rises on whole microseconds,
* RST_N is released at 2.5 us.
.subckt host vccd clk rst_n
vvccd vccd 0 {vccd}
vclk clk_source 0 pulse(0 {vccd} 1u 5n 5n 495n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 2.5u 0 2.505u {vccd})
rrst rst_source rst_n 1k
.ends host
