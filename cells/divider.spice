* V09 divider, 12 equal rppd units of 100 kohm, tapped at 9
.subckt divider VBG V09 VSS

* upper leg, 3 units
XRU1 VBG upper1 VSS rppd w=0.5u l=197u
XRU2 upper1 upper2 VSS rppd w=0.5u l=197u
XRU3 upper2 V09 VSS rppd w=0.5u l=197u

* lower leg, 9 units
XRL1 V09 lower1 VSS rppd w=0.5u l=197u
XRL2 lower1 lower2 VSS rppd w=0.5u l=197u
XRL3 lower2 lower3 VSS rppd w=0.5u l=197u
XRL4 lower3 lower4 VSS rppd w=0.5u l=197u
XRL5 lower4 lower5 VSS rppd w=0.5u l=197u
XRL6 lower5 lower6 VSS rppd w=0.5u l=197u
XRL7 lower6 lower7 VSS rppd w=0.5u l=197u
XRL8 lower7 lower8 VSS rppd w=0.5u l=197u
XRL9 lower8 VSS VSS rppd w=0.5u l=197u

* tap filter, 32 pF
* Sized for a 27 kHz pole at best-case passives and 125 C, where the
* tap resistance is about 8% below typical.
XCF1 V09 VSS cap_cmim w=60u l=60u
XCF2 V09 VSS cap_cmim w=60u l=60u
XCF3 V09 VSS cap_cmim w=60u l=60u
XCF4 V09 VSS cap_cmim w=60u l=60u
XCF5 V09 VSS cap_cmim w=60u l=60u
XCF6 V09 VSS cap_cmim w=60u l=60u

.ends divider
