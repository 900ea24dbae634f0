* Paitra reference macro: core, bias, divider, buffers and decoupling
.include core.spice
.include bias.spice
.include divider.spice
.include refamp.spice
.include vrefamp.spice
.include reftree.spice
.include agndbuf.spice
.include tempamp.spice

* The blocks, with each feedback loop's two ends on a pair of pins. The stability benches open one
* pair in a bench-level copy of the macro; paitra below joins every pair.
.subckt paitra_blocks VDD VSS RANGE VREF AGND REFP REFN TOUT VBG VSENSE VREF_INN AGND_INN FB FB_INN
+ REFN_INN TOUT_SENSE

* bandgap and its bias
XCORE VDD VSS VBG VSENSE VPTAT IREF core
XBIAS VDD VSS IREF IB_AGND IB_VREF IB_REFP IB_REFN IB_TEMP bias
XDIVIDER VBG V09 VSS divider

* output buffers
XVREF VDD VSS VBG VREF_INN VREF IB_VREF vrefamp
XAGND VDD VSS V09 AGND_INN AGND IB_AGND agndbuf
XREFP VDD VSS V09 FB_INN REFP IB_REFP refamp
XTREE VDD VSS REFP RANGE FB TAPN reftree
XREFN VDD VSS TAPN REFN_INN REFN IB_REFN refamp
XTEMP VDD VSS VPTAT TOUT TOUT_SENSE IB_TEMP tempamp

* VBG decap, 20 pF
XCVBG1 VBG VSS cap_cmim w=57.7u l=57.7u
XCVBG2 VBG VSS cap_cmim w=57.7u l=57.7u
XCVBG3 VBG VSS cap_cmim w=57.7u l=57.7u
XCVBG4 VBG VSS cap_cmim w=57.7u l=57.7u

* VREF decap, 55 pF: the follower's output pole sits on it
XCVREF1 VREF VSS cap_cmim w=57.7u l=57.7u
XCVREF2 VREF VSS cap_cmim w=57.7u l=57.7u
XCVREF3 VREF VSS cap_cmim w=57.7u l=57.7u
XCVREF4 VREF VSS cap_cmim w=57.7u l=57.7u
XCVREF5 VREF VSS cap_cmim w=57.7u l=57.7u
XCVREF6 VREF VSS cap_cmim w=57.7u l=57.7u
XCVREF7 VREF VSS cap_cmim w=57.7u l=57.7u
XCVREF8 VREF VSS cap_cmim w=57.7u l=57.7u
XCVREF9 VREF VSS cap_cmim w=57.7u l=57.7u
XCVREF10 VREF VSS cap_cmim w=57.7u l=57.7u
XCVREF11 VREF VSS cap_cmim w=57.7u l=57.7u

* AGND decap, 20 pF
XCAGND1 AGND VSS cap_cmim w=57.7u l=57.7u
XCAGND2 AGND VSS cap_cmim w=57.7u l=57.7u
XCAGND3 AGND VSS cap_cmim w=57.7u l=57.7u
XCAGND4 AGND VSS cap_cmim w=57.7u l=57.7u

* TOUT decap, 4.8 pF: more costs the temperature amplifier its phase margin
XCTOUT1 TOUT VSS cap_cmim w=40u l=40u
XCTOUT2 TOUT VSS cap_cmim w=40u l=40u

* REFP and REFN decaps, 9.6 pF each
* They hold the sampling kick near 100 mV. Much more puts the output pole below the loop's
* crossover and slows the settling.
XCREFP REFP VSS cap_cmim w=80u l=80u
XCREFN REFN VSS cap_cmim w=80u l=80u

* routing between blocks
XCWVBG VBG VSS cparasitic c=60f
XCWV09 V09 VSS cparasitic c=40f
XCWVPTAT VPTAT VSS cparasitic c=30f
XCWREFP REFP VSS cparasitic c=50f
XCWFB FB VSS cparasitic c=20f
XCWTAPN TAPN VSS cparasitic c=20f
XCWIREF IREF VSS cparasitic c=20f
.ends paitra_blocks

.subckt paitra VDD VSS RANGE VREF AGND REFP REFN TOUT
XBLOCKS VDD VSS RANGE VREF AGND REFP REFN TOUT VBG VBG VREF AGND FB FB REFN TOUT paitra_blocks
.ends paitra
