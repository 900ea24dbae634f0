* tempamp_kick: temperature amplifier with its TOUT decap and sampled load, from an ideal VPTAT
.include ../cells/tempamp.spice
.include fixtures.spice
.param bias=1u cload=2p

* The bias block's PTAT currents are 0.71 of typical at ss_cold, so run that corner with bias=0.71u,
* and ff_hot with bias=1.3u, near the ratio of the absolute temperatures.
* VPTAT is the one that puts TOUT on 3.165 mV/K through the gain of 2.2431.

VSUPPLY supply_src 0 dc {vdd}
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

* VPTAT and bias current
BPTAT vptat 0 v = 3.165m * (temper + 273.15) / 2.2431
BNOMINAL nominal 0 v = 3.165m * (temper + 273.15)
ITEMP ib_temp 0 dc {bias}

XCLOCKS phi1_gate phi1_gate_b phi2_gate supply_src 0 sampling_clocks start=2u
XLTOUT tout phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_load cload={cload}

XTEMP vdd_pin 0 vptat tout tout ib_temp tempamp

* TOUT decap and routing as in the macro
XCTOUT1 tout 0 cap_cmim w=40u l=40u
XCTOUT2 tout 0 cap_cmim w=40u l=40u
CWVPTAT vptat 0 30f

.control
set wr_singlescale
set wr_vecnames
save v(phi1_gate) v(phi1_gate_b) v(tout) v(vptat) v(nominal) v(supply_src) i(vsense) v(xtemp.stage1) v(xtemp.gate_p) v(xtemp.feedback)
tran 0.5n 12u 0 5n
wrdata tempamp_kick.dat v(phi1_gate) v(phi1_gate_b) v(tout) v(vptat) i(vsense) v(xtemp.stage1) v(xtemp.gate_p) v(xtemp.feedback)

* TOUT at rest; python3 -m paitra.post kick reads it held at the last switch openings
meas tran tout_nominal avg v(nominal) from=1u to=2u
meas tran tout_rest avg v(tout) from=1.5u to=2u
meas tran tout_low min v(tout) from=10u to=11u
meas tran tout_high max v(tout) from=10u to=11u
meas tran supply_avg avg i(vsense) from=10u to=11u
meas tran supply_rest avg i(vsense) from=1.5u to=2u
meas tran supply_peak max i(vsense) from=10u to=11u
let rest_err_pct = 100 * (tout_rest / tout_nominal - 1)
let supply_ua = supply_avg * 1e6
let rest_supply_ua = supply_rest * 1e6
let peak_supply_ua = supply_peak * 1e6
echo "tout_nominal_v = $&tout_nominal"
echo "tout_rest_v = $&tout_rest"
echo "tout_low_v = $&tout_low"
echo "tout_high_v = $&tout_high"
echo "rest_err_pct = $&rest_err_pct"
echo "supply_ua = $&supply_ua"
echo "rest_supply_ua = $&rest_supply_ua"
echo "peak_supply_ua = $&peak_supply_ua"
.endc
.end
