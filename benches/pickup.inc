* Pickup coil, Schottky bridge, rail capacitor and load shared by every whole-circuit bench
* Field 1.0 is the drive amplitude at which the bridge, with no limiter, delivers
* 50 mA average into a 3.0 V source at tt_27C. benches/pickup_tune.sp finds it
* at 600 kHz (6.2 V gave 50.07 mA, 6.15 V gave 49.54 mA).
* Another carrier retunes both tanks from their 600 kHz values, which keeps them resonant
* and the secondary's Q at 10. Its field-1.0 drive comes from benches/sweep_line_tune.sp.
.subckt pickup la lb vdd vss field=1.0 rload=150 carrier=600k drive=6.2

* PRIMARY
* Series-tuned 40 uH, driven through 10 ohm.
vdrive drive vss sin(0 {drive * field} {carrier})
rdrive drive p1 10
cprimary p1 p2 {1.759n * (600k / carrier)**2}
lprimary p2 vss 40u

* SECONDARY
* 10 uH with Q = 10 (3.77 ohm at 600 kHz), tuned by 7.04 nF across the terminals; 2:1 turns, k = 0.1.
lsecondary s1 lb 10u
rsecondary la s1 {3.77 * carrier / 600k}
ctank la lb {7.036n * (600k / carrier)**2}
kcoupling lprimary lsecondary 0.1

* BRIDGE
dup_a la vdd schottky
dup_b lb vdd schottky
ddown_a vss la schottky
ddown_b vss lb schottky
.model schottky d(is=2u n=1.05 rs=0.3 cjo=50p eg=0.69 xti=2 bv=20)

* RAIL
crail vdd vss 1u
rrail vdd vss {rload}
.ends pickup
