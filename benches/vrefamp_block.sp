* vrefamp_block: VREF follower with its decap and sampled load, from an ideal VBG
.include ../cells/vrefamp.spice
.include fixtures.spice
.param bias=0.5u

* The bias block's PTAT current is 0.71 of typical at ss_cold and 1.3 at ff_hot, so run those
* corners with bias=0.355u and bias=0.65u.

VSUPPLY supply_src 0 dc {vdd}
XPATH supply_src vdd_sense supply_path
VSENSE vdd_sense vdd_pin 0

* VBG and bias current
VBG vbg 0 dc 1.2 ac 0
IVREF ib_vref 0 dc {bias}

XCLOCKS phi1_gate phi1_gate_b phi2_gate supply_src 0 sampling_clocks start=2u
XLVREF vref phi1_gate phi1_gate_b phi2_gate 0 supply_src sampled_load

* follower opened at its INN pin by Tian's probe, which carries no signal in the transient
XVREF vdd_pin 0 vbg drive vref ib_vref vrefamp
VPROBE drive vref dc 0 ac 0
ITIAN 0 vref dc 0 ac 0

* VREF decap of the macro (eleven 57.7 um units) as one plate of the same area
XCVREF vref 0 cap_cmim w=191.4u l=191.4u
CWVBG vbg 0 60f

.control
set wr_singlescale
set wr_vecnames

* operating point, with the sampling switch open
* Both poles are estimates: the output devices' gm over 57 pF (decap and sampler), and the pair's
* gm over the 12 pF Miller capacitor.
op
let supply_ua = i(vsense) * 1e6
let offset_mv = (v(vref) - v(vbg)) * 1e3
let gm_output = @n.xvref.xmon.nsg13_hv_nmos[gm] + @n.xvref.xmop.nsg13_hv_pmos[gm]
let output_pole_mhz = gm_output / (2 * pi * 57e-12) * 1e-6
let gbw_mhz = @n.xvref.xmp2.nsg13_hv_pmos[gm] / (2 * pi * 12e-12) * 1e-6
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"
echo "output_pole_mhz = $&output_pole_mhz"
echo "gbw_mhz = $&gbw_mhz"

* loop gain by Tian's method
alter @vprobe[acmag]=1
ac dec 40 10 1g
let loop_return = v(vref)
let loop_drive = v(drive)
alter @vprobe[acmag]=0
alter @itian[acmag]=1
ac dec 40 10 1g
let i_probe = -i(vprobe)
let voltage_ratio = -ac1.loop_return / ac1.loop_drive
let current_ratio = (1 - i_probe) / i_probe
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac crossover_hz when loop_db=0 fall=1
meas ac crossover_phase find loop_phase at=crossover_hz
let pm_deg = crossover_phase + 180
echo "crossover_hz = $&crossover_hz"
echo "pm_deg = $&pm_deg"
alter @itian[acmag]=0

* follower noise at the run's temperature, to 1 MHz and to the sampler's 100 MHz
alter @vbg[acmag]=1
noise v(vref) vbg dec 20 1 1meg
let noise_1m_uv = onoise_total * 1e6
echo "noise_1m_uv = $&noise_1m_uv"
noise v(vref) vbg dec 20 1 100meg
let noise_100m_uv = onoise_total * 1e6
echo "noise_100m_uv = $&noise_100m_uv"
setplot noise4
let density_100k_nv = onoise_spectrum[100] * 1e9
let density_1m_nv = onoise_spectrum[120] * 1e9
echo "density_100k_nv = $&density_100k_nv"
echo "density_1m_nv = $&density_1m_nv"

* sampling at 1 MHz from 2 us; VREF where the switch opens in the last five cycles
tran 1n 32u 0 5n
meas tran supply_kick_ua avg i(vsense) from=27u to=32u
let held_worst_pct = 0
let held_sum = 0
foreach opening 27.488u 28.488u 29.488u 30.488u 31.488u
  meas tran held find v(vref) at=$opening
  let held_pct = 100 * (held / 1.2 - 1)
  let held_sum = held_sum + held
  if abs(held_pct) > abs(held_worst_pct)
    let held_worst_pct = held_pct
  end
end
let held_mean_v = held_sum / 5
meas tran vref_low min v(vref) from=27u to=32u
echo "held_mean_v = $&held_mean_v"
echo "held_worst_pct = $&held_worst_pct"
echo "vref_low_v = $&vref_low"
wrdata vrefamp_block.dat v(vref) v(phi1_gate) v(xvref.first) v(xvref.gate_p)
.endc
.end
