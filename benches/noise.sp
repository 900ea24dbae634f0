* noise: VREF, AGND, REFP, REFN and span noise density from 1 Hz to 100 MHz, integrated by the post script
.include ../cells/paitra.spice
.include fixtures.spice
.include static_macro.spice
XDUT vdd_pin 0 range vref agnd refp refn tout paitra
.include alive.spice
.include nodeset_125c.spice

* At 125 C Newton fails from the nodesets at every corner, and gmin stepping finds the operating
* point of each of the ten analyses in half the time without that first attempt.
.option noopiter

* VREF, AGND and TOUT do not see RANGE, so they are read in the 0.4 V range alone. REFP, REFN and
* the span are read in both.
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

* the span the converter holds, REFP against REFN, with their common noise taken out
noise v(refp,refn) vsupply dec 20 1 100meg
setplot noise9
wrdata noise_span.dat onoise_spectrum

* 0.8 V range
alterparam rng=1
reset
op
let vbg_v = v(xdut.vbg)
let supply_ua = i(vsense) * 1e6
echo "vbg_v supply_ua" > alive_wide.dat
echo "$&vbg_v $&supply_ua" >> alive_wide.dat
noise v(refp) vsupply dec 20 1 100meg
setplot noise11
wrdata noise_refp_wide.dat onoise_spectrum
noise v(refn) vsupply dec 20 1 100meg
setplot noise13
wrdata noise_refn_wide.dat onoise_spectrum
noise v(refp,refn) vsupply dec 20 1 100meg
setplot noise15
wrdata noise_span_wide.dat onoise_spectrum
.endc
.end
