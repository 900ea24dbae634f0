* model: the Brokaw cell's rppd resistors as drawn in the core, each held at its own bias
.include header.spice

* R1 from node E to VSS, R2 from Q2's emitters to node E
VR1 r1_top 0 0.50
XR1 r1_top 0 0 rppd w=2u l=645u
VR2_BOTTOM r2_bottom 0 0.50
VR2 r2_top r2_bottom 0.054
XR2 r2_top r2_bottom 0 rppd w=2u l=168u

* base divider, from VBG to the bases and from the bases to VSS
VTOP_BOTTOM top_bottom 0 1.05
VTOP top_top top_bottom 0.15
XRtop top_top top_bottom 0 rppd w=0.5u l=302u
VBOTTOM bottom_top 0 1.05
XRbottom bottom_top 0 0 rppd w=0.5u l=2010u

.control
echo "temperature r1 r2 rtop rbottom" > resistors.dat
foreach temperature -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$temperature
  op
  let r1 = 0.50 / -i(vr1)
  let r2 = 0.054 / -i(vr2)
  let rtop = 0.15 / -i(vtop)
  let rbottom = 1.05 / -i(vbottom)
  echo "$temperature $&r1 $&r2 $&rtop $&rbottom" >> resistors.dat
  destroy all
end
.endc
.end
