* temperature amplifier, TOUT = 18/8 x VPTAT
.subckt tempamp VDD VSS VPTAT TOUT SENSE IB

* bias input, 1 uA
XPBIAS IB IB VDD VDD sg13_hv_pmos w=2u l=2u

* input stage, 1 uA tail
XPTAIL tail IB VDD VDD sg13_hv_pmos w=2u l=2u
XPFB mirror feedback tail tail sg13_hv_pmos w=20u l=1u ng=2
XPIN stage1 VPTAT tail tail sg13_hv_pmos w=20u l=1u ng=2
XNMIR mirror mirror VSS VSS sg13_hv_nmos w=1u l=2u
XNOUT stage1 mirror VSS VSS sg13_hv_nmos w=1u l=2u

* output stage, 9 uA pull-up
XPLOAD TOUT IB VDD VDD sg13_hv_pmos w=18u l=2u ng=6
XNDRIVE TOUT stage1 VSS VSS sg13_hv_nmos w=40u l=1u ng=8

* stage1 clamp, 0.5 uA
* Each sampling kick cuts the pull-up into slewing, and the input stage then
* winds stage1 down to the rail, so TOUT overshot by over 100 mV at ss_cold.
* The clamp catches stage1 just below the level that turns XNDRIVE off. The
* bottom diode runs at 1/20 of the density of XNDRIVE, so that level tracks it
* over corners. Its leakage costs about 2 mV at TOUT.
XPCLAMP clampbias IB VDD VDD sg13_hv_pmos w=1u l=2u
XNCLAMPTOP clampbias clampbias clampmid VSS sg13_hv_nmos w=1u l=2u
XNCLAMPBOT clampmid clampmid VSS VSS sg13_hv_nmos w=48u l=1u ng=8
XNCLAMP VDD clampbias stage1 VSS sg13_hv_nmos w=1u l=8u

* Miller compensation
XCC TOUT miller cap_cmim w=16u l=16u
XRZ miller stage1 VSS rppd w=0.5u l=100u

* gain network from SENSE, which the macro joins to TOUT, 10 units over 8 slightly shorter ones, G = 2.2635
* The bottom units are 1.1% shorter than the top ones. That lifts G 0.6% above 2.25 and centres TOUT,
* read at the sampling instants, over the corners: it read 1.1% low at tt and 0.7% high at ff_hot.
* The feedforward cap cancels the pole of the 440 kohm tap with the pair and
* the poly's own capacitance, which cost about 30 degrees of margin.
XCFF SENSE feedback cap_cmim w=16u l=16u
XRF1 SENSE top1 VSS rppd w=0.5u l=197u
XRF2 top1 top2 VSS rppd w=0.5u l=197u
XRF3 top2 top3 VSS rppd w=0.5u l=197u
XRF4 top3 top4 VSS rppd w=0.5u l=197u
XRF5 top4 top5 VSS rppd w=0.5u l=197u
XRF6 top5 top6 VSS rppd w=0.5u l=197u
XRF7 top6 top7 VSS rppd w=0.5u l=197u
XRF8 top7 top8 VSS rppd w=0.5u l=197u
XRF9 top8 top9 VSS rppd w=0.5u l=197u
XRF10 top9 feedback VSS rppd w=0.5u l=197u
XRG1 feedback bottom1 VSS rppd w=0.5u l=194.9u
XRG2 bottom1 bottom2 VSS rppd w=0.5u l=194.9u
XRG3 bottom2 bottom3 VSS rppd w=0.5u l=194.9u
XRG4 bottom3 bottom4 VSS rppd w=0.5u l=194.9u
XRG5 bottom4 bottom5 VSS rppd w=0.5u l=194.9u
XRG6 bottom5 bottom6 VSS rppd w=0.5u l=194.9u
XRG7 bottom6 bottom7 VSS rppd w=0.5u l=194.9u
XRG8 bottom7 VSS VSS rppd w=0.5u l=194.9u

.ends tempamp
