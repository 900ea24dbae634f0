* Testbench parts around the macro: supply path, clock and RANGE drivers, sampled loads

* board and package path of the shared 3.3 V rail
.subckt supply_path source pin
RSOURCE source middle 1
LSOURCE middle pin 5n
.ends

* hv inverter as the ADC's digital would drive it
.subckt hv_inverter in out vdd vss
XMP out in vdd vdd sg13_hv_pmos w=2u l=0.45u
XMN out in vss vss sg13_hv_nmos w=1u l=0.45u
.ends

* two-inverter buffer for a logic level
.subckt logic_driver in out vdd vss
XI1 in middle vdd vss hv_inverter
XI2 middle out vdd vss hv_inverter
.ends

* 1 MHz non-overlapping sampling clocks, phase 1 samples, phase 2 discharges
* Phase 2 starts high, so no sampling plate floats in the operating point. Nothing is sampled
* before start.
.subckt sampling_clocks phi1 phi1_b phi2 vdd vss start=0
VPHI1 phi1_ideal vss PULSE(0 {vdd} {start+20n} 2n 2n 466n 1u)
VPHI2 phi2_ideal vss PULSE({vdd} 0 {start} 2n 2n 516n 1u)
XI1 phi1_ideal phi1_b vdd vss hv_inverter
XI2 phi1_b phi1 vdd vss hv_inverter
XD2 phi2_ideal phi2 vdd vss logic_driver
.ends

* the converter's sampling capacitor on one reference output, 2 pF unless cload says otherwise
* A CMOS switch: an NMOS alone injected millivolts into the output as it opened.
* The plate stays square and scales from the 36.5 um one of 2 pF, so the default is unchanged.
.subckt sampled_load out phi1 phi1_b phi2 vss vdd cload=2p
XMSAMPLEN out phi1 plate vss sg13_hv_nmos w=1u l=0.5u
XMSAMPLEP out phi1_b plate vdd sg13_hv_pmos w=2u l=0.5u
XMRESET plate phi2 vss vss sg13_hv_nmos w=4u l=0.45u
XCSAMPLE plate vss cap_cmim w={36.5u*sqrt(cload/2p)} l={36.5u*sqrt(cload/2p)}
.ends

* every output of the macro sampled
.subckt sampled_outputs vref agnd refp refn tout phi1 phi1_b phi2 vss vdd cload=2p
XLVREF vref phi1 phi1_b phi2 vss vdd sampled_load cload={cload}
XLAGND agnd phi1 phi1_b phi2 vss vdd sampled_load cload={cload}
XLREFP refp phi1 phi1_b phi2 vss vdd sampled_load cload={cload}
XLREFN refn phi1 phi1_b phi2 vss vdd sampled_load cload={cload}
XLTOUT tout phi1 phi1_b phi2 vss vdd sampled_load cload={cload}
.ends
