* anilimit top level
.include core.spice

.subckt anilimit VDD VSS LA LB VCCD PD CLK RST_N

* SEQUENCER
* Logic in the VCCD domain, simulated by Icarus through d_cosim. The models
* sequencer_in, sequencer_logic and sequencer_out come from the testbench.
* 2 kohm stands for the output resistance of a small standard-cell driver.
alogic_in [PD RST_N CLK] [pd_digital rst_digital clk_digital] sequencer_in
alogic [pd_digital rst_digital clk_digital] [force_digital] sequencer_logic
alogic_out [force_digital] [force_driver] sequencer_out
rforce force_driver FORCE 2k

* LEVEL SHIFTERS
xshift_pd VDD VSS VCCD PD PDH lshift
xshift_force VDD VSS VCCD FORCE FORCEH lshift

* REGULATION LOOP
xcore VDD VSS PDH CMP core
xbuffer VDD VSS CMP FORCEH GATE buffer
xswitch LA LB GATE VSS switch
.ends anilimit
