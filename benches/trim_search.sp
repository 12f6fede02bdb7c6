trim_search: trim of one mismatch sample to the untrimmed typical mean, core with its level shifters
.include benches/logic.inc
.include spice/core.spice

* CODE AND RAMP
* Each measurement holds one code and ramps the rail at 1 V/ms from low to high.
.param code = 0
.param low = 2.99
.param high = 3.15

* With drift = 1 (make trim-drift) the code found at 27 C is held at 0 and 70 C as well.
.param drift = 0
vdrift drift_flag 0 {drift}

* RAIL
* 0 -> 2.85 V in 20 us, settled to 60 us, then 10 V/ms to low, held for 10 us, and 1 V/ms to high,
* all through 1 ohm as in the trip testbench.
vrail rail_source 0 pwl(0 0 20u 2.85 60u 2.85 {60e-6 + (low - 2.85) * 1e-4} {low}
+ {70e-6 + (low - 2.85) * 1e-4} {low} {70e-6 + (low - 2.85) * 1e-4 + (high - low) * 1e-3} {high})
rrail rail_source vdd 1
crail vdd 0 1u

* TRIM CODE
* The code comes from the 1.8 V domain through the core's own level shifters.
vvccd vccd 0 {vccd}
xtrim trim4 trim3 trim2 trim1 trim0 trim_host code={code} level={vccd}
xshift4 vdd 0 vccd trim4 t4 lshift
xshift3 vdd 0 vccd trim3 t3 lshift
xshift2 vdd 0 vccd trim2 t2 lshift
xshift1 vdd 0 vccd trim1 t1 lshift
xshift0 vdd 0 vccd trim0 t0 lshift

* DEVICE UNDER TEST
* The buffer drives the real switch gates; the coil terminals sit on the rail through 1 kohm.
xcore vdd 0 0 cmp t4 t3 t2 t1 t0 core
xbuffer vdd 0 cmp 0 gate buffer
xswitch la lb gate 0 switch
rla la vdd 1k
rlb lb vdd 1k

.control
save v(vdd) v(cmp) v(drift_flag)

* TARGET
* The untrimmed mean of the upper trip at tt_27C, 3.0689 V, from the 30 samples of
* signoff sim signoff/anilimit.toml trip --corner tt_27C --samples 30 on the extracted core (commit 8dfda98).
* The nominal step only places the measurement windows; the sample's own step picks the code.
* Three ramps a sample: the 30 samples of the search rows took 146 s of CPU on the schematic core
* (signoff sim signoff/anilimit.toml trimsearch --corner tt_27C --samples 30 --schematic -j 2).
let target_v = 3.0689
let nominal_step_v = 3.775e-3
let window_v = 0.03
let runs = 0

* UNTRIMMED TRIP
let code = 0
let low = 2.99
let high = 3.15
alterparam code = $&code
alterparam low = $&low
alterparam high = $&high
reset
let start = 70e-6 + (low - 2.85) * 1e-4
let stop = start + (high - low) * 1e-3
tran 0.2u $&stop 0 1u
meas tran crossing find v(vdd) when v(cmp)=1.5 rise=1 from=$&start
set run = $curplot
setplot const
let untrimmed_v = {$run}.crossing
let runs = runs + 1

* SAMPLE'S OWN STEP
* Code 8 on the side of the target, so that the step comes from eight of them and the trip's
* resolution of about 1 mV (the 1 us time step at 1 V/ms) hardly moves it.
let far_code = 8
if target_v < untrimmed_v
  let far_code = -8
end
let code = far_code
let low = untrimmed_v + far_code * nominal_step_v - window_v
let high = untrimmed_v + far_code * nominal_step_v + window_v
alterparam code = $&code
alterparam low = $&low
alterparam high = $&high
reset
let start = 70e-6 + (low - 2.85) * 1e-4
let stop = start + (high - low) * 1e-3
tran 0.2u $&stop 0 1u
meas tran crossing find v(vdd) when v(cmp)=1.5 rise=1 from=$&start
set run = $curplot
setplot const
let far_v = {$run}.crossing
let runs = runs + 1
let step_v = (far_v - untrimmed_v) / far_code

* NEAREST CODE
* A step that does not rise with the code leaves code 0.
let chosen = 0
if step_v > 0
  let chosen = floor((target_v - untrimmed_v) / step_v + 0.5)
end
if chosen < -16
  let chosen = -16
end
if chosen > 15
  let chosen = 15
end

* TRIMMED TRIP
let code = chosen
let low = target_v - window_v
let high = target_v + window_v
alterparam code = $&code
alterparam low = $&low
alterparam high = $&high
reset
let start = 70e-6 + (low - 2.85) * 1e-4
let stop = start + (high - low) * 1e-3
tran 0.2u $&stop 0 1u
meas tran crossing find v(vdd) when v(cmp)=1.5 rise=1 from=$&start
set run = $curplot
setplot const
let trimmed_v = {$run}.crossing
let drift = {$run}.v(drift_flag)[0]
let runs = runs + 1

* RESULT
* A step that does not rise with the code leaves no trim, and the residual reads 1000 steps.
let residual_steps = 1000
if step_v > 0
  let residual_steps = abs(trimmed_v - target_v) / step_v
end
let step_mv = step_v * 1e3
let error_mv = (trimmed_v - target_v) * 1e3
print untrimmed_v trimmed_v code step_mv error_mv residual_steps runs

* HELD CODE AT 0 AND 70 C
* The temperature is set after each reset, which would restore the corner's.
if drift > 0.5
  let low = trimmed_v - 0.04
  let high = trimmed_v + 0.04
  alterparam low = $&low
  alterparam high = $&high
  let start = 70e-6 + (low - 2.85) * 1e-4
  let stop = start + (high - low) * 1e-3
  reset
  option temp = 0
  tran 0.2u $&stop 0 1u
  meas tran crossing find v(vdd) when v(cmp)=1.5 rise=1 from=$&start
  set run = $curplot
  setplot const
  let cold_v = {$run}.crossing
  reset
  option temp = 70
  tran 0.2u $&stop 0 1u
  meas tran crossing find v(vdd) when v(cmp)=1.5 rise=1 from=$&start
  set run = $curplot
  setplot const
  let hot_v = {$run}.crossing
  let drift_cold_mv = (cold_v - trimmed_v) * 1e3
  let drift_hot_mv = (hot_v - trimmed_v) * 1e3
  print cold_v hot_v drift_cold_mv drift_hot_mv
end
.endc
.end
