* Paitra bandgap core: Brokaw pair, cascoded loads, folded Miller amplifier, start-up
.include core_pair.spice

.subckt core VDD VSS VBG VSENSE VPTAT IREF

* Brokaw pair, Q1 16 units, Q2 128 units
Xpair collector1 collector2 base VPTAT emitter2 VSS core_pair
XR2 emitter2 VPTAT VSS rppd w=2u l=168u
XR1 VPTAT VSS VSS rppd w=2u l=645u

* base divider, fed from VSENSE, which the macro joins to VBG
XRtop VSENSE base VSS rppd w=0.5u l=302u
XRbottom base VSS VSS rppd w=0.5u l=2010u

* collector cascodes
XMcascode1 sense1 cascode_gate collector1 VSS sg13_hv_nmos w=10u l=2u ng=2
XMcascode2 sense2 cascode_gate collector2 VSS sg13_hv_nmos w=10u l=2u ng=2

* degenerated diode loads
XMload1 sense1 sense1 load1 VDD sg13_hv_pmos w=20u l=10u ng=4
XRload1 VDD load1 VSS rppd w=1u l=308u
XMload2 sense2 sense2 load2 VDD sg13_hv_pmos w=20u l=10u ng=4
XRload2 VDD load2 VSS rppd w=1u l=308u

* Tie the sense nodes to VDD above the loop bandwidth, so the PMOS copies keep their VSG under supply ripple.
* XCsupply1 is larger because sense2 also carries the copies' gates. Both nodes must track VDD
* equally, or ripple above 300 kHz turns differential at the amplifier input.
XCsupply1 sense1 VDD cap_cmim w=44.7u l=44.7u
XCsupply2 sense2 VDD cap_cmim w=36.5u l=36.5u

* Gates of the sources that feed the amplifier and VBG are filtered and tied to VDD, so
* neither supply ripple nor the sense signal reaches VBG through them.
XRfilter sense2 pbias VSS rppd w=0.5u l=240u
XCfilter pbias VDD cap_cmim w=51.6u l=51.6u

* cascode gate, one VGS above the base side
* XRcascode_source is drawn as one bent rppd. As a string of units its joint nets near VDD folded
* gmin stepping at 125 C, and the extracted macro found no operating point there.
XMcascode_source cascode_gate pbias cascode_source VDD sg13_hv_pmos w=4u l=10u
XRcascode_source VDD cascode_source VSS rppd w=0.5u l=770u
XMcascode_diode cascode_gate cascode_gate cascode_foot VSS sg13_hv_nmos w=2u l=2u
XRcascode_foot cascode_foot VBG VSS rppd w=0.5u l=192u

* IREF copy
XMiref IREF sense2 iref_source VDD sg13_hv_pmos w=8u l=10u ng=2
XRiref VDD iref_source VSS rppd w=1u l=770u

* amplifier bias
XMbias nbias sense2 bias_source VDD sg13_hv_pmos w=4u l=10u
XRbias VDD bias_source VSS rppd w=0.5u l=770u
XMbias_diode nbias nbias VSS VSS sg13_hv_nmos w=4u l=10u
XMpcascode_sink pcascode nbias VSS VSS sg13_hv_nmos w=2u l=10u
XMpcascode_diode pcascode pcascode VDD VDD sg13_hv_pmos w=1u l=20u
XCpcascode pcascode VDD cap_cmim w=25.8u l=25.8u

* input pair and tail
XMtail tail nbias VSS VSS sg13_hv_nmos w=3.6u l=10u ng=2
XMinput1 fold_out sense1 tail VSS sg13_hv_nmos w=20u l=10u ng=2
XMinput2 fold_mirror sense2 tail VSS sg13_hv_nmos w=20u l=10u ng=2

* folding sources and cascodes
XMfold1 fold_mirror pbias fold_source1 VDD sg13_hv_pmos w=6u l=10u
XRfold1 VDD fold_source1 VSS rppd w=1u l=1026u
XMfold2 fold_out pbias fold_source2 VDD sg13_hv_pmos w=6u l=10u
XRfold2 VDD fold_source2 VSS rppd w=1u l=1026u
XMfold_cascode1 mirror pcascode fold_mirror VDD sg13_hv_pmos w=4u l=2u
XMfold_cascode2 high_z pcascode fold_out VDD sg13_hv_pmos w=4u l=2u

* NMOS mirror
XMmirror1 mirror mirror VSS VSS sg13_hv_nmos w=8u l=20u ng=2
XMmirror2 high_z mirror VSS VSS sg13_hv_nmos w=8u l=20u ng=2

* output stage
* The source gives about three times VBG's divider load at the operating point, so the loop still
* holds VBG once the start-up lets go at a third of the branch current.
XMoutput VBG high_z VSS VSS sg13_hv_nmos w=8u l=2u
XMoutput_source VBG pbias output_source VDD sg13_hv_pmos w=60u l=10u ng=12
XRoutput_source VDD output_source VSS rppd w=1u l=154u

* Miller compensation
XRnull high_z miller VSS rppd w=0.5u l=200u
XCmiller1 miller VBG cap_cmim w=57.7u l=57.7u
XCmiller2 miller VBG cap_cmim w=57.7u l=57.7u
XCmiller3 miller VBG cap_cmim w=57.7u l=57.7u
XCmiller4 miller VBG cap_cmim w=57.7u l=57.7u
XCmiller5 miller VBG cap_cmim w=57.7u l=57.7u
XCmiller6 miller VBG cap_cmim w=57.7u l=57.7u

* start-up
* The leak: a weak chain gated from VSS pulls startup_gate up, because any gate on VBG with a
* channel at VDD couples supply ripple into VBG. It only has to win at zero core current.
XMstart_pullup1 startup_chain1 VSS VDD VDD sg13_hv_pmos w=0.5u l=100u
XMstart_pullup2 startup_chain2 VSS startup_chain1 VDD sg13_hv_pmos w=0.5u l=100u
XMstart_pullup3 startup_chain3 VSS startup_chain2 VDD sg13_hv_pmos w=0.5u l=100u
XMstart_pullup4 startup_gate VSS startup_chain3 VDD sg13_hv_pmos w=0.5u l=100u

* Disable from a quarter copy of load1. Only Q1's collector current reaches sense1, so the copy
* cannot see the injection, which pulls on sense2.
XMstart_copy start_copy sense1 start_copy_source VDD sg13_hv_pmos w=5u l=10u
XRstart_copy VDD start_copy_source VSS rppd w=1u l=1232u
XMstart_diode start_copy start_copy VSS VSS sg13_hv_nmos w=2u l=10u
XMstart_sink startup_gate start_copy VSS VSS sg13_hv_nmos w=4u l=10u

* the same gate load on sense2, so both sense nodes track VDD alike
XMstart_match VSS sense2 start_match_source VDD sg13_hv_pmos w=5u l=10u
XRstart_match VDD start_match_source VSS rppd w=1u l=1232u

* injector
XMstart_inject sense2 startup_gate VSS VSS sg13_hv_nmos w=0.5u l=20u

.ends core
