* model: the V09 divider and its filter at 125 C, VBG to V09 and the divider's own noise at V09
.include header.spice
.include cells.spice
.include noise_input.spice

VVBG vbg 0 dc {vbg_dc} ac 1
XDIVIDER vbg v09 0 divider
XCWV09 v09 0 cparasitic c=40f

.control
set wr_singlescale
set wr_vecnames
option temp=125
ac dec 20 1 100meg
wrdata divider_gain v(v09)
destroy all
noise v(v09) vvbg dec 20 1 100meg
setplot noise1
wrdata divider_noise onoise_spectrum
.endc
.end
