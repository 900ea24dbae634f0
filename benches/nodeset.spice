* Starting guesses for the macro's operating point, written by tools/nodeset.py from the
* operating point at tt (3.3 V, 27 C). Do not edit by hand.
.nodeset v(vref)=1.200
.nodeset v(agnd)=0.900
.nodeset v(refp)={1.100+0.2*rng}
.nodeset v(refn)={0.700-0.2*rng}
.nodeset v(xdut.xcore.collector2)=1.247
.nodeset v(xdut.xcore.base)=1.040
.nodeset v(xdut.xcore.collector1)=1.247
.nodeset v(xdut.vbg)=1.200
.nodeset v(xdut.xcore.sense1)={vdd-1.253}
.nodeset v(xdut.xcore.sense2)={vdd-1.254}
.nodeset v(xdut.xcore.load1)={vdd-0.201}
.nodeset v(xdut.xcore.load2)={vdd-0.201}
.nodeset v(xdut.xcore.pbias)={vdd-1.254}
.nodeset v(xdut.xcore.cascode_source)={vdd-0.201}
.nodeset v(xdut.xcore.cascode_foot)=1.250
.nodeset v(xdut.iref)=0.790
.nodeset v(xdut.xcore.iref_source)={vdd-0.202}
.nodeset v(xdut.xcore.nbias)=0.730
.nodeset v(xdut.xcore.bias_source)={vdd-0.201}
.nodeset v(xdut.xcore.pcascode)={vdd-1.250}
.nodeset v(xdut.xcore.tail)={vdd-2.123}
.nodeset v(xdut.xcore.fold_out)={vdd-0.340}
.nodeset v(xdut.xcore.fold_mirror)={vdd-0.340}
.nodeset v(xdut.xcore.fold_source1)={vdd-0.189}
.nodeset v(xdut.xcore.fold_source2)={vdd-0.189}
.nodeset v(xdut.xcore.mirror)=0.727
.nodeset v(xdut.xcore.high_z)=0.640
.nodeset v(xdut.xcore.output_source)={vdd-0.230}
.nodeset v(xdut.xcore.miller)=0.640
.nodeset v(xdut.xcore.startup_chain1)={vdd-0.255}
.nodeset v(xdut.xcore.startup_gate)=0.118
.nodeset v(xdut.xbias.pbias)={vdd-1.026}
.nodeset v(xdut.xbias.stack)=0.794
.nodeset v(xdut.xbias.agnd_source)=0.794
.nodeset v(xdut.ib_agnd)={vdd-0.904}
.nodeset v(xdut.xbias.vref_source)=0.802
.nodeset v(xdut.ib_vref)={vdd-0.817}
.nodeset v(xdut.xbias.refp_source)=0.794
.nodeset v(xdut.ib_refp)={vdd-0.904}
.nodeset v(xdut.xbias.refn_source)=0.794
.nodeset v(xdut.ib_refn)={vdd-0.904}
.nodeset v(xdut.xbias.temp_source)=0.794
.nodeset v(xdut.ib_temp)={vdd-0.904}
.nodeset v(xdut.v09)=0.900
.nodeset v(xdut.xvref.mirror)=0.739
.nodeset v(xdut.vref_inn)=1.200
.nodeset v(xdut.xvref.first)=0.738
.nodeset v(xdut.xvref.comp)=0.738
.nodeset v(xdut.xagnd.nbias)=0.799
.nodeset v(xdut.xagnd.cascode)={vdd-1.452}
.nodeset v(xdut.xagnd.tail_drain)={vdd-0.450}
.nodeset v(xdut.xagnd.mirror)=0.900
.nodeset v(xdut.agnd_inn)=0.900
.nodeset v(xdut.xrefp.mirror)=0.817
.nodeset v(xdut.fb_inn)=0.900
.nodeset v(xdut.xrefp.first)=0.801
.nodeset v(xdut.xrefp.comp)=0.801
.nodeset v(xdut.fb)=0.900
.nodeset v(xdut.tapn)={0.700-0.2*rng}
.nodeset v(xdut.xrefn.mirror)=0.817
.nodeset v(xdut.refn_inn)={0.700-0.2*rng}
.nodeset v(xdut.xrefn.first)=0.820
.nodeset v(xdut.xrefn.comp)=0.820
.nodeset v(xdut.xtemp.mirror)=0.717
.nodeset v(xdut.xtree.range_low)={vdd*(1-rng)} v(xdut.xtree.range_high)={vdd*rng}
