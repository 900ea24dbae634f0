* AGND buffer, one-stage PMOS-input OTA, 20 uA
.subckt agndbuf VDD VSS INP INN OUT IB

* bias input, 1 uA
XPBIAS IB IB VDD VDD sg13_hv_pmos w=2u l=2u

* tail cascode gate, two 0.5 uA branches
* The long diode sits about 0.35 V below the tail gate, which sets the tail VDS.
XPCOPY nbias IB VDD VDD sg13_hv_pmos w=1u l=2u
XNDIODE nbias nbias VSS VSS sg13_hv_nmos w=1u l=4u
XNSINK cascode nbias VSS VSS sg13_hv_nmos w=1u l=4u
XPCASBIAS cascode cascode VDD VDD sg13_hv_pmos w=1u l=16u

* cascoded tail, 18 uA
XPTAIL tail_drain IB VDD VDD sg13_hv_pmos w=36u l=2u ng=6
XPCAS tail cascode tail_drain VDD sg13_hv_pmos w=36u l=1u ng=6

* input pair on its own well
* Wide and short for gm, so that the kick recovers within the sampling phase.
XPINP mirror INP tail tail sg13_hv_pmos w=80u l=0.5u ng=8
XPINN OUT INN tail tail sg13_hv_pmos w=80u l=0.5u ng=8

* mirror load
XNMIR mirror mirror VSS VSS sg13_hv_nmos w=4u l=2u
XNOUT OUT mirror VSS VSS sg13_hv_nmos w=4u l=2u

.ends agndbuf
