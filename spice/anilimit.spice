* anilimit top level
.include core.spice

.subckt anilimit VDD VSS LA LB VCCD PD CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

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
* With VCCD absent every TRIM bit reads 0, which is code 0, the untrimmed centre.
xshift_trim4 VDD VSS VCCD TRIM4 T4 lshift
xshift_trim3 VDD VSS VCCD TRIM3 T3 lshift
xshift_trim2 VDD VSS VCCD TRIM2 T2 lshift
xshift_trim1 VDD VSS VCCD TRIM1 T1 lshift
xshift_trim0 VDD VSS VCCD TRIM0 T0 lshift

* REGULATION LOOP
xcore VDD VSS PDH CMP T4 T3 T2 T1 T0 core
xbuffer VDD VSS CMP FORCEH GATE buffer
xswitch LA LB GATE VSS switch
.ends anilimit
