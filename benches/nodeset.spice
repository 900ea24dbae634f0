* Starting guesses for the macro's operating point, written by tools/nodeset.py from the
* operating point at tt (3.3 V, 27 C). Do not edit by hand.
.nodeset v(vref)=1.200
.nodeset v(agnd)=0.900
.nodeset v(refp)={1.100+0.2*rng}
.nodeset v(refn)={0.700-0.2*rng}
.nodeset v(xdut.xblocks.xcore.collector2)=1.247
.nodeset v(xdut.xblocks.xcore.base)=1.040
.nodeset v(xdut.xblocks.xcore.collector1)=1.247
.nodeset v(xdut.vbg)=1.200
.nodeset v(xdut.xblocks.xcore.sense1)={vdd-1.253}
.nodeset v(xdut.xblocks.xcore.sense2)={vdd-1.254}
.nodeset v(xdut.xblocks.xcore.load1)={vdd-0.201}
.nodeset v(xdut.xblocks.xcore.load2)={vdd-0.201}
.nodeset v(xdut.xblocks.xcore.pbias)={vdd-1.254}
.nodeset v(xdut.xblocks.xcore.cascode_source)={vdd-0.201}
.nodeset v(xdut.xblocks.xcore.cascode_foot)=1.250
.nodeset v(xdut.xblocks.iref)=0.790
.nodeset v(xdut.xblocks.xcore.iref_source)={vdd-0.202}
.nodeset v(xdut.xblocks.xcore.nbias)=0.730
.nodeset v(xdut.xblocks.xcore.bias_source)={vdd-0.201}
.nodeset v(xdut.xblocks.xcore.pcascode)={vdd-1.250}
.nodeset v(xdut.xblocks.xcore.tail)={vdd-2.123}
.nodeset v(xdut.xblocks.xcore.fold_out)={vdd-0.340}
.nodeset v(xdut.xblocks.xcore.fold_mirror)={vdd-0.340}
.nodeset v(xdut.xblocks.xcore.fold_source1)={vdd-0.189}
.nodeset v(xdut.xblocks.xcore.fold_source2)={vdd-0.189}
.nodeset v(xdut.xblocks.xcore.mirror)=0.727
.nodeset v(xdut.xblocks.xcore.high_z)=0.640
.nodeset v(xdut.xblocks.xcore.output_source)={vdd-0.230}
.nodeset v(xdut.xblocks.xcore.miller)=0.640
.nodeset v(xdut.xblocks.xcore.startup_chain1)={vdd-0.255}
.nodeset v(xdut.xblocks.xcore.startup_gate)=0.118
.nodeset v(xdut.xblocks.xbias.pbias)={vdd-1.026}
.nodeset v(xdut.xblocks.xbias.stack)=0.794
.nodeset v(xdut.xblocks.xbias.agnd_source)=0.794
.nodeset v(xdut.xblocks.ib_agnd)={vdd-0.904}
.nodeset v(xdut.xblocks.xbias.vref_source)=0.802
.nodeset v(xdut.xblocks.ib_vref)={vdd-0.817}
.nodeset v(xdut.xblocks.xbias.refp_source)=0.794
.nodeset v(xdut.xblocks.ib_refp)={vdd-0.904}
.nodeset v(xdut.xblocks.xbias.refn_source)=0.794
.nodeset v(xdut.xblocks.ib_refn)={vdd-0.904}
.nodeset v(xdut.xblocks.xbias.temp_source)=0.794
.nodeset v(xdut.xblocks.ib_temp)={vdd-0.904}
.nodeset v(xdut.xblocks.v09)=0.900
.nodeset v(xdut.xblocks.xvref.mirror)=0.739
.nodeset v(xdut.xblocks.xvref.first)=0.738
.nodeset v(xdut.xblocks.xvref.comp)=0.738
.nodeset v(xdut.xblocks.xagnd.nbias)=0.799
.nodeset v(xdut.xblocks.xagnd.cascode)={vdd-1.452}
.nodeset v(xdut.xblocks.xagnd.tail_drain)={vdd-0.450}
.nodeset v(xdut.xblocks.xagnd.mirror)=0.900
.nodeset v(xdut.xblocks.xrefp.mirror)=0.817
.nodeset v(xdut.xblocks.xrefp.first)=0.801
.nodeset v(xdut.xblocks.xrefp.comp)=0.801
.nodeset v(xdut.fb)=0.900
.nodeset v(xdut.xblocks.tapn)={0.700-0.2*rng}
.nodeset v(xdut.xblocks.xrefn.mirror)=0.817
.nodeset v(xdut.xblocks.xrefn.first)=0.820
.nodeset v(xdut.xblocks.xrefn.comp)=0.820
.nodeset v(xdut.xblocks.xtemp.mirror)=0.717
.nodeset v(xdut.xblocks.xtree.range_low)={vdd*(1-rng)} v(xdut.xblocks.xtree.range_high)={vdd*rng}
