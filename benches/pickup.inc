* Pickup coil, Schottky bridge, rail capacitor and load shared by every whole-circuit bench
* Field 1.0 is the drive amplitude at which the bridge, with no limiter, delivers
* 50 mA average into a 3.0 V source at tt_27C. benches/pickup_tune.sp finds it
* (6.2 V gave 50.07 mA, 6.15 V gave 49.54 mA).
.param drive_nominal = 6.2
.subckt pickup la lb vdd vss field=1.0 rload=150

* PRIMARY
* Series-tuned 40 uH at 600 kHz, driven through 10 ohm.
vdrive drive vss sin(0 {drive_nominal * field} 600k)
rdrive drive p1 10
cprimary p1 p2 1.759n
lprimary p2 vss 40u

* SECONDARY
* 10 uH with Q = 10 (3.77 ohm), tuned by 7.04 nF across the terminals; 2:1 turns, k = 0.1.
lsecondary s1 lb 10u
rsecondary la s1 3.77
ctank la lb 7.036n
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
