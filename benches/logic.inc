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

* HOST WHOSE SUPPLY IS LOST
* As host, with PD added, and VCCD from a 10 ohm source that falls in 100 ns at {cut}. The
* host's CLK, RST_N and PD drivers run from that supply, so each output is clipped to it and
* falls with it. RST_N falling clears the sequencer, as losing its own supply would.
.subckt host_lost vccd clk rst_n pd pd_start=1 cut=1
vsupply supply 0 pwl(0 {vccd} {cut} {vccd} {cut + 100n} 0)
rsupply supply vccd 10
cvccd vccd 0 10p
vclk clk_pulse 0 pulse(0 {vccd} 1u 5n 5n 495n 1u)
bclk clk_source 0 v = min(v(clk_pulse), v(supply))
rclk clk_source clk 1k
vrst rst_pulse 0 pwl(0 0 2.5u 0 2.505u {vccd})
brst rst_source 0 v = min(v(rst_pulse), v(supply))
rrst rst_source rst_n 1k
vpd pd_pulse 0 pwl(0 0 {pd_start} 0 {pd_start + 5n} {vccd})
bpd pd_source 0 v = min(v(pd_pulse), v(supply))
rpd pd_source pd 1k
.ends host_lost

* TRIM CODE
* TRIM[4:0] is the two's complement code from the 1.8 V domain, each bit through 1 kohm.
.subckt trim_host trim4 trim3 trim2 trim1 trim0 code=0 level=1.8
.param word = {code < 0 ? code + 32 : code}
vtrim4 trim4_source 0 {level * floor(word / 16)}
vtrim3 trim3_source 0 {level * (floor(word / 8) - 2 * floor(word / 16))}
vtrim2 trim2_source 0 {level * (floor(word / 4) - 2 * floor(word / 8))}
vtrim1 trim1_source 0 {level * (floor(word / 2) - 2 * floor(word / 4))}
vtrim0 trim0_source 0 {level * (word - 2 * floor(word / 2))}
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
.ends trim_host
