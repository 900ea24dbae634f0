* model: the VREF follower of VBG, its output against its input at each temperature
.include header.spice
.include cells.spice

VDD vdd 0 {vdd}
VIN vbg 0 1.195 ac 1
XVREF vdd 0 vbg vref vref ib vrefamp

* VREF decap as in the macro, on which the follower is compensated
XCVREF1 vref 0 cap_cmim w=57.7u l=57.7u
XCVREF2 vref 0 cap_cmim w=57.7u l=57.7u
XCVREF3 vref 0 cap_cmim w=57.7u l=57.7u
XCVREF4 vref 0 cap_cmim w=57.7u l=57.7u
XCVREF5 vref 0 cap_cmim w=57.7u l=57.7u
XCVREF6 vref 0 cap_cmim w=57.7u l=57.7u
XCVREF7 vref 0 cap_cmim w=57.7u l=57.7u
XCVREF8 vref 0 cap_cmim w=57.7u l=57.7u
XCVREF9 vref 0 cap_cmim w=57.7u l=57.7u
XCVREF10 vref 0 cap_cmim w=57.7u l=57.7u
XCVREF11 vref 0 cap_cmim w=57.7u l=57.7u

* The bias block gives the follower half of IREF, which is PTAT, about 1 uA at 27 C.
IBIAS ib 0 dc 0.5u

.control
echo "temperature offset_uv" > follower.dat
foreach temperature -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$temperature
  let bias = 0.5e-6 * ($temperature + 273.15) / 300.15
  alter ibias dc = bias
  op
  let offset_uv = (v(vref) - v(vbg)) * 1e6
  echo "$temperature $&offset_uv" >> follower.dat
  destroy all
end

* the follower's own noise at 125 C, with a quiet input
alter ibias dc = 0.5e-6 * (125 + 273.15) / 300.15
option temp=125
set wr_singlescale
set wr_vecnames
noise v(vref) vin dec 20 1 100meg
setplot noise1
wrdata follower_noise onoise_spectrum
.endc
.end
