* AGND buffer, one-stage PMOS-input OTA, 31 uA
.subckt agndbuf VDD VSS INP INN OUT IB

* bias input, 1 uA
XPBIAS IB IB VDD VDD sg13_hv_pmos w=2u l=2u

* tail cascode gate, two 0.5 uA branches
* The long diode sits about 0.35 V below the tail gate, which sets the tail VDS.
XPCOPY nbias IB VDD VDD sg13_hv_pmos w=1u l=2u
XNDIODE nbias nbias VSS VSS sg13_hv_nmos w=1u l=4u
XNSINK cascode nbias VSS VSS sg13_hv_nmos w=1u l=4u
XPCASBIAS cascode cascode VDD VDD sg13_hv_pmos w=1u l=16u

* cascoded tail, 30 uA
* The sampled load's kick is about 150 mV on 24 pF, and the tail slews it back before the pair
* turns linear. At 18 uA the reading at the switch opening was still 2% low at ss_cold with 4 pF.
XPTAIL tail_drain IB VDD VDD sg13_hv_pmos w=60u l=2u ng=10
XPCAS tail cascode tail_drain VDD sg13_hv_pmos w=60u l=1u ng=10

* input pair on its own well
* Twice the former width keeps the pair near weak inversion at 15 uA a side, so the Gm and the
* unity-gain bandwidth (2.2 MHz at tt on the 20 pF decap) grow with the tail.
XPINP mirror INP tail tail sg13_hv_pmos w=160u l=0.5u ng=8
XPINN OUT INN tail tail sg13_hv_pmos w=160u l=0.5u ng=8

* mirror load
XNMIR mirror mirror VSS VSS sg13_hv_nmos w=4u l=2u
XNOUT OUT mirror VSS VSS sg13_hv_nmos w=4u l=2u

.ends agndbuf
