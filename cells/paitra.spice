* Paitra reference macro: core, bias, divider, buffers and decoupling
.include core.spice
.include bias.spice
.include divider.spice
.include refamp.spice
.include reftree.spice
.include agndbuf.spice
.include tempamp.spice

.subckt paitra VDD VSS RANGE VREF AGND REFP REFN TOUT

* bandgap and its bias
XCORE VDD VSS VBG VBG VPTAT IREF core
XBIAS VDD VSS IREF IB_AGND IB_VREF IB_REFP IB_REFN IB_TEMP bias
XDIVIDER VBG V09 VSS divider

* output buffers
XVREF VDD VSS VBG VREF_INN VREF IB_VREF refamp
XAGND VDD VSS V09 AGND_INN AGND IB_AGND agndbuf
XREFP VDD VSS V09 FB_INN REFP IB_REFP refamp
XTREE VDD VSS REFP RANGE FB TAPN reftree
XREFN VDD VSS TAPN REFN_INN REFN IB_REFN refamp

* loop probes for Tian's method, zero volts in operation
VLOOPVREF VREF_INN VREF dc 0 ac 0
VLOOPAGND AGND_INN AGND dc 0 ac 0
VLOOPREFP FB_INN FB dc 0 ac 0
VLOOPREFN REFN_INN REFN dc 0 ac 0
XTEMP VDD VSS VPTAT TOUT IB_TEMP tempamp

* VBG decap, 20 pF
XCVBG1 VBG VSS cap_cmim w=57.7u l=57.7u
XCVBG2 VBG VSS cap_cmim w=57.7u l=57.7u
XCVBG3 VBG VSS cap_cmim w=57.7u l=57.7u
XCVBG4 VBG VSS cap_cmim w=57.7u l=57.7u

* AGND decap, 20 pF
XCAGND1 AGND VSS cap_cmim w=57.7u l=57.7u
XCAGND2 AGND VSS cap_cmim w=57.7u l=57.7u
XCAGND3 AGND VSS cap_cmim w=57.7u l=57.7u
XCAGND4 AGND VSS cap_cmim w=57.7u l=57.7u

* TOUT decap, 4.8 pF: more costs the temperature amplifier its phase margin
XCTOUT1 TOUT VSS cap_cmim w=40u l=40u
XCTOUT2 TOUT VSS cap_cmim w=40u l=40u

* routing between blocks
XCWVBG VBG VSS cparasitic c=60f
XCWV09 V09 VSS cparasitic c=40f
XCWVPTAT VPTAT VSS cparasitic c=30f
XCWREFP REFP VSS cparasitic c=50f
XCWFB FB VSS cparasitic c=20f
XCWTAPN TAPN VSS cparasitic c=20f
XCWIREF IREF VSS cparasitic c=20f
.ends
