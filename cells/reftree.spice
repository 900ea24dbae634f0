* REFP dividers with range selection of FB and TAPN
.subckt reftree VDD VSS REFP RANGE FB TAPN

* range logic
XMI1P range_low RANGE VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMI1N range_low RANGE VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMI2P range_high range_low VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMI2N range_high range_low VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1

* 13-unit tree, 0.8 V span, 50 kohm units
* Each tap carries a cap pair in the tree's own ratio, so it follows REFP at every frequency, and
* the pair filters the tap's thermal noise (tens of nV/rtHz from a 100 kohm tap) below 1 MHz.
XRA1 VSS wide1 VSS rppd w=0.5u l=97u
XRA2 wide1 wide2 VSS rppd w=0.5u l=97u
XRA3 wide2 wide3 VSS rppd w=0.5u l=97u
XRA4 wide3 wide4 VSS rppd w=0.5u l=97u
XRA5 wide4 wide5 VSS rppd w=0.5u l=97u
XRA6 wide5 wide6 VSS rppd w=0.5u l=97u
XRA7 wide6 wide7 VSS rppd w=0.5u l=97u
XRA8 wide7 wide8 VSS rppd w=0.5u l=97u
XRA9 wide8 wide9 VSS rppd w=0.5u l=97u
XRA10 wide9 wide10 VSS rppd w=0.5u l=97u
XRA11 wide10 wide11 VSS rppd w=0.5u l=97u
XRA12 wide11 wide12 VSS rppd w=0.5u l=97u
XRA13 wide12 REFP VSS rppd w=0.5u l=97u
XCA REFP wide9 cap_cmim w=34.6u l=34.6u
XCB9 wide9 VSS cap_cmim w=23.1u l=23.1u
XCA5 REFP wide5 cap_cmim w=25.8u l=25.8u
XCB5 wide5 VSS cap_cmim w=32.7u l=32.7u

* 11-unit tree, 0.4 V span
XRB1 VSS narrow1 VSS rppd w=0.5u l=97u
XRB2 narrow1 narrow2 VSS rppd w=0.5u l=97u
XRB3 narrow2 narrow3 VSS rppd w=0.5u l=97u
XRB4 narrow3 narrow4 VSS rppd w=0.5u l=97u
XRB5 narrow4 narrow5 VSS rppd w=0.5u l=97u
XRB6 narrow5 narrow6 VSS rppd w=0.5u l=97u
XRB7 narrow6 narrow7 VSS rppd w=0.5u l=97u
XRB8 narrow7 narrow8 VSS rppd w=0.5u l=97u
XRB9 narrow8 narrow9 VSS rppd w=0.5u l=97u
XRB10 narrow9 narrow10 VSS rppd w=0.5u l=97u
XRB11 narrow10 REFP VSS rppd w=0.5u l=97u
XCB REFP narrow9 cap_cmim w=54.8u l=54.8u
XCB9N narrow9 VSS cap_cmim w=25.8u l=25.8u
XCA7N REFP narrow7 cap_cmim w=48.3u l=48.3u
XCB7N narrow7 VSS cap_cmim w=36.5u l=36.5u

* feedback tap
XFAN FB range_high wide9 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XFAP FB range_low wide9 VDD sg13_hv_pmos w=2u l=0.5u ng=1
XFBN FB range_low narrow9 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XFBP FB range_high narrow9 VDD sg13_hv_pmos w=2u l=0.5u ng=1

* REFN tap
XTAN TAPN range_high wide5 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XTAP TAPN range_low wide5 VDD sg13_hv_pmos w=2u l=0.5u ng=1
XTBN TAPN range_low narrow7 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XTBP TAPN range_high narrow7 VDD sg13_hv_pmos w=2u l=0.5u ng=1

.ends reftree
