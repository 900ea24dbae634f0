* noise: VREF noise density from 1 Hz to 1 MHz, integrated by the post script
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
XDUT vdd_pin 0 range vref agnd refp refn tout paitra
.include alive.spice
.include nodeset_125c.spice

* RANGE does not reach VREF. In the 0.8 V range at 125 C ngspice finds no operating point at tt,
* so the noise run holds the 0.4 V range.
.param rng=0
.control
set wr_singlescale
set wr_vecnames
noise v(vref) vsupply dec 20 1 1meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
