* Starting guesses for the self-heating nodes, written by tools/nodeset.py from power-ups of
* benches/listing.sp at each corner. Do not edit by hand.
.if (vdd < 3.1)
* 2.97 V, -40 C
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r01c01.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r01c04.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r01c07.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r01c10.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r04c01.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r04c04.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r04c07.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r04c10.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r07c01.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r07c04.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r07c07.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r07c10.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r10c01.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r10c04.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r10c07.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r10c10.t)=0.0011
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c00.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c01.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c02.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c03.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c04.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c05.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c06.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c07.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c08.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c09.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c10.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c11.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c00.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c02.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c03.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c05.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c06.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c08.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c09.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c11.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c00.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c01.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c02.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c03.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c04.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c05.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c06.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c07.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c08.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c09.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c10.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c11.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c00.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c01.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c02.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c03.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c04.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c05.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c06.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c07.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c08.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c09.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c10.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c11.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c00.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c02.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c03.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c05.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c06.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c08.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c09.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c11.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c00.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c01.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c02.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c03.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c04.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c05.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c06.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c07.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c08.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c09.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c10.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c11.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c00.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c01.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c02.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c03.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c04.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c05.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c06.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c07.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c08.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c09.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c10.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c11.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c00.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c02.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c03.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c05.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c06.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c08.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c09.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c11.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c00.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c01.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c02.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c03.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c04.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c05.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c06.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c07.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c08.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c09.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c10.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c11.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c00.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c01.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c02.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c03.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c04.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c05.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c06.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c07.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c08.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c09.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c10.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c11.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c00.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c02.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c03.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c05.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c06.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c08.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c09.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c11.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c00.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c01.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c02.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c03.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c04.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c05.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c06.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c07.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c08.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c09.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c10.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c11.t)=0.0001
.nodeset v(xdut.xblocks.xcore.xr1.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xr2.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrbias.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrbottom.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrcascode_foot.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrcascode_source.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrfilter.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrfold1.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrfold2.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xriref.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrload1.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrload2.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrnull.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xroutput_source.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrtop.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl1.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl2.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl3.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl4.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl5.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl6.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl7.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl8.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl9.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xru1.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xru2.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xru3.dt)=0.0000
.nodeset v(xdut.xblocks.xrefn.xrz.dt)=0.0000
.nodeset v(xdut.xblocks.xrefp.xrz.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf1.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf10.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf2.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf3.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf4.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf5.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf6.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf7.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf8.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf9.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg1.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg2.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg3.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg4.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg5.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg6.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg7.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg8.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrz.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra1.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra10.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra11.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra12.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra13.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra2.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra3.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra4.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra5.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra6.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra7.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra8.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra9.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb1.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb10.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb11.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb2.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb3.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb4.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb5.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb6.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb7.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb8.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb9.dt)=0.0000
.nodeset v(xdut.xblocks.xvref.xrz.dt)=0.0000
.elseif (vdd > 3.5)
* 3.63 V, 125 C
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r01c01.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r01c04.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r01c07.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r01c10.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r04c01.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r04c04.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r04c07.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r04c10.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r07c01.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r07c04.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r07c07.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r07c10.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r10c01.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r10c04.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r10c07.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r10c10.t)=0.0018
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xr1.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xr2.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrbias.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrbottom.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrcascode_foot.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrcascode_source.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrfilter.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrfold1.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrfold2.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xriref.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrload1.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrload2.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrnull.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xroutput_source.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrtop.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl1.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl2.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl3.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl4.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl5.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl6.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl7.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl8.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl9.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xru1.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xru2.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xru3.dt)=0.0000
.nodeset v(xdut.xblocks.xrefn.xrz.dt)=0.0000
.nodeset v(xdut.xblocks.xrefp.xrz.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf1.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf10.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf2.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf3.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf4.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf5.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf6.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf7.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf8.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf9.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg1.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg2.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg3.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg4.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg5.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg6.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg7.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg8.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrz.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra1.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra10.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra11.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra12.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra13.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra2.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra3.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra4.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra5.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra6.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra7.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra8.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra9.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb1.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb10.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb11.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb2.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb3.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb4.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb5.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb6.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb7.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb8.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb9.dt)=0.0000
.nodeset v(xdut.xblocks.xvref.xrz.dt)=0.0000
.else
* 3.3 V, 27 C
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r01c01.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r01c04.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r01c07.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r01c10.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r04c01.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r04c04.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r04c07.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r04c10.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r07c01.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r07c04.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r07c07.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r07c10.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r10c01.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r10c04.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r10c07.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq1_r10c10.t)=0.0015
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r00c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r01c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r02c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r03c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r04c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r05c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r06c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r07c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r08c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r09c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r10c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c00.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c01.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c02.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c03.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c04.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c05.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c06.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c07.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c08.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c09.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c10.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xpair.xq2_r11c11.t)=0.0002
.nodeset v(xdut.xblocks.xcore.xr1.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xr2.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrbias.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrbottom.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrcascode_foot.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrcascode_source.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrfilter.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrfold1.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrfold2.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xriref.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrload1.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrload2.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrnull.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xroutput_source.dt)=0.0000
.nodeset v(xdut.xblocks.xcore.xrtop.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl1.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl2.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl3.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl4.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl5.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl6.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl7.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl8.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xrl9.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xru1.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xru2.dt)=0.0000
.nodeset v(xdut.xblocks.xdivider.xru3.dt)=0.0000
.nodeset v(xdut.xblocks.xrefn.xrz.dt)=0.0000
.nodeset v(xdut.xblocks.xrefp.xrz.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf1.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf10.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf2.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf3.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf4.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf5.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf6.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf7.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf8.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrf9.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg1.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg2.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg3.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg4.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg5.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg6.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg7.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrg8.dt)=0.0000
.nodeset v(xdut.xblocks.xtemp.xrz.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra1.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra10.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra11.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra12.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra13.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra2.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra3.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra4.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra5.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra6.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra7.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra8.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xra9.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb1.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb10.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb11.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb2.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb3.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb4.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb5.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb6.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb7.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb8.dt)=0.0000
.nodeset v(xdut.xblocks.xtree.xrb9.dt)=0.0000
.nodeset v(xdut.xblocks.xvref.xrz.dt)=0.0000
.endif
