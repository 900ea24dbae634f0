* noise: VREF, AGND, REFP and REFN noise density from 1 Hz to 100 MHz, integrated by the post script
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
* The converter's 2 pF sampler has tens of MHz of bandwidth, so each output is integrated to 100 MHz
* as well as to the specification's 1 MHz.
noise v(vref) vsupply dec 20 1 100meg
setplot noise1
wrdata noise.dat onoise_spectrum
noise v(agnd) vsupply dec 20 1 100meg
setplot noise3
wrdata noise_agnd.dat onoise_spectrum
noise v(refp) vsupply dec 20 1 100meg
setplot noise5
wrdata noise_refp.dat onoise_spectrum
noise v(refn) vsupply dec 20 1 100meg
setplot noise7
wrdata noise_refn.dat onoise_spectrum
.endc
.end
