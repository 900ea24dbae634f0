* reference buffer amplifier
.subckt refamp VDD VSS INP INN OUT IB

* bias input, 1 uA
XMB IB IB VDD VDD sg13_hv_pmos w=2u l=2u ng=1

* input stage, 5 uA tail
XMT tail IB VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XMP1 mirror INN tail tail sg13_hv_pmos w=20u l=1u ng=4
XMP2 first INP tail tail sg13_hv_pmos w=20u l=1u ng=4
XMN1 mirror mirror VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMN2 first mirror VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* output stage, 30 uA pull-up
* The pull-up alone recharges the 2 pF sampling kick (2.6 pC), so it sets the settling time and must not shrink.
XMO OUT first VSS VSS sg13_hv_nmos w=24u l=2u ng=4
XMU OUT IB VDD VDD sg13_hv_pmos w=60u l=2u ng=12

* Miller compensation, 0.54 pF
* RZ (13 kohm) sits well above 1/gm of XMO, so its zero lands in the left half plane near the output pole.
XRZ first comp VSS rppd w=1u l=50u
XCC comp OUT cap_cmim w=19u l=19u
.ends refamp
