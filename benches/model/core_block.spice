* model: the core with its next stages as in the macro, between vdd and ground
XCORE vdd 0 vbg vbg vptat iref core
XBIAS vdd 0 iref vdd vdd vdd vdd vdd bias
XDIVIDER vbg v09 0 divider

* VBG decap
XCVBG1 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG2 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG3 vbg 0 cap_cmim w=57.7u l=57.7u
XCVBG4 vbg 0 cap_cmim w=57.7u l=57.7u
