* Starting guesses at 125 C for the nodes that move with temperature, written by
* tools/nodeset.py --hot from the operating point at ff_hot (3.63 V, 125 C). Do not edit by hand.
.nodeset v(tout)=1.282
.nodeset v(xdut.xblocks.vptat)=0.573
.nodeset v(xdut.xblocks.xagnd.tail)=1.345
.nodeset v(xdut.xblocks.xbias.cascode)=1.473
.nodeset v(xdut.xblocks.xcore.cascode_gate)=2.153
.nodeset v(xdut.xblocks.xcore.emitter2)=0.647
.nodeset v(xdut.xblocks.xcore.startup_chain2)={vdd-0.665}
.nodeset v(xdut.xblocks.xcore.startup_chain3)={vdd-1.137}
.nodeset v(xdut.xblocks.xrefn.tail)={1.242-0.2*rng}
.nodeset v(xdut.xblocks.xrefp.tail)=1.440
.nodeset v(xdut.xblocks.xtemp.clampbias)=1.111
.nodeset v(xdut.xblocks.xtemp.clampmid)=0.361
.nodeset v(xdut.xblocks.xtemp.feedback)=0.570
.nodeset v(xdut.xblocks.xtemp.miller)=0.521
.nodeset v(xdut.xblocks.xtemp.stage1)=0.521
.nodeset v(xdut.xblocks.xtemp.tail)=1.000
.nodeset v(xdut.xblocks.xvref.tail)=1.680
