* model: the REFP and REFN refamps with their tree at 125 C, both ranges: their own noise at REFP,
* REFN and the span, and the transfer from V09 to REFP and REFN
.include header.spice
.include cells.spice
.include noise_input.spice
.include benches/fixtures.spice

* the macro's cmim decap on REFP and REFN, its side in metres
.param decap_side=80u

.param rng=0
VSUPPLY vdd 0 dc {vdd}
VV09 v09 0 dc {v09_dc} ac 1
VRANGE range 0 dc {rng*vdd}
XREFP vdd 0 v09 fb refp ib refamp
XTREE vdd 0 refp range fb tapn reftree
XREFN vdd 0 tapn refn refn ib_refn refamp

* IREF from the bias block is PTAT, 1 uA at 27 C
IBIAS ib 0 dc {1u*(125+273.15)/300.15}
IBIASN ib_refn 0 dc {1u*(125+273.15)/300.15}

* wiring and decoupling as in the macro
XCWREFP refp 0 cparasitic c=50f
XCWFB fb 0 cparasitic c=20f
XCWTAPN tapn 0 cparasitic c=20f
XCDECAPP refp 0 cap_cmim w={decap_side} l={decap_side}
XCDECAPN refn 0 cap_cmim w={decap_side} l={decap_side}

* the converter's 2 pF samplers in the sampling phase, as the noise bench holds them
VSAMPLE sample 0 {vdd}
VSAMPLE_B sample_b 0 0
XLREFP refp sample sample_b 0 0 vdd sampled_load
XLREFN refn sample sample_b 0 0 vdd sampled_load

.nodeset v(refp)={1.100+0.2*rng} v(fb)={v09_dc} v(tapn)={0.700-0.2*rng} v(refn)={0.700-0.2*rng}

.control
set wr_singlescale
set wr_vecnames
* reset restores the header's corner temperature, so 125 C is set again after each one
foreach range 0 1
  alterparam rng=$range
  reset
  option temp=125
  op
  echo "refp refn" > refamp_op_$range
  echo "$&v(refp) $&v(refn)" >> refamp_op_$range
  destroy all
  ac dec 20 1 100meg
  wrdata refamp_gain_$range v(refp) v(refn)
  destroy all
  noise v(refp) vv09 dec 20 1 100meg
  setplot noise1
  wrdata refamp_refp_$range onoise_spectrum
  destroy all
  noise v(refn) vv09 dec 20 1 100meg
  setplot noise1
  wrdata refamp_refn_$range onoise_spectrum
  destroy all
  noise v(refp,refn) vv09 dec 20 1 100meg
  setplot noise1
  wrdata refamp_span_$range onoise_spectrum
  destroy all
end
.endc
.end
