* agnd_kick: the AGND buffer alone with its decap and a sampled load, from an ideal V09
.include ../cells/agndbuf.spice
.include fixtures.spice
.param bias=1u cload=4p

* The bias block's PTAT current is 0.71 of typical at ss_cold and 1.3 at ff_hot, so run those
* corners with bias=0.71u and bias=1.3u.

VSUPPLY supply_src 0 dc {vdd}
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

* V09 and bias current
V09 v09 0 dc 0.9
IAGND ib_agnd 0 dc {bias}

XCLOCKS phi1_gate phi1_gate_b phi2_gate supply_src 0 sampling_clocks start=2u
XLAGND agnd phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_load cload={cload}

XAGND vdd_pin 0 v09 agnd agnd ib_agnd agndbuf

* AGND decap, 20 pF, as in the macro
XCAGND1 agnd 0 cap_cmim w=57.7u l=57.7u
XCAGND2 agnd 0 cap_cmim w=57.7u l=57.7u
XCAGND3 agnd 0 cap_cmim w=57.7u l=57.7u
XCAGND4 agnd 0 cap_cmim w=57.7u l=57.7u

.nodeset v(agnd)=0.9

.control
set wr_singlescale
set wr_vecnames
save v(phi1_gate) v(phi1_gate_b) v(agnd) i(vsense)
tran 0.5n 8u 0 5n
wrdata agnd_kick.dat v(phi1_gate) v(phi1_gate_b) v(agnd) i(vsense)

* quiescent current before the clocks start, then AGND at the last three switch openings
* The opening is taken where the NMOS switch gate crosses half the supply, about a nanosecond
* after the departure that main reads, which the slow tail of the recovery does not notice.
meas tran idle_current avg i(vsense) from=1u to=2u
let half = vecmax(v(phi1_gate)) / 2
meas tran open4 when v(phi1_gate)=$&half fall=4
meas tran open5 when v(phi1_gate)=$&half fall=5
meas tran open6 when v(phi1_gate)=$&half fall=6
meas tran agnd4 find v(agnd) at=$&open4
meas tran agnd5 find v(agnd) at=$&open5
meas tran agnd6 find v(agnd) at=$&open6
meas tran agnd_low min v(agnd) from=5u to=8u
let held = (agnd4 + agnd5 + agnd6) / 3
let idle = idle_current * 1e6
let err = 100 * (held / 0.9 - 1)
echo "idle_ua = $&idle"
echo "agnd_held_v = $&held"
echo "agnd_held_err_pct = $&err"
.endc
.end
