* cascoded NMOS mirrors of IREF, one per amplifier
.subckt bias VDD VSS IREF IB_AGND IB_VREF IB_REFP IB_REFN IB_TEMP

* input diode
XMIN IREF IREF VSS VSS sg13_hv_nmos w=2u l=4u

* cascode gate stack at half current
* The stack copies the input diode at equal current density, so every mirror
* device sits at the input's VDS and the outputs stay 1:1 whatever the length.
XMSINK pbias IREF VSS VSS sg13_hv_nmos w=1u l=4u
XPDIODE pbias pbias VDD VDD sg13_hv_pmos w=1u l=4u
XPSOURCE cascode pbias VDD VDD sg13_hv_pmos w=1u l=4u
XMSTACKTOP cascode cascode stack VSS sg13_hv_nmos w=2u l=1u
XMSTACKBOT stack stack VSS VSS sg13_hv_nmos w=1u l=4u

* AGND buffer
XMAGND agnd_source IREF VSS VSS sg13_hv_nmos w=2u l=4u
XCAGND IB_AGND cascode agnd_source VSS sg13_hv_nmos w=4u l=1u

* VREF follower, half current
* VREF carries no settling row, and the follower keeps its margin at half
* current, so its share of the supply budget goes to REFP and REFN.
XMVREF vref_source IREF VSS VSS sg13_hv_nmos w=1u l=4u
XCVREF IB_VREF cascode vref_source VSS sg13_hv_nmos w=2u l=1u

* REFP refamp
XMREFP refp_source IREF VSS VSS sg13_hv_nmos w=2u l=4u
XCREFP IB_REFP cascode refp_source VSS sg13_hv_nmos w=4u l=1u

* REFN refamp
XMREFN refn_source IREF VSS VSS sg13_hv_nmos w=2u l=4u
XCREFN IB_REFN cascode refn_source VSS sg13_hv_nmos w=4u l=1u

* temperature amplifier
XMTEMP temp_source IREF VSS VSS sg13_hv_nmos w=2u l=4u
XCTEMP IB_TEMP cascode temp_source VSS sg13_hv_nmos w=4u l=1u

.ends bias
