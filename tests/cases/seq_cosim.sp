seq_cosim: dattap_seq in d_cosim, power-up and one range change

.param vdd = 1.8
.csparam supply = {vdd}

.model dattap_seq_model d_cosim simulation = "ivlng" sim_args = ["build/seq/dattap_seq.vvp"]
.include benches/seq_drive.spice
.csparam clock = {clock_hz}

* SUPPLY AND STIMULUS
* Both requests fall at least a quarter period away from a rising clock edge.
vvdd vdd 0 {vdd}
vvss vss 0 0
xclock clk seq_clock
vrst rst_n 0 pwl(0 0 1m 0 1.000005m {vdd})
vrange range_req 0 pwl(0 0 13m 0 13.000005m {vdd})
vrefresh refresh 0 0

xseq vdd vss clk rst_n range_req refresh reset range ready seq_drive

* PIN LOADS
creset reset 0 100f
crange range 0 100f
cready ready 0 100f

.control
set num_threads=1
save v(reset) v(range) v(ready)
tran 100n 25m 0 10u

let period = 1 / clock
let park_cycles = 164
let range_lead = 2
let wake_cycles = 164
let half = supply / 2

* A failed meas leaves its old value, so every figure starts far out of range.
let reset_release = -1
let ready_rise = -1
let reset_park = -1
let ready_drop = -1
let range_rise = -1
let reset_release2 = -1
let ready_rise2 = -1
let reset_at_start = -1
let reset_parked = -1
let reset_waking = -1
let ready_waking = -1
let ready_serving = -1
let range_fine = -1
let range_wide = -1

* EDGES
meas tran reset_release when v(reset)=$&half fall=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran reset_park when v(reset)=$&half rise=1 td=12m
meas tran ready_drop when v(ready)=$&half fall=1 td=12m
meas tran range_rise when v(range)=$&half rise=1
meas tran reset_release2 when v(reset)=$&half fall=1 td=12m
meas tran ready_rise2 when v(ready)=$&half rise=1 td=12m

* LEVELS
meas tran reset_at_start find v(reset) at=0
meas tran reset_parked find v(reset) at=3m
meas tran reset_waking find v(reset) at=10m
meas tran ready_waking find v(ready) at=10m
meas tran ready_serving find v(ready) at=12.5m
meas tran range_fine find v(range) at=12.5m
meas tran range_wide find v(range) at=24m

* CYCLES
* Requests are asynchronous, so their delay is n to n+1 cycles and is judged at n+0.5.
let release_cycles = (reset_release - 1m) / period
let wake_first_cycles = (ready_rise - reset_release) / period
let request_cycles = (reset_park - 13m) / period
let ready_drop_cycles = (ready_drop - reset_park) / period
let lead_cycles = (range_rise - reset_park) / period
let park_range_cycles = (reset_release2 - range_rise) / period
let wake_range_cycles = (ready_rise2 - reset_release2) / period

* CHECKS
let rail = 0.01 * supply
let failures = 0
let failures = failures + (abs(release_cycles - (park_cycles + 1.5)) gt 0.5)
let failures = failures + (abs(wake_first_cycles - wake_cycles) gt 0.5)
let failures = failures + (abs(request_cycles - 2.5) gt 0.5)
let failures = failures + (abs(ready_drop_cycles) gt 0.5)
let failures = failures + (abs(lead_cycles - range_lead) gt 0.5)
let failures = failures + (abs(park_range_cycles - park_cycles) gt 0.5)
let failures = failures + (abs(wake_range_cycles - wake_cycles) gt 0.5)
let failures = failures + (abs(reset_at_start - supply) gt rail) + (abs(reset_parked - supply) gt rail)
let failures = failures + (abs(reset_waking) gt rail)
let failures = failures + (abs(ready_waking) gt rail) + (abs(ready_serving - supply) gt rail)
let failures = failures + (abs(range_fine) gt rail) + (abs(range_wide - supply) gt rail)

echo "supply_v = $&supply"
echo "release_cycles = $&release_cycles"
echo "wake_first_cycles = $&wake_first_cycles"
echo "request_cycles = $&request_cycles"
echo "ready_drop_cycles = $&ready_drop_cycles"
echo "lead_cycles = $&lead_cycles"
echo "park_range_cycles = $&park_range_cycles"
echo "wake_range_cycles = $&wake_range_cycles"
echo "reset_at_start_v = $&reset_at_start"
echo "reset_parked_v = $&reset_parked"
echo "reset_waking_v = $&reset_waking"
echo "ready_waking_v = $&ready_waking"
echo "ready_serving_v = $&ready_serving"
echo "range_fine_v = $&range_fine"
echo "range_wide_v = $&range_wide"
echo "failures = $&failures"
.endc

.end
